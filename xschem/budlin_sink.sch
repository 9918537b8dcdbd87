v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=SP}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=SN}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=VBNLO}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=100 nf=20 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBNLO}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {20 units of VBNLO, 0.5 mA: the aux current no longer passes SP/SN, so the main quad keeps its linearity with less; L 1 for output resistance at SP} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 L=1 W=100 nf=20 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=VBNLO}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {20 units of VBNLO, 0.5 mA: the aux current no longer passes SP/SN, so the main quad keeps its linearity with less; L 1 for output resistance at SP} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l9 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 0 430 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {0.2 pF: slows the SP pole toward the aux quad's SPA pole, so the aux-off IM3 and the aux step turn together over process and temperature; sized by make phase-sweep} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 400 0 0 {name=C2 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 370 0 1 {name=l11 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 360 430 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {matches C1} 400 440 0 0 0.2 0.2 {}
