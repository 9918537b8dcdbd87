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
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MD0 L=4 W=1.75 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l56 lab=SW0}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l57 lab=PTN}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l59 lab=VSS}
T {DAC LSB, one PTAT unit (about 6.9 uA) into PSUM} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MS0 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l60 lab=PSUM}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l61 lab=TRIM0}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l62 lab=SW0}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l63 lab=VSS}
T {TRIM0 switch} 2840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MD1 L=4 W=3.5 nf=2 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l64 lab=SW1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l65 lab=PTN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l67 lab=VSS}
T {DAC bit 1, two units} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MS1 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l68 lab=PSUM}
C {devices/lab_pin.sym} 380 600 0 0 {name=l69 lab=TRIM1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l70 lab=SW1}
C {devices/lab_pin.sym} 420 600 0 1 {name=l71 lab=VSS}
T {TRIM1 switch} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MD2 L=4 W=7 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l72 lab=SW2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l73 lab=PTN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l75 lab=VSS}
T {DAC bit 2, four units} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MS2 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l76 lab=PSUM}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l77 lab=TRIM2}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l78 lab=SW2}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l79 lab=VSS}
T {TRIM2 switch} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MSUM L=0.5 W=80 nf=16 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l80 lab=PSUM}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l81 lab=PSUM}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l83 lab=VDD}
T {sum diode, 4 to 1 onto the replica, wide to keep PSUM above the sinks' saturation at ss_cold} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MSUMPU L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l84 lab=PSUM}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l85 lab=EN}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l87 lab=VDD}
T {PSUM to VDD when disabled} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MOUT L=0.5 W=10.5 nf=3 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l88 lab=RD}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l89 lab=PSUM}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l91 lab=VDD}
T {scale of the whole trim range, about 0.15 of PSUM into the replica. W 10.5 puts every code within 1 % of the former IDS-based DAC at tt and 27 C. The ratio is not linear in W at these finger widths (W 11 gave 0.94 of W 12), so rerun trimtable after moving it} 2440 540 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MLDA L=1 W=32 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l120 lab=OA}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l121 lab=OA}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l123 lab=VSS}
T {mirror load, wide for a low VGS, so the low-threshold pair keeps its drain under gate plus threshold at ff_hot} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MLDB L=1 W=32 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MBASE L=4 W=10.5 nf=6 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l160 lab=PSUM}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l161 lab=PTN}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l163 lab=VSS}
T {base current, six PTAT units into PSUM} 1240 240 0 0 0.2 0.2 {}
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
