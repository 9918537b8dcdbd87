v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=OP}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=ON}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2.85 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {710 ohm load at tt, carries 1.0 mA of the quad current, so the gain holds 8 dB at ff_hot with DSEN low} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=R2 W=2.85 L=5.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 30 0 1 {name=l5 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {710 ohm load at tt, carries 1.0 mA of the quad current, so the gain holds 8 dB at ff_hot with DSEN low} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 720 30 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {1 pF IF filter, pole near 0.22 GHz with the 710 ohm load} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l9 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {1 pF IF filter, pole near 0.22 GHz with the 710 ohm load} 1120 40 0 0 0.2 0.2 {}
