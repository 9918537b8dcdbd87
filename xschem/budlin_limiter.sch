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
C {sky130_fd_pr/res_high_po.sym} -1200 200 0 0 {name=R5 W=0.69 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 170 0 1 {name=l17 lab=VLO}
C {devices/lab_pin.sym} -1200 230 0 1 {name=l18 lab=VB1}
C {devices/lab_pin.sym} -1220 200 0 0 {name=l19 lab=VSS}
T {about 4 k at 25 uA: gates 0.1 V under VLO, so they follow the LO high level} -1180 140 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} -600 -350 0 0 {name=R9 W=1.41 L=1.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 -380 0 1 {name=l33 lab=VLO}
C {devices/lab_pin.sym} -600 -320 0 1 {name=l34 lab=N1P}
C {devices/lab_pin.sym} -620 -350 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -400 -350 0 0 {name=R10 W=1.41 L=1.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -380 0 1 {name=l36 lab=VLO}
C {devices/lab_pin.sym} -400 -320 0 1 {name=l37 lab=N1N}
C {devices/lab_pin.sym} -420 -350 0 0 {name=l38 lab=VSS}
T {600 ohm from VLO: 0.5 V swing, second-stage gates high at VLO so the off device stays off at ff_hot} -380 -360 0 0 0.2 0.2 {}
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
T {Second stage, 3.5 mA, loads from VLO} 500 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 500 -350 0 0 {name=R12 W=5.73 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -380 0 1 {name=l54 lab=VLO}
C {devices/lab_pin.sym} 500 -320 0 1 {name=l55 lab=QP}
C {devices/lab_pin.sym} 480 -350 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -350 0 0 {name=R13 W=5.73 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -380 0 1 {name=l57 lab=VLO}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l58 lab=QN}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l59 lab=VSS}
T {180 ohm: 0.46 V swing at ff_hot and 0.53 V at ss_cold, off quad device at 0.29 to 0.39 V gate-source} 720 -360 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 580 -60 0 0 {name=M7 L=1 W=700 nf=140 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -90 0 1 {name=l68 lab=T2}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l69 lab=VBNLO}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l71 lab=VSS}
T {140 units of VBNLO: 3.5 mA, a steeper LO crossing shortens the time both quad devices conduct} 620 -70 0 0 0.2 0.2 {}
T {Quad-high reference: VQH = V_T + VGS of a quad-density replica} 1400 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=M8 L=1 W=5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l201 lab=VPL}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l202 lab=VBNLO}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l204 lab=VSS}
T {one VBNLO unit, 25 uA into M9} 1440 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -420 0 0 {name=M9 L=1 W=20 nf=4 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l205 lab=VPL}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l206 lab=VPL}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l208 lab=VDD}
T {local reference at low density (0.15 V overdrive), so its copies stay saturated with 0.3 V at ss_cold} 1840 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -420 0 0 {name=M10 L=1 W=180 nf=36 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 -390 0 1 {name=l209 lab=VQH}
C {devices/lab_pin.sym} 2180 -420 0 0 {name=l210 lab=VPL}
C {devices/lab_pin.sym} 2220 -450 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 2220 -420 0 1 {name=l212 lab=VDD}
T {9 copies of M9 for 225 uA, L 1 holds the ratio within 4 % at 0.3 to 0.8 V across it} 2240 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -420 0 0 {name=M11 L=0.15 W=20 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2620 -450 0 1 {name=l213 lab=VQH}
C {devices/lab_pin.sym} 2580 -420 0 0 {name=l214 lab=VQH}
C {devices/lab_pin.sym} 2620 -390 0 1 {name=l215 lab=VT}
C {devices/lab_pin.sym} 2620 -420 0 1 {name=l216 lab=VSS}
T {replica: 4 quad fingers at the quad density of 11 uA/um, body at VSS like the quad} 2640 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -420 0 0 {name=R16 W=1.41 L=6.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -450 0 1 {name=l217 lab=VT}
C {devices/lab_pin.sym} 3000 -390 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 2980 -420 0 0 {name=l219 lab=VSS}
T {1.9 kohm: V_T = 0.38 V at the replica current, which keeps the OTA input range at ss_cold; set by the resistor and IREF} 3040 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -420 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -450 0 1 {name=l220 lab=VQH}
C {devices/lab_pin.sym} 3400 -390 0 1 {name=l221 lab=VSS}
T {1 pF keeps LO and cascode kickback off VQH} 3440 -480 0 0 0.2 0.2 {}
T {Error amplifier: folded cascode, VLO against VQH} 1400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=M12 L=1 W=20 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l222 lab=F1}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l223 lab=VLO}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l224 lab=T3}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l225 lab=VSS}
T {input pair, L 1 for about 1 mV offset, weak inversion at 12.5 uA} 1440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=M13 L=1 W=20 nf=4 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l226 lab=F2}
C {devices/lab_pin.sym} 1780 80 0 0 {name=l227 lab=VQH}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l228 lab=T3}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l229 lab=VSS}
T {as M12, reference side} 1840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 80 0 0 {name=M14 L=1 W=5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 50 0 1 {name=l230 lab=T3}
C {devices/lab_pin.sym} 2180 80 0 0 {name=l231 lab=VBNLO}
C {devices/lab_pin.sym} 2220 110 0 1 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 2220 80 0 1 {name=l233 lab=VSS}
T {one VBNLO unit, 25 uA tail} 2240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 80 0 0 {name=M15 L=1 W=20 nf=4 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2620 110 0 1 {name=l234 lab=F1}
C {devices/lab_pin.sym} 2580 80 0 0 {name=l235 lab=VPL}
C {devices/lab_pin.sym} 2620 50 0 1 {name=l236 lab=VDD}
C {devices/lab_pin.sym} 2620 80 0 1 {name=l237 lab=VDD}
T {copy of M9: 25 uA, half of it folded into M17} 2640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 80 0 0 {name=M16 L=1 W=20 nf=4 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3020 110 0 1 {name=l238 lab=F2}
C {devices/lab_pin.sym} 2980 80 0 0 {name=l239 lab=VPL}
C {devices/lab_pin.sym} 3020 50 0 1 {name=l240 lab=VDD}
C {devices/lab_pin.sym} 3020 80 0 1 {name=l241 lab=VDD}
T {copy of M9, 25 uA} 3040 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 380 0 0 {name=M17 L=0.5 W=40 nf=8 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 410 0 1 {name=l242 lab=N3}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l243 lab=VBP}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l244 lab=F1}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l245 lab=F1}
T {cascode on VBP, wide for weak inversion, so F1 sits 0.2 to 0.28 V under VDD. Own well on its source} 1440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 380 0 0 {name=M18 L=0.5 W=40 nf=8 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l246 lab=PG}
C {devices/lab_pin.sym} 1780 380 0 0 {name=l247 lab=VBP}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l248 lab=F2}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l249 lab=F2}
T {as M17. PG reaches VDD - 0.4 V, above the 1.13 V that the pass gate needs at ff_hot} 1840 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 380 0 0 {name=M19 L=1 W=5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l250 lab=N3}
C {devices/lab_pin.sym} 2180 380 0 0 {name=l251 lab=N3}
C {devices/lab_pin.sym} 2220 410 0 1 {name=l252 lab=VSS}
C {devices/lab_pin.sym} 2220 380 0 1 {name=l253 lab=VSS}
T {mirror diode, L 1 at 12.5 uA} 2240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 380 0 0 {name=M20 L=1 W=5 nf=1 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l254 lab=PG}
C {devices/lab_pin.sym} 2580 380 0 0 {name=l255 lab=N3}
C {devices/lab_pin.sym} 2620 410 0 1 {name=l256 lab=VSS}
C {devices/lab_pin.sym} 2620 380 0 1 {name=l257 lab=VSS}
T {as M19, pulls PG down to 0.37 V at ss_cold} 2640 320 0 0 0.2 0.2 {}
T {VLO pass device and power-down} 1400 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 780 0 0 {name=M21 L=0.15 W=200 nf=40 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l258 lab=VLO}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l259 lab=PG}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l260 lab=VDD}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l261 lab=VDD}
T {3.5 to 4 mA, 0.3 V across it at ss_cold with the gate at 0.37 V} 1440 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 780 0 0 {name=C4 model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l262 lab=VLO}
C {devices/lab_pin.sym} 1800 810 0 1 {name=l263 lab=VSS}
T {4 pF holds VLO against the 2 GHz ripple of the load current} 1840 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 780 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 750 0 1 {name=l264 lab=PG}
C {devices/lab_pin.sym} 2200 810 0 1 {name=l265 lab=VLO}
T {1 pF Miller: unity gain near 25 MHz, 77 degrees at every corner} 2240 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 780 0 0 {name=M22 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2620 810 0 1 {name=l266 lab=PG}
C {devices/lab_pin.sym} 2580 780 0 0 {name=l267 lab=PDB}
C {devices/lab_pin.sym} 2620 750 0 1 {name=l268 lab=VDD}
C {devices/lab_pin.sym} 2620 780 0 1 {name=l269 lab=VDD}
T {minimum size, pass device off in power-down} 2640 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 780 0 0 {name=M23 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3020 810 0 1 {name=l270 lab=VPL}
C {devices/lab_pin.sym} 2980 780 0 0 {name=l271 lab=PDB}
C {devices/lab_pin.sym} 3020 750 0 1 {name=l272 lab=VDD}
C {devices/lab_pin.sym} 3020 780 0 1 {name=l273 lab=VDD}
T {minimum size, VPL to VDD in power-down, so M10, M15 and M16 are off} 3040 720 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1400 -540 0 0 {name=p3 lab=LOP}
C {devices/ipin.sym} -1400 -510 0 0 {name=p4 lab=LON}
C {devices/opin.sym} -1400 -480 0 0 {name=p5 lab=QP}
C {devices/opin.sym} -1400 -450 0 0 {name=p6 lab=QN}
C {devices/ipin.sym} -1400 -420 0 0 {name=p7 lab=VBNLO}
C {devices/ipin.sym} -1400 -390 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -1400 -360 0 0 {name=p9 lab=PDB}
C {devices/opin.sym} -1400 -330 0 0 {name=p10 lab=VQH}
