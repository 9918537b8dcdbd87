* Budlin LO limiter: quad-high level, VLO loop, edges and duty at the quad gates

.param lo_dbm = 0
.param lo_side = {0.5*sqrt(0.8*pwr(10, lo_dbm/10))}
.param held = 0 t_release = 100n probe_c = 1e-18
.option reltol=1e-4 vntol=1e-7 abstol=1e-12

* supply
vsup vsrc 0 {vdd}
rsup vsrc VDD 1
vlim VDD VDDL 0

* Bias stand-in: the chain of budlin_bias at half its width, on an ideal
* 25 uA reference. With held = 1, PD is high until t_release.
vpd PD 0 pwl(0 {held*vdd} {t_release} {held*vdd} {t_release+0.2n} 0)
xinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn PDB PD 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
iref VDD VBNR 25u
xref VBNR VBNR 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=23 ps=34.8
xrefpd VBNR PD 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn VBP VBNR 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=2.9 as=4.35 pd=23 ps=34.8
xpd VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xppu VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnp VBNLO VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnd VBNLO VBNLO 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnpd VBNLO PD 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwvbn VBNLO 0 20f
cwvbp VBP 0 20f
cwvqh VQH 0 20f

* LO from 50 ohm per side
vlop lop_emf 0 sin(0 {lo_side} 1g 0 0 0)
vlon lon_emf 0 sin(0 {lo_side} 1g 0 0 180)
rlop lop_emf LOP 50
rlon lon_emf LON 50

* The loop gain is read from the closed loop. For .ac, probe_c = 1 F forces
* VQH, the amplifier's reference input, to the 1 V of vprobe, so that the
* return ratio is T = H/(1 - H) with H = v(VLO)/v(VQH). It agrees with a
* Tian probe in series with the amplifier's VLO input within 0.1 degree at
* the crossover.
vprobe probe 0 dc 0 ac 1
cprobe probe VQH {probe_c}

xdut VDDL 0 LOP LON QP QN VBNLO VBP PDB VQH budlin_limiter

* Both quads as the next stage, on the macro's wire estimate of QP/QN. The
* SP/SN sinks stand for the main pair and its sinks (1.94 mA a side at tt),
* SPA/SNA for the aux pair and its sinks (1.2 mA), and iop/ion for the
* injection and aux PMOS sources, so the loads carry 1.2 mA as in the macro.
xquad SP SN QP QN OP ON 0 budlin_quad
xauxquad SPA SNA QP QN OP ON 0 budlin_auxquad
xload VDD OP ON 0 budlin_load
iop VDD OP pwl(0 {(1-held)*1.94m} {t_release} {(1-held)*1.94m} {t_release+1n} 1.94m)
ion VDD ON pwl(0 {(1-held)*1.94m} {t_release} {(1-held)*1.94m} {t_release+1n} 1.94m)
isp SP 0 pwl(0 {(1-held)*1.94m} {t_release} {(1-held)*1.94m} {t_release+1n} 1.94m)
isn SN 0 pwl(0 {(1-held)*1.94m} {t_release} {(1-held)*1.94m} {t_release+1n} 1.94m)
ispa SPA 0 pwl(0 {(1-held)*1.2m} {t_release} {(1-held)*1.2m} {t_release+1n} 1.2m)
isna SNA 0 pwl(0 {(1-held)*1.2m} {t_release} {(1-held)*1.2m} {t_release+1n} 1.2m)
cwqp QP 0 45f
cwqn QN 0 45f
cwop OP 0 20f
cwon ON 0 20f
cwsp SP 0 60f
cwsn SN 0 60f
cwspa SPA 0 60f
cwsna SNA 0 60f

.control
set num_threads=1

