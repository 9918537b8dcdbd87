v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=AXP}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=AXN}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=SPA}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=SNA}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=600 nf=120 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=AXP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {120 x 5 um: IC near 0.1 at the g3 null of the 48 um main pair} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 L=0.15 W=600 nf=120 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=AXN}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {120 x 5 um: IC near 0.1 at the g3 null of the 48 um main pair} 400 40 0 0 0.2 0.2 {}
