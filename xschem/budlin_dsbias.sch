v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPINV L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=PDB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {PD inverter} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNINV L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {PD inverter} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPNA L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 lab=ENB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=DSEN}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDD}
T {NAND of DSEN and not PD} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPNB L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l13 lab=ENB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {NAND of DSEN and not PD} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNNA L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=ENB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=DSEN}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=NX}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {NAND series pair} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNNB L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=NX}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=PDB}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {NAND series pair} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPEN L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l25 lab=EN}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDD}
T {EN inverter} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNEN L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l29 lab=EN}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=ENB}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l32 lab=VSS}
T {EN inverter} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MREF L=1 W=5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l37 lab=IDS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=IDS}
C {devices/lab_pin.sym} 420 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l40 lab=VSS}
T {25 uA diode on IDS for the OTA tail mirror, no series switch so that the source keeps its headroom at ss_cold} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MREFPD L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l41 lab=IDS}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 820 330 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {IDS to VSS when disabled, taking the 25 uA} 840 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l52 lab=PSUM}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l53 lab=IDS}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l55 lab=VSS}
T {constant share} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MSUM L=0.5 W=80 nf=16 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l80 lab=PSUM}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l81 lab=PSUM}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l83 lab=VDD}
T {sum diode onto the replica, wide to keep PSUM above the sinks' saturation at ss_cold} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MSUMPU L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l84 lab=PSUM}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l85 lab=EN}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l87 lab=VDD}
T {PSUM to VDD when disabled} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MOUT L=0.5 W=14 nf=3 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l88 lab=RD}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l89 lab=PSUM}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l91 lab=VDD}
T {replica current, about 0.18 of PSUM. It sets where the eight codes sit for the three process corners at 27 C (ff near code 2, tt 5, ss 6), so rerun the ds fit after moving it} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MREP L=0.15 W=90 nf=18 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l92 lab=RD}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l93 lab=RGATE}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l95 lab=VSS}
T {aux replica, 18 of the 240 aux fingers: on its own quad the step outgrows the aux-off vector at tt and ss_cold with half the current of a 9-finger replica, so the codes bracket the optimum} 2840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNLOC L=1 W=5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l96 lab=PLOC}
C {devices/lab_pin.sym} -20 900 0 0 {name=l97 lab=IDS}
C {devices/lab_pin.sym} 20 930 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l99 lab=VSS}
T {25 uA into PLOC} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPLOC L=0.5 W=80 nf=16 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 930 0 1 {name=l100 lab=PLOC}
C {devices/lab_pin.sym} 380 900 0 0 {name=l101 lab=PLOC}
C {devices/lab_pin.sym} 420 870 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 420 900 0 1 {name=l103 lab=VDD}
T {local pfet diode, low VSG for tail headroom} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MPLOCPU L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 930 0 1 {name=l104 lab=PLOC}
C {devices/lab_pin.sym} 780 900 0 0 {name=l105 lab=EN}
C {devices/lab_pin.sym} 820 870 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 820 900 0 1 {name=l107 lab=VDD}
T {PLOC to VDD when disabled} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MTAIL L=0.5 W=128 nf=32 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l108 lab=TAIL}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l109 lab=PLOC}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l111 lab=VDD}
T {OTA tail, 40 uA to slew the aux-gate network} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=MINA L=0.35 W=100 nf=20 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l112 lab=OA}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l113 lab=RD}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l114 lab=TAIL}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l115 lab=VDD}
T {low threshold, weak inversion: SPA/SNA sit above SP/SN at ss_cold, and a regular-threshold pair left the tail 0.08 V of range there} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MINB L=0.35 W=100 nf=20 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l116 lab=VBAUX}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l117 lab=CM}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l118 lab=TAIL}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l119 lab=VDD}
T {matches MINA} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MLDA L=1 W=128 nf=64 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l120 lab=OA}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l121 lab=OA}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l123 lab=VSS}
T {mirror load, wide for a low VGS, so the low-threshold pair keeps its drain under gate plus threshold at ff, 85 C, 1.62 V, where SPA sits near 0.31 V with the LO running} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MLDB L=1 W=128 nf=64 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 870 0 1 {name=l124 lab=VBAUX}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l125 lab=OA}
C {devices/lab_pin.sym} 2820 930 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 2820 900 0 1 {name=l127 lab=VSS}
T {mirror load} 2840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CC W=38 L=38 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l128 lab=RD}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l129 lab=CZ}
T {Miller compensation across the replica, about 3 pF} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RZ W=0.69 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l130 lab=CZ}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l131 lab=RGATE}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l132 lab=VSS}
T {nulling resistor, near 1/gm of the replica} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MVBPD L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l133 lab=VBAUX}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l134 lab=ENB}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l136 lab=VSS}
T {VBAUX to VSS when disabled} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RSP W=0.35 L=106 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l137 lab=SPA}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l138 lab=CM}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l139 lab=VSS}
T {100 kohm sense} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RSN W=0.35 L=106 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l140 lab=SNA}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l141 lab=CM}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l142 lab=VSS}
T {100 kohm sense} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CCM W=32 L=32 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=l143 lab=CM}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=l144 lab=VSS}
T {about 2 pF, 1.6 MHz with the sense resistors} 2040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MPFL L=0.5 W=16 nf=4 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l145 lab=FLG}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l146 lab=PLOC}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l148 lab=VDD}
T {5 uA floor reference} 2440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MFLD L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l149 lab=FLG}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l150 lab=FLG}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l151 lab=FLR}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l152 lab=VSS}
T {matches MFL} 2840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=RFL W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l153 lab=FLR}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l155 lab=VSS}
T {floor level, about 0.2 V} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MFL L=0.5 W=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l157 lab=FLG}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l158 lab=CM}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l159 lab=VSS}
T {holds CM at the floor when SP/SN collapse} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MBASE L=4 W=19.25 nf=11 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l160 lab=PSUM}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l161 lab=TLN}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l163 lab=VSS}
T {the whole trim current, 2.75 units of the translinear output into PSUM} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MPTA L=4 W=40 nf=8 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l165 lab=PTP}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l166 lab=PTN}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l167 lab=VDD}
T {core mirror, L 4 so that the unit current moves about 2 % from 1.62 to 1.98 V} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPTB L=4 W=40 nf=8 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l169 lab=PTP}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l170 lab=PTP}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l171 lab=VDD}
T {matches MPTA, wide so that MPTN8 keeps 0.24 V across it at ss_cold} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MPTN1 L=4 W=1.75 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l172 lab=PTN}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l173 lab=PTN}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l175 lab=VSS}
T {PTAT unit, moderate inversion, so the falling mobility makes up for the rising res_high_po} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MPTN8 L=4 W=14 nf=8 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l176 lab=PTP}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l177 lab=PTN}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l178 lab=PTR}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l179 lab=VSS}
T {eight units against MPTN1} 2040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1500 0 0 {name=RPT W=0.69 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1470 0 1 {name=l180 lab=PTR}
C {devices/lab_pin.sym} 2400 1530 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l182 lab=VSS}
T {29 kohm, unit current about 6.9 uA at tt and 27 C, falling as 1/R squared} 2440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1500 0 0 {name=MPTPU L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 1470 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l184 lab=EN}
C {devices/lab_pin.sym} 2820 1530 0 1 {name=l185 lab=PTP}
C {devices/lab_pin.sym} 2820 1500 0 1 {name=l186 lab=VDD}
T {PTP to VDD when disabled} 2840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MPTPD L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l187 lab=PTN}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l188 lab=ENB}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l190 lab=VSS}
T {PTN to VSS when disabled} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MSTP L=20 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l192 lab=ENB}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l193 lab=STX}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l194 lab=VDD}
T {start-up pull-up, about 0.5 uA and only while enabled} 440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MSTS L=4 W=1.75 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l195 lab=STX}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l196 lab=PTN}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l198 lab=VSS}
T {one unit, pulls STX low once the core runs} 840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MST L=0.5 W=1 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l199 lab=PTP}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l200 lab=STX}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l202 lab=VSS}
T {start-up kick, pulls PTP down while the core is off} 1240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MSTD L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l203 lab=STX}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l204 lab=ENB}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l206 lab=VSS}
T {STX to VSS when disabled} 1640 1740 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 2000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 160 2000 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 320 2000 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} 480 2000 0 0 {name=p4 lab=DSEN}
C {devices/ipin.sym} 640 2000 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} 800 2000 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} 960 2000 0 0 {name=p7 lab=TRIM0}
C {devices/ipin.sym} 1120 2000 0 0 {name=p8 lab=SPA}
C {devices/ipin.sym} 1280 2000 0 0 {name=p9 lab=SNA}
C {devices/opin.sym} 1440 2000 0 0 {name=p10 lab=VBAUX}
C {devices/ipin.sym} 1600 2000 0 0 {name=p11 lab=RGATE}
C {devices/iopin.sym} 1760 2000 0 0 {name=p12 lab=IDS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2300 0 0 {name=MSV L=2 W=160 nf=16 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l208 lab=PSV}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l209 lab=PSV}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l210 lab=VDD}
T {supply sense, low-threshold diode in weak inversion: its current is (VDD - VSG - V(SVX)) over RSV, about 6.2 uA at tt and 1.8 V, and twice as large at 1.98 V as at 1.62 V} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2300 0 0 {name=RSV W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2270 0 1 {name=l211 lab=PSV}
C {devices/lab_pin.sym} 400 2330 0 1 {name=l212 lab=SVX}
C {devices/lab_pin.sym} 380 2300 0 0 {name=l213 lab=VSS}
T {about 41 kohm} 440 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2300 0 0 {name=MSVEN L=0.15 W=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 2270 0 1 {name=l214 lab=SVB}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l215 lab=EN}
C {devices/lab_pin.sym} 820 2330 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 820 2300 0 1 {name=l217 lab=VSS}
T {opens the sense and lift path when disabled} 840 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2300 0 0 {name=MTZ L=2 W=10 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 2270 0 1 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l219 lab=PSV}
C {devices/lab_pin.sym} 1220 2330 0 1 {name=l220 lab=TDB}
C {devices/lab_pin.sym} 1220 2300 0 1 {name=l221 lab=VDD}
T {a sixteenth of the sense current, the divisor of the first stage} 1240 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2300 0 0 {name=MTP1 L=4 W=4 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 2270 0 1 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 1580 2300 0 0 {name=l223 lab=PTQ}
C {devices/lab_pin.sym} 1620 2330 0 1 {name=l224 lab=TG1}
C {devices/lab_pin.sym} 1620 2300 0 1 {name=l225 lab=VDD}
T {a quarter of PTQ into MTA} 1640 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2300 0 0 {name=MTP2 L=4 W=4 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 2270 0 1 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 1980 2300 0 0 {name=l227 lab=PTQ}
C {devices/lab_pin.sym} 2020 2330 0 1 {name=l228 lab=TG2}
C {devices/lab_pin.sym} 2020 2300 0 1 {name=l229 lab=VDD}
T {a quarter of PTQ into MTC} 2040 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MTA L=0.5 W=40 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l230 lab=TG1}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l231 lab=TG1}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l233 lab=VSS}
T {translinear loop in weak inversion, bulk at VSS: each stage sets its source node U_T ln(2 I_in / I_div) above VSS, so the unit current is I_P cubed over the sense current and the IREF copy, rising about as T cubed and falling with the supply} 40 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2600 0 0 {name=MTB L=0.5 W=80 nf=8 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l234 lab=TDB}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l235 lab=TG1}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l236 lab=TS1}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l237 lab=VSS}
T {twice MTA, so TS1 stays 20 mV or more above VSS at -40 C} 440 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2600 0 0 {name=MTF L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l238 lab=TS1}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l239 lab=TDB}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l240 lab=VSS}
C {devices/lab_pin.sym} 820 2600 0 1 {name=l241 lab=VSS}
T {sinks TS1 until MTB carries the divisor, weak so that the loop is damped by CTB} 840 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MTC L=0.5 W=40 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l242 lab=TG2}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l243 lab=TG2}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l244 lab=TS1}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l245 lab=VSS}
T {matches MTA} 1240 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2600 0 0 {name=MTO L=0.5 W=40 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l246 lab=TOC}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l247 lab=TG3}
C {devices/lab_pin.sym} 1620 2630 0 1 {name=l248 lab=VSS}
C {devices/lab_pin.sym} 1620 2600 0 1 {name=l249 lab=VSS}
T {loop output, about 10 uA at tt and 27 C} 1640 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2600 0 0 {name=MTG1PD L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 2570 0 1 {name=l250 lab=TG1}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l251 lab=ENB}
C {devices/lab_pin.sym} 2020 2630 0 1 {name=l252 lab=VSS}
C {devices/lab_pin.sym} 2020 2600 0 1 {name=l253 lab=VSS}
T {TG1 to VSS when disabled} 2040 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2600 0 0 {name=MTG2PD L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 2570 0 1 {name=l254 lab=TG2}
C {devices/lab_pin.sym} 2380 2600 0 0 {name=l255 lab=ENB}
C {devices/lab_pin.sym} 2420 2630 0 1 {name=l256 lab=VSS}
C {devices/lab_pin.sym} 2420 2600 0 1 {name=l257 lab=VSS}
T {TG2 to VSS when disabled} 2440 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=MTL L=1 W=10 nf=2 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l258 lab=VDD}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l259 lab=PTL}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l260 lab=PTL}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l261 lab=VDD}
T {output diode} 40 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2900 0 0 {name=MTM L=1 W=10 nf=2 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2870 0 1 {name=l262 lab=VDD}
C {devices/lab_pin.sym} 380 2900 0 0 {name=l263 lab=PTL}
C {devices/lab_pin.sym} 420 2930 0 1 {name=l264 lab=TLN}
C {devices/lab_pin.sym} 420 2900 0 1 {name=l265 lab=VDD}
T {matches MTL} 440 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2900 0 0 {name=MTN L=4 W=7 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 2870 0 1 {name=l266 lab=TLN}
C {devices/lab_pin.sym} 780 2900 0 0 {name=l267 lab=TLN}
C {devices/lab_pin.sym} 820 2930 0 1 {name=l268 lab=VSS}
C {devices/lab_pin.sym} 820 2900 0 1 {name=l269 lab=VSS}
T {DAC diode, four fingers of MBASE} 840 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2900 0 0 {name=MTLPU L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 2870 0 1 {name=l270 lab=VDD}
C {devices/lab_pin.sym} 1180 2900 0 0 {name=l271 lab=EN}
C {devices/lab_pin.sym} 1220 2930 0 1 {name=l272 lab=PTL}
C {devices/lab_pin.sym} 1220 2900 0 1 {name=l273 lab=VDD}
T {PTL to VDD when disabled} 1240 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2900 0 0 {name=MTNPD L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 2870 0 1 {name=l274 lab=TLN}
C {devices/lab_pin.sym} 1580 2900 0 0 {name=l275 lab=ENB}
C {devices/lab_pin.sym} 1620 2930 0 1 {name=l276 lab=VSS}
C {devices/lab_pin.sym} 1620 2900 0 1 {name=l277 lab=VSS}
T {TLN to VSS when disabled} 1640 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2300 0 0 {name=MTP3 L=4 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 2270 0 1 {name=l278 lab=VDD}
C {devices/lab_pin.sym} 2380 2300 0 0 {name=l279 lab=PTQ}
C {devices/lab_pin.sym} 2420 2330 0 1 {name=l280 lab=TG3}
C {devices/lab_pin.sym} 2420 2300 0 1 {name=l281 lab=VDD}
T {about a tenth of PTQ into MTE, so that MTO stays in weak inversion at ff and 85 C} 2440 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2300 0 0 {name=MTZ2 L=0.5 W=5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 2270 0 1 {name=l282 lab=VDD}
C {devices/lab_pin.sym} 2780 2300 0 0 {name=l283 lab=PLOC}
C {devices/lab_pin.sym} 2820 2330 0 1 {name=l284 lab=TDD}
C {devices/lab_pin.sym} 2820 2300 0 1 {name=l285 lab=VDD}
T {1.55 uA from IREF, the temperature-flat divisor of the second stage} 2840 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MTD L=0.5 W=80 nf=8 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l286 lab=TDD}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l287 lab=TG2}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l288 lab=TS2}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l289 lab=VSS}
T {second stage, twice MTC} 40 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3200 0 0 {name=MTF2 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 3170 0 1 {name=l290 lab=TS2}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l291 lab=TDD}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l292 lab=VSS}
C {devices/lab_pin.sym} 420 3200 0 1 {name=l293 lab=VSS}
T {sinks TS2 until MTD carries the divisor, as MTF} 440 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3200 0 0 {name=MTE L=0.5 W=40 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 3170 0 1 {name=l294 lab=TG3}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l295 lab=TG3}
C {devices/lab_pin.sym} 820 3230 0 1 {name=l296 lab=TS2}
C {devices/lab_pin.sym} 820 3200 0 1 {name=l297 lab=VSS}
T {matches MTA} 840 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3200 0 0 {name=MTG3PD L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 3170 0 1 {name=l298 lab=TG3}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l299 lab=ENB}
C {devices/lab_pin.sym} 1220 3230 0 1 {name=l300 lab=VSS}
C {devices/lab_pin.sym} 1220 3200 0 1 {name=l301 lab=VSS}
T {TG3 to VSS when disabled} 1240 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3200 0 0 {name=CTB W=11 L=11 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 1600 3170 0 1 {name=l302 lab=TDB}
C {devices/lab_pin.sym} 1600 3230 0 1 {name=l303 lab=VSS}
T {about 0.25 pF, the dominant pole of the MTF loop, which rings without it once kicked. More slows the start from every node at VSS} 1640 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3200 0 0 {name=CTD W=11 L=11 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {devices/lab_pin.sym} 2000 3170 0 1 {name=l304 lab=TDD}
C {devices/lab_pin.sym} 2000 3230 0 1 {name=l305 lab=VSS}
T {matches CTB, for the MTF2 loop} 2040 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3200 0 0 {name=MTQN L=4 W=1.75 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 3170 0 1 {name=l306 lab=TQC}
C {devices/lab_pin.sym} 2380 3200 0 0 {name=l307 lab=PTN}
C {devices/lab_pin.sym} 2420 3230 0 1 {name=l308 lab=VSS}
C {devices/lab_pin.sym} 2420 3200 0 1 {name=l309 lab=VSS}
T {one PTAT unit into PTQ, so the copies below load PTN and not the core's PMOS side, which sets its start-up} 2440 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3200 0 0 {name=MTQ L=4 W=16 nf=4 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 3170 0 1 {name=l310 lab=VDD}
C {devices/lab_pin.sym} 2780 3200 0 0 {name=l311 lab=PTQ}
C {devices/lab_pin.sym} 2820 3230 0 1 {name=l312 lab=PTQ}
C {devices/lab_pin.sym} 2820 3200 0 1 {name=l313 lab=VDD}
T {PTAT diode for the loop inputs and the lift} 2840 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3500 0 0 {name=MTQPU L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l314 lab=VDD}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l315 lab=EN}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l316 lab=PTQ}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l317 lab=VDD}
T {PTQ to VDD when disabled} 40 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3500 0 0 {name=MTP1X L=4.2 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 3470 0 1 {name=l318 lab=SX0}
C {devices/lab_pin.sym} 380 3500 0 0 {name=l319 lab=PTQ}
C {devices/lab_pin.sym} 420 3530 0 1 {name=l320 lab=TG1}
C {devices/lab_pin.sym} 420 3500 0 1 {name=l321 lab=VDD}
T {TRIM0 adds a fifth to the MTA current, so that code k scales the unit current by 1.2 to the power k} 440 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3500 0 0 {name=MTP2X L=4 W=1.52 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 3470 0 1 {name=l326 lab=SX1}
C {devices/lab_pin.sym} 1180 3500 0 0 {name=l327 lab=PTQ}
C {devices/lab_pin.sym} 1220 3530 0 1 {name=l328 lab=TG2}
C {devices/lab_pin.sym} 1220 3500 0 1 {name=l329 lab=VDD}
T {TRIM1 adds 0.44 to the MTC current, 1.2 squared} 1240 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3500 0 0 {name=MTMX L=1 W=12 nf=2 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 3470 0 1 {name=l334 lab=SX2}
C {devices/lab_pin.sym} 1980 3500 0 0 {name=l335 lab=PTL}
C {devices/lab_pin.sym} 2020 3530 0 1 {name=l336 lab=TLN}
C {devices/lab_pin.sym} 2020 3500 0 1 {name=l337 lab=VDD}
T {TRIM2 adds 1.07 times MTM into TLN, 1.2 to the fourth. It acts on the output mirror and not in the loop, where twice the current would take MTO out of weak inversion} 2040 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3500 0 0 {name=MTS0 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 3470 0 1 {name=l338 lab=VDD}
C {devices/lab_pin.sym} 780 3500 0 0 {name=l339 lab=TRIM0B}
C {devices/lab_pin.sym} 820 3530 0 1 {name=l340 lab=SX0}
C {devices/lab_pin.sym} 820 3500 0 1 {name=l341 lab=VDD}
T {TRIM0 switch, in the source so that its gate has the whole supply at ss_cold} 840 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3500 0 0 {name=MTS1 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 3470 0 1 {name=l342 lab=VDD}
C {devices/lab_pin.sym} 1580 3500 0 0 {name=l343 lab=TRIM1B}
C {devices/lab_pin.sym} 1620 3530 0 1 {name=l344 lab=SX1}
C {devices/lab_pin.sym} 1620 3500 0 1 {name=l345 lab=VDD}
T {TRIM1 switch} 1640 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3500 0 0 {name=MTS2 L=0.15 W=16 nf=2 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 3470 0 1 {name=l346 lab=VDD}
C {devices/lab_pin.sym} 2380 3500 0 0 {name=l347 lab=TRIM2B}
C {devices/lab_pin.sym} 2420 3530 0 1 {name=l348 lab=SX2}
C {devices/lab_pin.sym} 2420 3500 0 1 {name=l349 lab=VDD}
T {TRIM2 switch, wide for the 20 uA of MTMX} 2440 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3800 0 0 {name=MIT0P L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l350 lab=VDD}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l351 lab=TRIM0}
C {devices/lab_pin.sym} 20 3830 0 1 {name=l352 lab=TRIM0B}
C {devices/lab_pin.sym} 20 3800 0 1 {name=l353 lab=VDD}
T {TRIM0 inverter} 40 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3800 0 0 {name=MIT0N L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 3770 0 1 {name=l354 lab=TRIM0B}
C {devices/lab_pin.sym} 380 3800 0 0 {name=l355 lab=TRIM0}
C {devices/lab_pin.sym} 420 3830 0 1 {name=l356 lab=VSS}
C {devices/lab_pin.sym} 420 3800 0 1 {name=l357 lab=VSS}
T {TRIM0 inverter} 440 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3800 0 0 {name=MIT1P L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 3770 0 1 {name=l358 lab=VDD}
C {devices/lab_pin.sym} 780 3800 0 0 {name=l359 lab=TRIM1}
C {devices/lab_pin.sym} 820 3830 0 1 {name=l360 lab=TRIM1B}
C {devices/lab_pin.sym} 820 3800 0 1 {name=l361 lab=VDD}
T {TRIM1 inverter} 840 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3800 0 0 {name=MIT1N L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 3770 0 1 {name=l362 lab=TRIM1B}
C {devices/lab_pin.sym} 1180 3800 0 0 {name=l363 lab=TRIM1}
C {devices/lab_pin.sym} 1220 3830 0 1 {name=l364 lab=VSS}
C {devices/lab_pin.sym} 1220 3800 0 1 {name=l365 lab=VSS}
T {TRIM1 inverter} 1240 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3800 0 0 {name=MIT2P L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 3770 0 1 {name=l366 lab=VDD}
C {devices/lab_pin.sym} 1580 3800 0 0 {name=l367 lab=TRIM2}
C {devices/lab_pin.sym} 1620 3830 0 1 {name=l368 lab=TRIM2B}
C {devices/lab_pin.sym} 1620 3800 0 1 {name=l369 lab=VDD}
T {TRIM2 inverter} 1640 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3800 0 0 {name=MIT2N L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 3770 0 1 {name=l370 lab=TRIM2B}
C {devices/lab_pin.sym} 1980 3800 0 0 {name=l371 lab=TRIM2}
C {devices/lab_pin.sym} 2020 3830 0 1 {name=l372 lab=VSS}
C {devices/lab_pin.sym} 2020 3800 0 1 {name=l373 lab=VSS}
T {TRIM2 inverter} 2040 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3800 0 0 {name=MTOC L=0.5 W=20 nf=2 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 3770 0 1 {name=l381 lab=PTL}
C {devices/lab_pin.sym} 2380 3800 0 0 {name=l382 lab=PTN}
C {devices/lab_pin.sym} 2420 3830 0 1 {name=l383 lab=TOC}
C {devices/lab_pin.sym} 2420 3800 0 1 {name=l384 lab=VSS}
T {cascode: at L 0.5, MTO would otherwise follow PTL, and so the supply, through DIBL} 2440 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4100 0 0 {name=MTQNC L=0.5 W=40 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 4070 0 1 {name=l393 lab=PTQ}
C {devices/lab_pin.sym} 380 4100 0 0 {name=l394 lab=PTN}
C {devices/lab_pin.sym} 420 4130 0 1 {name=l395 lab=TQC}
C {devices/lab_pin.sym} 420 4100 0 1 {name=l396 lab=VSS}
T {cascode of MTQN, so that PTQ does not follow the supply; wide so that MTQN keeps 0.3 V at ss_cold} 440 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 4100 0 0 {name=R0 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 4070 0 1 {name=l397 lab=SVX}
C {devices/lab_pin.sym} 800 4130 0 1 {name=l398 lab=SVB}
C {devices/lab_pin.sym} 780 4100 0 0 {name=l399 lab=VSS}
T {about 28 kohm, lifted by MTPX and the sense current} 840 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4100 0 0 {name=MTPX L=1 W=16 nf=4 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 4070 0 1 {name=l400 lab=VDD}
C {devices/lab_pin.sym} 1180 4100 0 0 {name=l401 lab=PTQ}
C {devices/lab_pin.sym} 1220 4130 0 1 {name=l402 lab=SVX}
C {devices/lab_pin.sym} 1220 4100 0 1 {name=l403 lab=VDD}
T {about 32 uA into R0. The sense reference is the diode's VSG plus a PTAT drop, so its current rises with the supply about as steeply at 85 C as at -40 C, although the VSG falls with temperature} 1240 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 4100 0 0 {name=MTK1 L=0.5 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 4070 0 1 {name=l404 lab=VDD}
C {devices/lab_pin.sym} 1580 4100 0 0 {name=l405 lab=TG2}
C {devices/lab_pin.sym} 1620 4130 0 1 {name=l406 lab=TDB}
C {devices/lab_pin.sym} 1620 4100 0 1 {name=l407 lab=VSS}
T {start-up: from every node at VSS, TS1 and TG2 float up while MTF is still off and CTB charges from the small divisor. This follower then lifts TDB. In operation its gate sits below TDB and it is off} 1640 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 4100 0 0 {name=MTK2 L=0.5 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 4070 0 1 {name=l408 lab=VDD}
C {devices/lab_pin.sym} 1980 4100 0 0 {name=l409 lab=TG3}
C {devices/lab_pin.sym} 2020 4130 0 1 {name=l410 lab=TDD}
C {devices/lab_pin.sym} 2020 4100 0 1 {name=l411 lab=VSS}
T {the same for TDD, from TG3} 2040 4040 0 0 0.2 0.2 {}
