* Budlin headroom margins at the two-tone peak, LO held static at the limiter's levels

.include ../../spice/budlin_core.spice

* first guess at the LO levels, replaced by the limiter's own below
.param lohigh = {vdd - 0.4}
.param lolow = {vdd - 0.9}


* combined peak of two -20 dBm tones at matched pins, per side
.param vpeak = 44.7m

vdd vdd 0 {vdd}
vqp qp 0 {lohigh}
vqn qn 0 {lolow}

* the macro's own bias cells, trim code 4
iref vdd iref 50u
vpd pd 0 0
vdsen dsen 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xbias vdd 0 iref pd vbgm vbp vbnlo vbnif ids pdb vqh budlin_bias
xdsbias vdd 0 pd dsen trim2 trim1 trim0 spa sna vbaux vbaux ids budlin_dsbias

* limiter with its LO pins at rest
rlop lop 0 50
rlon lon 0 50
xlimiter vdd 0 lop lon qpl qnl vbnlo vbp pdb vqh budlin_limiter

* follower into the IF load
xifbuf vdd 0 op on ifp ifn vbnif budlin_ifbuf
rif ifp ifn 10k
cif ifp ifn 1p

* RF from 50 ohm per side, DC at VSS
vrfp rfsp 0 dc 0 ac 1
vrfn rfsn 0 dc 0 ac -1
rsp rfsp rfp 50
rsn rfsn rfn 50




* DC stand-in for the RF peak, in series with the gate-bias resistors
vpkm pkm 0 0
vpka pka 0 0
egbp gbp vbgm pkm 0 1
egbn gbn vbgm pkm 0 -1
eabp abp vbaux pka 0 1
eabn abn vbaux pka 0 -1

xcore vdd 0 rfp rfn qp qn op on sp sn spa sna vbnlo pdb dsen cmg cmg gbp gbn abp abn budlin_core

* four kT/q at the run temperature, the aux pair's weak-inversion saturation figure
bkt4 kt4 0 v=4 * 1.380649e-23 * (temper + 273.15) / 1.602176634e-19

.nodeset v(sp)={vdd - 1.25} v(sn)={vdd - 1.25}

.control
set num_threads=1

* LO levels. At rest the second limiter stage is balanced. Switched hard, the
* high side carries no current and sits at VLO, and the low side drops the
* whole tail across its load, twice the drop at rest. At 1 GHz the waveform
* peaks 10 mV (ss_cold) to 50 mV (ff_hot) below these levels (loop bench), so
* the quad rule is read slightly pessimistic and the main-drain rule slightly
* optimistic.
op
let lo_high = v(xlimiter.vlo)
let lo_low = 2 * v(qpl) - v(xlimiter.vlo)
echo "lo_high_v = $&lo_high"
echo "lo_low_v = $&lo_low"
alter vqp dc = $&lo_high
alter vqn dc = $&lo_low
save all @m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vth] @m.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xifbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdsbias.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdsbias.xmina.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xdsbias.xminb.msky130_fd_pr__pfet_01v8_lvt[vth]
+ @m.xcore.xinject.xminjp.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xinject.xminjn.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcore.xinject.xminjp.msky130_fd_pr__pfet_01v8[id] @m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id]

* gate over pin at 1.01 GHz for each path
ac lin 1 1.01e9 1.01e9
let div_main = mag(v(xcore.gmp)) / mag(v(rfp))
let div_aux = mag(v(xcore.axp)) / mag(v(rfp))
let div_mismatch = div_aux / div_main - 1
set divm = "$&div_main"
set diva = "$&div_aux"
echo "div_main = $&div_main"
echo "div_aux = $&div_aux"
echo "div_mismatch = $&div_mismatch"

* bias point
op
let iq0 = 0
foreach dev xm1 xm2 xm3 xm4
  let id_dev = @m.xcore.xquad.{$dev}.msky130_fd_pr__nfet_01v8[id]
  if id_dev > iq0
    let iq0 = id_dev
  end
