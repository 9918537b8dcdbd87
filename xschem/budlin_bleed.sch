v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=SP}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=SN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=260 nf=52 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {52 units of 25 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 L=0.5 W=260 nf=52 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {52 units of 25 uA} 400 40 0 0 0.2 0.2 {}
