v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=SPA}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=SNA}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=QP}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=QN}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=OP}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=ON}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=160 nf=32 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {160 um as the main quad: a narrow aux quad adds IM3 of its own at SPA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 L=0.15 W=160 nf=32 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {160 um as the main quad: a narrow aux quad adds IM3 of its own at SPA} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 L=0.15 W=160 nf=32 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {160 um as the main quad: a narrow aux quad adds IM3 of its own at SPA} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 L=0.15 W=160 nf=32 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {160 um as the main quad: a narrow aux quad adds IM3 of its own at SPA} 1120 40 0 0 0.2 0.2 {}
