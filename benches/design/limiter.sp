* Budlin LO limiter: levels, edges and duty at the quad gates

.param lo_dbm = 0
.param lo_side = {0.5*sqrt(0.8*pwr(10, lo_dbm/10))}
.option reltol=1e-4 vntol=1e-7 abstol=1e-12

* supply and bias
vsup vsrc 0 {vdd}
rsup vsrc VDD 1
vlim VDD VDDL 0
iref VDD VBNLO 25u
xref VBNLO VBNLO 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LO from 50 ohm per side
vlop lop_emf 0 sin(0 {lo_side} 1g 0 0 0)
vlon lon_emf 0 sin(0 {lo_side} 1g 0 0 180)
rlop lop_emf LOP 50
rlon lon_emf LON 50

xdut VDDL 0 LOP LON QP QN VBNLO budlin_limiter

* quad and loads as the next stage
xquad SP SN QP QN OP ON 0 budlin_quad
xload VDD OP ON 0 budlin_load
cwqp QP 0 30f
cwqn QN 0 30f
cwop OP 0 20f
cwon ON 0 20f
cwsp SP 0 60f
cwsn SN 0 60f

* The main pair and bleed are replaced by their net 1.7 mA per side, which is what
* the quad and loads carry at the operating point.
isp SP 0 1.7m
isn SN 0 1.7m

.tran 1p 20n 0 1p
.save v(QP) v(QN) v(LOP) v(OP) v(SP) v(VDDL) i(vlim)

.control
set num_threads=1
foreach level 0 -3 3
  alterparam lo_dbm = $level
  reset
  run

  * levels over the last four cycles
  meas tran high max v(QP) from=16n to=20n
  meas tran low min v(QP) from=16n to=20n
  meas tran supply avg i(vlim) from=16n to=20n
  meas tran cell_vdd avg v(VDDL) from=16n to=20n
  meas tran pin_peak max v(LOP) from=16n to=20n
  let swing = high - low
  let drop = cell_vdd - high

  * 20-80 % edges
  let v20 = low + 0.2*swing
  let v80 = low + 0.8*swing
  meas tran rise20 when v(QP)=v20 rise=1 td=16n
  meas tran rise80 when v(QP)=v80 rise=1 td=rise20
  meas tran fall80 when v(QP)=v80 fall=1 td=16n
  meas tran fall20 when v(QP)=v20 fall=1 td=fall80
  let rise = (rise80 - rise20)/1p
  let fall = (fall20 - fall80)/1p

  * duty from the differential zero crossings
  let lo_diff = v(QP) - v(QN)
  meas tran cross_up when lo_diff=0 rise=1 td=16n
  meas tran cross_down when lo_diff=0 fall=1 td=cross_up
  meas tran cross_next when lo_diff=0 rise=1 td=cross_down
  let duty = 100*((cross_down - cross_up)/(cross_next - cross_up) - 0.5)

  * quad bias a quarter period after the crossing, with QP high
  let quarter = cross_up + 250p
  meas tran qp_on find v(QP) at=quarter
  meas tran qn_off find v(QN) at=quarter
  meas tran op_on find v(OP) at=quarter
  meas tran sp_on find v(SP) at=quarter
  meas tran op_low min v(OP) from=16n to=20n
  let vgs_off = qn_off - sp_on
  let vgd_on = qp_on - op_on
  let supply_ma = 1000*supply

  if $level = 0
    echo "lo_high = $&high"
    echo "lo_low = $&low"
    echo "lo_high_drop = $&drop"
    echo "lo_swing = $&swing"
    echo "rise_ps = $&rise"
    echo "fall_ps = $&fall"
    echo "duty_error_pct = $&duty"
    echo "supply_ma = $&supply_ma"
    echo "lo_pin_peak = $&pin_peak"
    echo "op_min = $&op_low"
    echo "sp_on = $&sp_on"
    echo "quad_vgs_off = $&vgs_off"
    echo "quad_vgd_on = $&vgd_on"
  end
  if $level = -3
    echo "lo_swing_m3dbm = $&swing"
  end
  if $level = 3
    echo "lo_swing_p3dbm = $&swing"
  end
end
.endc
.end
