v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=RFP}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=RFN}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=GBP}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=GBN}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=ABP}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=ABN}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=GMP}
C {devices/opin.sym} -400 80 0 0 {name=p8 lab=GMN}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=AXP}
C {devices/opin.sym} -400 160 0 0 {name=p10 lab=AXN}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {four in parallel: 50 ohm termination} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=R2 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l4 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 360 30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {four in parallel: 50 ohm termination} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R3 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {four in parallel: 50 ohm termination} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=R4 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l10 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {four in parallel: 50 ohm termination} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R5 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l13 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 0 330 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {four in parallel: 50 ohm termination} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 300 0 0 {name=R6 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 270 0 1 {name=l16 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 360 330 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {four in parallel: 50 ohm termination} 400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 300 0 0 {name=R7 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 270 0 1 {name=l19 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 720 330 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 300 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {four in parallel: 50 ohm termination} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 300 0 0 {name=R8 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 270 0 1 {name=l22 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {four in parallel: 50 ohm termination} 1120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1 model=cap_mim_m3_1 W=24.4 L=24.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l25 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 0 630 0 1 {name=l26 sig_type=std_logic lab=GMP}
T {main coupling, divider 0.94 at 1.01 GHz} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 600 0 0 {name=C2 model=cap_mim_m3_1 W=24.4 L=24.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 570 0 1 {name=l27 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 360 630 0 1 {name=l28 sig_type=std_logic lab=GMN}
T {main coupling, divider 0.94 at 1.01 GHz} 400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=C3 model=cap_mim_m3_1 W=83.9 L=83.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l29 sig_type=std_logic lab=RFP}
C {devices/lab_pin.sym} 720 630 0 1 {name=l30 sig_type=std_logic lab=AXP}
T {aux coupling, 0.9 pF aux gate: matches the main divider} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 600 0 0 {name=C4 model=cap_mim_m3_1 W=83.9 L=83.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 570 0 1 {name=l31 sig_type=std_logic lab=RFN}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l32 sig_type=std_logic lab=AXN}
T {aux coupling, 0.9 pF aux gate: matches the main divider} 1120 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R9 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l33 sig_type=std_logic lab=GBP}
C {devices/lab_pin.sym} 0 930 0 1 {name=l34 sig_type=std_logic lab=GMP}
C {devices/lab_pin.sym} -20 900 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {15 kohm gate bias, far above the coupling reactance} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 900 0 0 {name=R10 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 870 0 1 {name=l36 sig_type=std_logic lab=GBN}
C {devices/lab_pin.sym} 360 930 0 1 {name=l37 sig_type=std_logic lab=GMN}
C {devices/lab_pin.sym} 340 900 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {15 kohm gate bias, far above the coupling reactance} 400 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 900 0 0 {name=R11 W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 870 0 1 {name=l39 sig_type=std_logic lab=ABP}
C {devices/lab_pin.sym} 720 930 0 1 {name=l40 sig_type=std_logic lab=AXP}
C {devices/lab_pin.sym} 700 900 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {4 kohm aux gate bias, gates within 0.12 us of VBAUX} 760 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 900 0 0 {name=R12 W=0.35 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 870 0 1 {name=l42 sig_type=std_logic lab=ABN}
C {devices/lab_pin.sym} 1080 930 0 1 {name=l43 sig_type=std_logic lab=AXN}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {4 kohm aux gate bias, gates within 0.12 us of VBAUX} 1120 940 0 0 0.2 0.2 {}