end
let sp_cm = 0.5 * (v(sp) + v(sn))
let op0 = v(op) - v(on)
let vbaux_v = v(vbaux)
set iq0 = "$&iq0"
set op0 = "$&op0"
let op_cm = 0.5 * (v(op) + v(on))
let drop = v(vdd) - op_cm
let inject_ma = -1000 * @m.xcore.xinject.xminjp.msky130_fd_pr__pfet_01v8[id]
let main_ma = 1000 * @m.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[id]
let cm_gate = v(cmg)
echo "sp_cm = $&sp_cm"
echo "load_drop_v = $&drop"
echo "inject_ma = $&inject_ma"
echo "main_ma = $&main_ma"
echo "inject_gate_v = $&cm_gate"
echo "vbaux_v = $&vbaux_v"

* OTA input range: tail in saturation, input pair drains below gate plus threshold
let ota_top = v(vdd) - v(xdsbias.tail) - abs(@m.xdsbias.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let ota_bottom_a = v(xdsbias.rd) + abs(@m.xdsbias.xmina.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(xdsbias.oa)
let ota_bottom_b = v(xdsbias.cm) + abs(@m.xdsbias.xminb.msky130_fd_pr__pfet_01v8_lvt[vth]) - v(vbaux)
let m_ota_cm = min(ota_top, min(ota_bottom_a, ota_bottom_b))
echo "ota_cm_v = $&v(xdsbias.cm)"
echo "ota_top_v = $&ota_top"
echo "ota_bottom_a_v = $&ota_bottom_a"
echo "ota_bottom_b_v = $&ota_bottom_b"
echo "m_ota_cm = $&m_ota_cm"

* small offset for the static transfer
let smallm = 1m * $divm
let smalla = 1m * $diva
alter vpkm dc = $&smallm
alter vpka dc = $&smalla
op
let static_gain = (v(op) - v(on) - ($op0)) / (-2m)
set sgain = "$&static_gain"

* two-tone peak
let peakm = 44.7m * $divm
let peaka = 44.7m * $diva
alter vpkm dc = $&peakm
alter vpka dc = $&peaka
op

* Devices are picked by their current, so the extracted cells' device names
* don't matter (the finger merge numbers them in drawing order). At the
* positive peak the higher-current pair device drains SP (SPA), and of the
* four quad devices the two gated by QP conduct, the larger from SP (SPA)
* into OP.

* main pair and quad
let id_hi = 0
let vdsat_main = 0
foreach dev xm1 xm2
  let id_dev = @m.xcore.xgm.{$dev}.msky130_fd_pr__nfet_01v8[id]
  if id_dev > id_hi
    let id_hi = id_dev
    let vdsat_main = @m.xcore.xgm.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  end
end
let iqpk = 0
let iq_next = 0
let vth_quad = 0
let vth_quad_next = 0
foreach dev xm1 xm2 xm3 xm4
  let id_dev = @m.xcore.xquad.{$dev}.msky130_fd_pr__nfet_01v8[id]
  let vth_dev = @m.xcore.xquad.{$dev}.msky130_fd_pr__nfet_01v8[vth]
  if id_dev > iqpk
    let iq_next = iqpk
    let vth_quad_next = vth_quad
    let iqpk = id_dev
    let vth_quad = vth_dev
  else
    if id_dev > iq_next
      let iq_next = id_dev
      let vth_quad_next = vth_dev
    end
  end
end
let m_main_vds = v(sp) - vdsat_main
let m_quad = min(v(op) - (v(qp) - vth_quad), v(on) - (v(qp) - vth_quad_next))
let m_rf_ratio = (iqpk - ($iq0)) / ($iq0)
let sp_peak = v(sp)
let op_peak = v(op)
let sp_cm_peak = 0.5 * (v(sp) + v(sn))
let iquad_ma = $iq0 * 1000
echo "m_main_vds = $&m_main_vds"
echo "m_quad = $&m_quad"
echo "m_rf_ratio = $&m_rf_ratio"
let vsd_p = v(vdd) - v(op) - abs(@m.xcore.xinject.xminjp.msky130_fd_pr__pfet_01v8[vdsat])
let vsd_n = v(vdd) - v(on) - abs(@m.xcore.xinject.xminjn.msky130_fd_pr__pfet_01v8[vdsat])
let m_inject = min(vsd_p, vsd_n)
echo "m_inject = $&m_inject"
let m_sink = min(v(ifp), v(ifn)) - @m.xifbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat]
echo "m_sink = $&m_sink"

* aux pair and aux quad
let id_hi = 0
let vdsat_aux = 0
foreach dev xm1 xm2
  let id_dev = @m.xcore.xaux.{$dev}.msky130_fd_pr__nfet_01v8[id]
  if id_dev > id_hi
    let id_hi = id_dev
    let vdsat_aux = @m.xcore.xaux.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  end
end
let iaq_pk = 0
let iaq_next = 0
let vth_auxquad = 0
let vth_auxquad_next = 0
foreach dev xm1 xm2 xm3 xm4
  let id_dev = @m.xcore.xauxquad.{$dev}.msky130_fd_pr__nfet_01v8[id]
  let vth_dev = @m.xcore.xauxquad.{$dev}.msky130_fd_pr__nfet_01v8[vth]
  if id_dev > iaq_pk
    let iaq_next = iaq_pk
    let vth_auxquad_next = vth_auxquad
    let iaq_pk = id_dev
    let vth_auxquad = vth_dev
  else
    if id_dev > iaq_next
      let iaq_next = id_dev
      let vth_auxquad_next = vth_dev
    end
  end
end
let m_auxquad = min(v(op) - (v(qp) - vth_auxquad), v(on) - (v(qp) - vth_auxquad_next))

* The aux pair runs near an inversion coefficient of 0.1, where the model's
* VDSAT falls well under the few kT/q that weak-inversion saturation needs, so
* its drain is held to the larger of the two.
let aux_sat = max(vdsat_aux, v(kt4))
let m_aux_vds = v(spa) - aux_sat

let m_auxsink = min(v(spa) - @m.xcore.xauxsink.xmsp.msky130_fd_pr__nfet_01v8[vdsat], v(sna) - @m.xcore.xauxsink.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
let vsd_auxp = v(vdd) - v(op) - abs(@m.xcore.xauxsink.xmpp.msky130_fd_pr__pfet_01v8[vdsat])
let vsd_auxn = v(vdd) - v(on) - abs(@m.xcore.xauxsink.xmpn.msky130_fd_pr__pfet_01v8[vdsat])
let m_auxsource = min(vsd_auxp, vsd_auxn)
let spa_peak = v(spa)
let auxquad_ma = 1000 * iaq_pk
let auxsource_ma = 1000 * abs(@m.xcore.xauxsink.xmpp.msky130_fd_pr__pfet_01v8[id])
echo "m_auxquad = $&m_auxquad"
echo "m_aux_vds = $&m_aux_vds"
echo "m_auxsink = $&m_auxsink"
echo "m_auxsource = $&m_auxsource"
echo "spa_peak = $&spa_peak"
echo "vth_auxquad = $&vth_auxquad"
echo "vdsat_aux = $&vdsat_aux"
echo "kt4_v = $&v(kt4)"
echo "auxquad_peak_ma = $&auxquad_ma"
echo "auxsource_ma = $&auxsource_ma"
echo "sp_peak = $&sp_peak"
echo "op_peak = $&op_peak"
echo "sp_cm_peak = $&sp_cm_peak"
echo "vdsat_main = $&vdsat_main"
echo "vth_quad = $&vth_quad"
echo "iquad_ma = $&iquad_ma"

* conversion gain estimate: square-wave fundamental of the static transfer, less
* 0.8 dB of commutation loss at 1 GHz and 1.6 dB for the follower
let conv_gain_est_db = 20 * log10(2 / pi * ($sgain)) - 0.8 - 1.6
echo "static_gain = $sgain"
echo "conv_gain_est_db = $&conv_gain_est_db"
.endc
.end
