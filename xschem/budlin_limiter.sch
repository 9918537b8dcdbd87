v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO terminations and coupling} -1200 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -1200 -400 0 0 {name=R1 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 -430 0 1 {name=l1 lab=LOP}
C {devices/lab_pin.sym} -1200 -370 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -1220 -400 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1100 -400 0 0 {name=R2 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1100 -430 0 1 {name=l4 lab=LOP}
C {devices/lab_pin.sym} -1100 -370 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} -1120 -400 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1000 -400 0 0 {name=R14 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1000 -430 0 1 {name=l72 lab=LOP}
C {devices/lab_pin.sym} -1000 -370 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} -1020 -400 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1000 -200 0 0 {name=R15 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1000 -230 0 1 {name=l75 lab=LON}
C {devices/lab_pin.sym} -1000 -170 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} -1020 -200 0 0 {name=l77 lab=VSS}
T {three 150 ohm in parallel: 50 ohm per pin} -1220 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1200 -200 0 0 {name=R3 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 -230 0 1 {name=l7 lab=LON}
C {devices/lab_pin.sym} -1200 -170 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -1220 -200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1100 -200 0 0 {name=R4 W=5.73 L=1.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1100 -230 0 1 {name=l10 lab=LON}
C {devices/lab_pin.sym} -1100 -170 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -1120 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 -400 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -850 -430 0 1 {name=l13 lab=LOP}
C {devices/lab_pin.sym} -850 -370 0 1 {name=l14 lab=G1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 -200 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -850 -230 0 1 {name=l15 lab=LON}
C {devices/lab_pin.sym} -850 -170 0 1 {name=l16 lab=G1N}
T {1 pF: gate loss under 1 dB at 1 GHz} -870 -140 0 0 0.2 0.2 {}
T {First-stage gate bias} -1200 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -1200 200 0 0 {name=R5 W=0.69 L=22.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 170 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -1200 230 0 1 {name=l18 lab=VB1}
C {devices/lab_pin.sym} -1220 200 0 0 {name=l19 lab=VSS}
T {about 12 k at 25 uA: gates 0.3 V below VDD} -1180 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1220 330 0 0 {name=M1 L=1 W=5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 300 0 1 {name=l20 lab=VB1}
C {devices/lab_pin.sym} -1240 330 0 0 {name=l21 lab=VBNLO}
C {devices/lab_pin.sym} -1200 360 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -1200 330 0 1 {name=l23 lab=VSS}
T {one unit: off with VBNLO, so no bias current in power-down} -1180 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -950 200 0 0 {name=R6 W=0.69 L=20.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -950 170 0 1 {name=l24 lab=VB1}
C {devices/lab_pin.sym} -950 230 0 1 {name=l25 lab=G1P}
C {devices/lab_pin.sym} -970 200 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -850 200 0 0 {name=R7 W=0.69 L=20.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -850 170 0 1 {name=l27 lab=VB1}
C {devices/lab_pin.sym} -850 230 0 1 {name=l28 lab=G1N}
C {devices/lab_pin.sym} -870 200 0 0 {name=l29 lab=VSS}
T {10 k: 16 MHz corner with the coupling} -970 260 0 0 0.2 0.2 {}
T {First stage, 0.8 mA} -600 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -500 -480 0 0 {name=R8 W=5.73 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 -510 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} -500 -450 0 1 {name=l31 lab=V1}
C {devices/lab_pin.sym} -520 -480 0 0 {name=l32 lab=VSS}
T {200 ohm: second-stage tail keeps 0.25 V at ss_cold} -480 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 -350 0 0 {name=R9 W=1.41 L=1.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 -380 0 1 {name=l33 lab=V1}
C {devices/lab_pin.sym} -600 -320 0 1 {name=l34 lab=N1P}
C {devices/lab_pin.sym} -620 -350 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -350 0 0 {name=R10 W=1.41 L=1.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -380 0 1 {name=l36 lab=V1}
C {devices/lab_pin.sym} -400 -320 0 1 {name=l37 lab=N1N}
C {devices/lab_pin.sym} -420 -350 0 0 {name=l38 lab=VSS}
T {600 ohm: 0.5 V swing at the second-stage gates} -380 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -620 -200 0 0 {name=M2 L=0.15 W=20 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 -230 0 1 {name=l39 lab=N1P}
C {devices/lab_pin.sym} -640 -200 0 0 {name=l40 lab=G1P}
C {devices/lab_pin.sym} -600 -170 0 1 {name=l41 lab=T1}
C {devices/lab_pin.sym} -600 -200 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -420 -200 0 0 {name=M3 L=0.15 W=20 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -230 0 1 {name=l43 lab=N1N}
C {devices/lab_pin.sym} -440 -200 0 0 {name=l44 lab=G1N}
C {devices/lab_pin.sym} -400 -170 0 1 {name=l45 lab=T1}
C {devices/lab_pin.sym} -400 -200 0 1 {name=l46 lab=VSS}
T {switches fully at 0.25 V differential} -380 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 -60 0 0 {name=M4 L=1 W=160 nf=32 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 -90 0 1 {name=l47 lab=T1}
C {devices/lab_pin.sym} -540 -60 0 0 {name=l48 lab=VBNLO}
C {devices/lab_pin.sym} -500 -30 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} -500 -60 0 1 {name=l50 lab=VSS}
T {32 units of VBNLO: 0.8 mA} -480 -70 0 0 0.2 0.2 {}
T {Second stage, 3 mA, LO high from the load replica} 500 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 -480 0 0 {name=R11 W=5.73 L=1.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -510 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 600 -450 0 1 {name=l52 lab=VLO}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l53 lab=VSS}
T {130 ohm replica of the load drop: LO high 0.39 V below VDD at tt} 620 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -350 0 0 {name=R12 W=5.73 L=1.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -380 0 1 {name=l54 lab=VLO}
C {devices/lab_pin.sym} 500 -320 0 1 {name=l55 lab=QP}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -350 0 0 {name=R13 W=5.73 L=1.56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -380 0 1 {name=l57 lab=VLO}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l58 lab=QN}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l59 lab=VSS}
T {160 ohm: 0.43 to 0.59 V swing, off quad gate 0.4 V below threshold} 720 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=M5 L=0.15 W=80 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l60 lab=QP}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l61 lab=N1P}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l62 lab=T2}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 -200 0 0 {name=M6 L=0.15 W=80 nf=16 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l64 lab=QN}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l65 lab=N1N}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l66 lab=T2}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l67 lab=VSS}
T {80 um: low VOV keeps the tail out of triode at ss_cold} 720 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -60 0 0 {name=M7 L=1 W=600 nf=120 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -90 0 1 {name=l68 lab=T2}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l69 lab=VBNLO}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l71 lab=VSS}
T {120 units of VBNLO: 3 mA} 620 -70 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1400 -540 0 0 {name=p3 lab=LOP}
C {devices/ipin.sym} -1400 -510 0 0 {name=p4 lab=LON}
C {devices/opin.sym} -1400 -480 0 0 {name=p5 lab=QP}
C {devices/opin.sym} -1400 -450 0 0 {name=p6 lab=QN}
C {devices/ipin.sym} -1400 -420 0 0 {name=p7 lab=VBNLO}
