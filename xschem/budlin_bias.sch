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
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSW L=0.15 W=20 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=IREF}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=VBNR}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {IREF series switch, wide because body effect leaves little gate drive at ss_cold} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MREF L=0.5 W=40 nf=8 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VBNR}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBNR}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {IREF diode, short and wide to keep VBNR low for the switch} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MREFPD L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VBNR}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=PD}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {holds VBNR at VSS in power-down} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNP L=0.5 W=20 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=VBNR}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {25 uA into the VBP diode, low density because VBP sits near 0.3 V at ss_cold} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MVBP L=0.5 W=5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDD}
T {VBP diode, 25 uA unit} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MVBPPU L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=PDB}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l32 lab=VDD}
T {VBP to VDD in power-down} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPLO L=0.5 W=5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l33 lab=VBNLO}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 20 270 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
T {25 uA into the VBNLO diode} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MVBNLO L=1 W=5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l37 lab=VBNLO}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=VBNLO}
C {devices/lab_pin.sym} 420 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l40 lab=VSS}
T {VBNLO diode, 25 uA unit} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MLOPD L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l41 lab=VBNLO}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=PD}
C {devices/lab_pin.sym} 820 330 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {VBNLO to VSS in power-down} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPIF L=0.5 W=10 nf=2 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l45 lab=VBNIF}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDD}
T {two units, 50 uA into the VBNIF diode: 0.6 mA per follower keeps their IM3 under the quad output's} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MVBNIF L=1 W=5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l49 lab=VBNIF}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l50 lab=VBNIF}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l52 lab=VSS}
T {VBNIF diode, 25 uA unit} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MIFPD L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l53 lab=VBNIF}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l54 lab=PD}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l56 lab=VSS}
T {VBNIF to VSS in power-down} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPGM L=0.5 W=25 nf=5 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l57 lab=VBGM}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l58 lab=VBP}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l60 lab=VDD}
T {5 units, 125 uA per main-pair finger (24 fingers at 3 mA)} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MVBGM L=0.15 W=4 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l61 lab=GMD}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l62 lab=VBGM}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l64 lab=VSS}
T {one main-pair finger, its drain held near the SP level by MGMC} 2840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MGMPD L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=VBGM}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=PD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=VSS}
T {VBGM to VSS in power-down} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPDS L=0.5 W=5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l69 lab=IDS}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 lab=VBP}
C {devices/lab_pin.sym} 420 570 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 420 600 0 1 {name=l72 lab=VDD}
T {25 uA reference for budlin_dsbias} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MGMC L=0.15 W=15 nf=3 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l201 lab=VBGM}
C {devices/lab_pin.sym} 780 600 0 0 {name=l202 lab=VQH}
C {devices/lab_pin.sym} 820 630 0 1 {name=l203 lab=GMD}
C {devices/lab_pin.sym} 820 600 0 1 {name=l204 lab=VSS}
T {quad density at 125 uA: gate on the limiter's VQH, so GMD sits at the SP/SN target as SP does} 840 540 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 1100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 160 1100 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 320 1100 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 480 1100 0 0 {name=p4 lab=PD}
C {devices/opin.sym} 640 1100 0 0 {name=p5 lab=VBGM}
C {devices/opin.sym} 800 1100 0 0 {name=p6 lab=VBP}
C {devices/opin.sym} 960 1100 0 0 {name=p7 lab=VBNLO}
C {devices/opin.sym} 1120 1100 0 0 {name=p8 lab=VBNIF}
C {devices/opin.sym} 1280 1100 0 0 {name=p9 lab=IDS}
C {devices/opin.sym} 1440 1100 0 0 {name=p10 lab=PDB}
C {devices/ipin.sym} 1600 1100 0 0 {name=p11 lab=VQH}
