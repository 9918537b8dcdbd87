v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF followers} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -20 -100 0 0 {name=M1 L=0.5 W=80 nf=16 model=nfet_03v3_nvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l2 lab=OP}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l3 lab=IFP}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 280 -100 0 0 {name=M2 L=0.5 W=80 nf=16 model=nfet_03v3_nvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l6 lab=ON}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l7 lab=IFN}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l8 lab=VSS}
T {native, 80 um: gm well above the load, gain set by body effect} 20 -180 0 0 0.2 0.2 {}
T {Sinks} -200 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 140 0 0 {name=M3 L=1 W=60 nf=12 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 110 0 1 {name=l9 lab=IFP}
C {devices/lab_pin.sym} -40 140 0 0 {name=l10 lab=VBNIF}
C {devices/lab_pin.sym} 0 170 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 0 140 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 140 0 0 {name=M4 L=1 W=60 nf=12 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 110 0 1 {name=l13 lab=IFN}
C {devices/lab_pin.sym} 260 140 0 0 {name=l14 lab=VBNIF}
C {devices/lab_pin.sym} 300 170 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 300 140 0 1 {name=l16 lab=VSS}
T {12 units of VBNIF: 0.3 mA} 20 190 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -210 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=OP}
C {devices/ipin.sym} -400 -150 0 0 {name=p4 lab=ON}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=IFP}
C {devices/opin.sym} -400 -90 0 0 {name=p6 lab=IFN}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=VBNIF}
