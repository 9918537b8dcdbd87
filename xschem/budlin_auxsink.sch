v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=SPA}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=SNA}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=OP}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=VBNLO}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=DSEN}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=PDB}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSP L=1 W=200 nf=40 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=SPA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {40 units of VBNLO, 1.0 mA: a large fixed current keeps the SPA pole high and still over the trim codes; L 1 as the main sinks} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSN L=1 W=200 nf=40 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=SNA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matches MSP} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPP L=1 W=800 nf=80 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {returns the sink current at OP, so the injection PMOS and the common-mode loop keep their current with DSEN high and low; L 1 for output resistance} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPN L=1 W=800 nf=80 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {matches MPP} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPD L=1 W=40 nf=4 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {diode, one twentieth of MPP at the same density} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MRF L=1 W=10 nf=2 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {two units of VBNLO, 50 uA into MPD, off with the sinks} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MEN1 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=DSEN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=EX}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {NAND of DSEN and PDB} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MEN2 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 370 0 1 {name=l29 sig_type=std_logic lab=EX}
C {devices/lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 420 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {NAND series pair} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MEP1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 370 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 400 0 0 {name=l34 sig_type=std_logic lab=DSEN}
C {devices/lab_pin.sym} 820 430 0 1 {name=l35 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 820 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {NAND pull-up} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MEP2 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l38 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l39 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {NAND pull-up} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MEN3 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l41 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l42 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {EN inverter} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MEP3 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l46 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l47 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {EN inverter} 2040 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MSW L=0.15 W=4 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l49 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=VBNLO}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {passes VBNLO to the sinks while enabled, wide for a short settle of their 3 pF of gate} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MOFF L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 770 0 1 {name=l53 sig_type=std_logic lab=VBS}
C {devices/lab_pin.sym} 380 800 0 0 {name=l54 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 420 830 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {sinks off with DSEN low and in power-down} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPOFF L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 770 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 800 0 0 {name=l58 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 820 830 0 1 {name=l59 sig_type=std_logic lab=VBPA}
C {devices/lab_pin.sym} 820 800 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {PMOS sources off with the sinks} 840 840 0 0 0.2 0.2 {}
