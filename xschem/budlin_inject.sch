v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=OP}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=VBNLO}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=PDB}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=CMOUT}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=CMGATE}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINJP L=1 W=1600 nf=160 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0a lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0b lab=CMGATE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0c lab=OP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0d lab=VDD}
T {about 0.55 mA into OP beside the helper's 0.25 mA, L 1 and low current for output resistance and low IM3 of its own} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MINJN L=1 W=1600 nf=160 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1a lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1b lab=CMGATE}
C {devices/lab_pin.sym} 420 30 0 1 {name=l1c lab=ON}
C {devices/lab_pin.sym} 420 0 0 1 {name=l1d lab=VDD}
T {matches MINJP} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RSP W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l2a lab=OP}
C {devices/lab_pin.sym} 800 30 0 1 {name=l2c lab=CMS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l2d lab=VSS}
T {60 kohm sense, 0.04 dB of differential load} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RSN W=0.35 L=64 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l3a lab=ON}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l3c lab=CMS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3d lab=VSS}
T {60 kohm sense} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RTOP W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l4a lab=VDD}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l4c lab=VREF}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l4d lab=VSS}
T {upper leg of the divider across MV: the drop is 0.70 of its VGS, 0.69 V, about 6 uA of VGS/R} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RBOT W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l5a lab=VREF}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l5c lab=VM}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l5d lab=VSS}
T {lower leg, same width as RTOP so the ratio holds over the sheet} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MV L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l5e lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l5f lab=VDD}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l5g lab=VM}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l5h lab=VSS}
T {diode from VDD at 20 uA, near its zero-TC density with the body effect, so VGS holds 0.97 V within 1 % over process and temperature} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MREF L=1 W=5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l5i lab=VM}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l5j lab=VBNLO}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l5k lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l5l lab=VSS}
T {25 uA unit of VBNLO, off in power-down} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=0.5 W=10 nf=2 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l6a lab=D1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l6b lab=VREF}
C {devices/lab_pin.sym} 20 430 0 1 {name=l6c lab=TL}
C {devices/lab_pin.sym} 20 400 0 1 {name=l6d lab=VSS}
T {reference side of the first stage} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M2 L=0.5 W=10 nf=2 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 370 0 1 {name=l7a lab=D2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l7b lab=CMS}
C {devices/lab_pin.sym} 420 430 0 1 {name=l7c lab=TL}
C {devices/lab_pin.sym} 420 400 0 1 {name=l7d lab=VSS}
T {sense side of the first stage} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MTAIL L=1 W=10 nf=2 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 370 0 1 {name=l8a lab=TL}
C {devices/lab_pin.sym} 780 400 0 0 {name=l8b lab=VBNLO}
C {devices/lab_pin.sym} 820 430 0 1 {name=l8c lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l8d lab=VSS}
T {two units, 50 uA} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M3 L=0.5 W=5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l9a lab=VDD}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l9b lab=D1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l9c lab=D1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l9d lab=VDD}
T {diode load, low gain keeps the first stage pole high} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M4 L=0.5 W=5 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l10a lab=VDD}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l10b lab=D2}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l10c lab=D2}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l10d lab=VDD}
T {diode load mirrored into CMOUT} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M5 L=0.5 W=40 nf=8 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l11a lab=VDD}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l11b lab=D2}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l11c lab=CMOUT}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l11d lab=VDD}
T {second stage pull-up, eight times M4, 200 uA at balance. Its gm into the injection gates puts the crossing near 45 MHz with the wider sinks, so OP/ON hold at the 5 MHz beat with 45 degrees kept at ss_cold} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M6 L=1 W=40 nf=8 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l12a lab=CMOUT}
C {devices/lab_pin.sym} -20 800 0 0 {name=l12b lab=VBNLO}
C {devices/lab_pin.sym} 20 830 0 1 {name=l12c lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l12d lab=VSS}
T {second stage pull-down, eight units to balance M5, CMOUT swings rail to rail} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPGPU L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 770 0 1 {name=l13a lab=VDD}
C {devices/lab_pin.sym} 380 800 0 0 {name=l13b lab=PDB}
C {devices/lab_pin.sym} 420 830 0 1 {name=l13c lab=CMOUT}
C {devices/lab_pin.sym} 420 800 0 1 {name=l13d lab=VDD}
T {CMOUT to VDD in power-down} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CFP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=lcfpa lab=OP}
C {devices/lab_pin.sym} 800 830 0 1 {name=lcfpb lab=CMS}
T {0.1 pF across RSP cancels the sense pole near 100 MHz and adds 9 degrees of margin} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CFN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=lcfna lab=ON}
C {devices/lab_pin.sym} 1200 830 0 1 {name=lcfnb lab=CMS}
T {matches CFP} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MFP L=0.7 W=150 nf=10 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=lmfps lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lmfpg lab=FG}
C {devices/lab_pin.sym} 20 1230 0 1 {name=lmfpd lab=OP}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lmfpb lab=VDD}
T {common-mode helper, 0.25 mA and 2.3 mS. Above 0.5 MHz FG carries the OP/ON mean, so the pair acts as a common-mode diode that lowers the OP/ON impedance and damps the loop. L 0.7 holds its output conductance near 15 uS (0.1 dB of gain)} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MFN L=0.7 W=150 nf=10 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=lmfns lab=VDD}
C {devices/lab_pin.sym} 380 1200 0 0 {name=lmfng lab=FG}
C {devices/lab_pin.sym} 420 1230 0 1 {name=lmfnd lab=ON}
C {devices/lab_pin.sym} 420 1200 0 1 {name=lmfnb lab=VDD}
T {matches MFP} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CCP model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=lccpa lab=OP}
C {devices/lab_pin.sym} 800 1230 0 1 {name=lccpb lab=FG}
T {1.4 pF, ten times the helper gates, so FG takes 0.9 of the common mode. Adds 1.4 pF to each IF pole} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CCN model=cap_mim_m3_1 W=26.5 L=26.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=lccna lab=ON}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=lccnb lab=FG}
T {matches CCP} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=RB W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=lrba lab=FG}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=lrbb lab=VB}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=lrbc lab=VSS}
T {100 kohm holds FG at VB in DC and sets the 0.5 MHz corner with CCP/CCN} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MFB L=0.7 W=15 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=lmfbs lab=VDD}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=lmfbg lab=VB}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=lmfbd lab=VB}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=lmfbb lab=VDD}
T {helper replica, one tenth of MFP, so each helper carries ten units of VBNLO} 2040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MFS L=1 W=5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=lmfsd lab=VB}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lmfsg lab=VBNLO}
C {devices/lab_pin.sym} 20 1630 0 1 {name=lmfss lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=lmfsb lab=VSS}
T {25 uA unit of VBNLO into the replica} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MPGPF L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1570 0 1 {name=lmpgpfs lab=VDD}
C {devices/lab_pin.sym} 380 1600 0 0 {name=lmpgpfg lab=PDB}
C {devices/lab_pin.sym} 420 1630 0 1 {name=lmpgpfd lab=VB}
C {devices/lab_pin.sym} 420 1600 0 1 {name=lmpgpfb lab=VDD}
T {VB and FG to VDD in power-down, so the helpers are off} 440 1540 0 0 0.2 0.2 {}