* LO levels
* The LO start disturbs the bias lines and V_T for about 80 ns, so the levels
* are read after 100 ns.
foreach level 0 -3 3
  alterparam lo_dbm = $level
  reset
  save v(QP) v(QN) v(LOP) v(OP) v(ON) v(SP) v(SPA) v(VQH) v(VDDL) v(xdut.vlo) v(xdut.vt) i(vlim)
  tran 1p 104n 0 1p

  meas tran high max v(QP) from=100n to=104n
  meas tran low min v(QP) from=100n to=104n
  let swing = high - low

  if $level = 0
    meas tran vlo_dc avg v(xdut.vlo) from=100n to=104n
    meas tran vlo_ripple pp v(xdut.vlo) from=100n to=104n
    meas tran vqh_dc avg v(VQH) from=100n to=104n
    meas tran vt_dc avg v(xdut.vt) from=100n to=104n
    meas tran supply avg i(vlim) from=100n to=104n
    meas tran cell_vdd avg v(VDDL) from=100n to=104n
    meas tran pin_peak max v(LOP) from=100n to=104n
    meas tran op_low min v(OP) from=100n to=104n

    * 20-80 % edges
    let v20 = low + 0.2*swing
    let v80 = low + 0.8*swing
    meas tran rise20 when v(QP)=v20 rise=1 td=100n
    meas tran rise80 when v(QP)=v80 rise=1 td=rise20
    meas tran fall80 when v(QP)=v80 fall=1 td=100n
    meas tran fall20 when v(QP)=v20 fall=1 td=fall80
    let rise = (rise80 - rise20)/1p
    let fall = (fall20 - fall80)/1p

    * 10-90 % edges of both gate lines, which drive both quads
    meas tran qn_high max v(QN) from=100n to=104n
    meas tran qn_low min v(QN) from=100n to=104n
    let qn_swing = qn_high - qn_low
    let qp10 = low + 0.1*swing
    let qp90 = low + 0.9*swing
    let qn10 = qn_low + 0.1*qn_swing
    let qn90 = qn_low + 0.9*qn_swing
    meas tran qp_rise10 when v(QP)=qp10 rise=1 td=100n
    meas tran qp_rise90 when v(QP)=qp90 rise=1 td=qp_rise10
    meas tran qp_fall90 when v(QP)=qp90 fall=1 td=100n
    meas tran qp_fall10 when v(QP)=qp10 fall=1 td=qp_fall90
    meas tran qn_rise10 when v(QN)=qn10 rise=1 td=100n
    meas tran qn_rise90 when v(QN)=qn90 rise=1 td=qn_rise10
    meas tran qn_fall90 when v(QN)=qn90 fall=1 td=100n
    meas tran qn_fall10 when v(QN)=qn10 fall=1 td=qn_fall90
    let qp_rise = (qp_rise90 - qp_rise10)/1p
    let qp_fall = (qp_fall10 - qp_fall90)/1p
    let qn_rise = (qn_rise90 - qn_rise10)/1p
    let qn_fall = (qn_fall10 - qn_fall90)/1p

    * duty from the differential zero crossings
    let lo_diff = v(QP) - v(QN)
    meas tran cross_up when lo_diff=0 rise=1 td=100n
    meas tran cross_down when lo_diff=0 fall=1 td=cross_up
    meas tran cross_next when lo_diff=0 rise=1 td=cross_down
    let duty = 100*((cross_down - cross_up)/(cross_next - cross_up) - 0.5)

    * quad bias a quarter period after the crossing, with QP high
    let quarter = cross_up + 250p
    meas tran qp_on find v(QP) at=quarter
    meas tran qn_off find v(QN) at=quarter
    meas tran op_on find v(OP) at=quarter
    meas tran sp_on find v(SP) at=quarter
    meas tran spa_on find v(SPA) at=quarter
    let vgs_off = qn_off - sp_on
    let vgd_on = qp_on - op_on
    let aux_vgs_off = qn_off - spa_on
    let high_error = 1000*(high - vqh_dc)
    let vlo_error = 1000*(vlo_dc - vqh_dc)
    let sp_error = 1000*(sp_on - vt_dc)
    let ripple_mv = 1000*vlo_ripple
    let supply_ma = 1000*supply

    echo "lo_high = $&high"
    echo "vlo_dc = $&vlo_dc"
    echo "vqh = $&vqh_dc"
    echo "lo_high_minus_vqh_mv = $&high_error"
    echo "vlo_minus_vqh_mv = $&vlo_error"
    echo "vlo_ripple_mv = $&ripple_mv"
    echo "v_t = $&vt_dc"
    echo "sp_on = $&sp_on"
    echo "sp_minus_v_t_mv = $&sp_error"
    echo "lo_low = $&low"
    echo "lo_swing = $&swing"
    echo "rise_ps = $&rise"
    echo "fall_ps = $&fall"
    echo "duty_error_pct = $&duty"
    echo "supply_ma = $&supply_ma"
    echo "lo_pin_peak = $&pin_peak"
    echo "op_min = $&op_low"
    echo "quad_vgs_off = $&vgs_off"
    echo "quad_vgd_on = $&vgd_on"
    echo "auxquad_vgs_off = $&aux_vgs_off"
    echo "spa_on = $&spa_on"
    echo "qn_high = $&qn_high"
    echo "qn_low = $&qn_low"
    echo "qp_rise_10_90_ps = $&qp_rise"
    echo "qp_fall_10_90_ps = $&qp_fall"
    echo "qn_rise_10_90_ps = $&qn_rise"
    echo "qn_fall_10_90_ps = $&qn_fall"
  end
  if $level = -3
    echo "lo_swing_m3dbm = $&swing"
  end
  if $level = 3
    echo "lo_swing_p3dbm = $&swing"
  end
end

* VLO loop gain
alterparam lo_dbm = 0
alterparam probe_c = 1
reset
delete all
save all
ac dec 40 100 10g
let closed = v(xdut.vlo)/v(VQH)
let loop = closed/(1 - closed)
let mag = db(loop)
let phase = 180/pi*cph(loop)
let phase = phase - 360*floor((phase[0] + 180)/360)
let dc_gain = mag[0]
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase at=ugf
let pm = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo "loop_dc_gain_db = $&dc_gain"
echo "loop_ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&pm"

* Start-up from power-down. VBP, VBNLO and PDB are released when PD falls;
* the start-up time is the last moment that VLO or VQH lies 10 mV or more
* from its final value (VLO carries about 8 mV of LO ripple). The power-down
* current is averaged over 80 ns of the held state. Readings of a few tens of
* pA, of either sign, are below the resolution of the transient.
alterparam probe_c = 1e-18
alterparam held = 1
reset
delete all
save v(PD) v(VQH) v(xdut.vlo) i(vlim)
tran 10p 700n

let pd_half = 0.5*v(PD)[0]
meas tran release when v(PD)=pd_half fall=1
meas tran pd_supply avg i(vlim) from=10n to=90n
meas tran vlo_final avg v(xdut.vlo) from=680n to=700n
meas tran vqh_final avg v(VQH) from=680n to=700n
let vlo_late = time*(abs(v(xdut.vlo) - vlo_final) ge 10m)
let vqh_late = time*(abs(v(VQH) - vqh_final) ge 10m)
let settle = vecmax(vlo_late)
if vecmax(vqh_late) > settle
  let settle = vecmax(vqh_late)
end
let startup_ns = (settle - release)/1n
let pd_ua = 1e6*pd_supply
echo "startup_ns = $&startup_ns"
echo "pd_supply_ua = $&pd_ua"
.endc
.end
