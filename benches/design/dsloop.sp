Budlin replica loop of budlin_bias and budlin_dsbias, loop gain at RGATE and settling from power-down

* SP/SN level, within 40 mV of the macro's operating point at the three
* corners (operating point of the loop deck)
.param vcm={vdd - 1.25}

* supply and reference
Vdd vdd 0 {vdd}
Iset pset 0 50u
Xpset pset pset vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Xpref iref pset vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* controls, PD released at 100 ns in the transient and low for .op and .ac
Vpd pd 0 dc 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vdsen dsen 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* SP and SN held at the common mode
Vsp sp 0 {vcm}
Vsn sn 0 {vcm}

Xbias vdd 0 iref pd vbgm vbp vbnlo vbnif ids pdb vqh budlin_bias
* VQH sets only the VBGM replica cascode, which this bench does not use
vvqh vqh 0 1.27
Xdsbias vdd 0 pd dsen trim2 trim1 trim0 sp sn vbaux rgate ids budlin_dsbias

* aux-gate network: input network and aux pair, RF pins on 50 ohm sources
Rrfp rfp 0 50
Rrfn rfn 0 50
Xrfin rfp rfn vbgm vbgm vbaux vbaux gmp gmn axp axn 0 budlin_rfin
Xaux axp axn sp sn 0 budlin_aux
Cwire vbaux 0 30f

* Loop probe on the RGATE wire. Two .ac runs inject a voltage in series and a
* current into RGATE, and the return ratio is combined from both, so the
* loads on each side of the break stay in place.
Vprobe rgate vbaux dc 0 ac 0
Iprobe 0 rgate dc 0 ac 0

.control
set num_threads=1
let pmcode = vector(2)
let ugfcode = vector(2)
let settlecode = vector(2)

let n = 0
while n < 2
  let level = 0
  if n = 1
    let level = 1
  end
  op
  let vs = v(vdd)
  setplot const
  let t = level*op1.vs
  alter Vtrim2 dc = $&t
  alter Vtrim1 dc = $&t
  alter Vtrim0 dc = $&t

  alter @Vprobe[acmag] = 1
  alter @Iprobe[acmag] = 0
  ac dec 40 1k 1g
  set voltrun = $curplot
  alter @Vprobe[acmag] = 0
  alter @Iprobe[acmag] = 1
  ac dec 40 1k 1g
  let vv = {$voltrun}.v(rgate)
  let iv = {$voltrun}.i(vprobe)
  let h = -1/(1 - 1/(2*(iv*v(rgate) - vv*i(vprobe)) + vv + i(vprobe)))
  let mag = db(h)
  let ph = 180/pi*cph(h)
  let ph = ph - 360*floor((ph[0] + 180)/360)
  let f = real(frequency)
  let under = mag lt 0
  let ugf = vecmin(f*under + 1e15*(1 - under))
  let at = f eq ugf
  let phu = mean(ph*at)*length(ph)
  let dcgain = mag[0]
  let const.pmcode[const.n] = 180 + phu
  let const.ugfcode[const.n] = ugf
  if ugf > 1e14
    let const.pmcode[const.n] = -1
  end
  echo "code $&n*7: dc_gain_db = $&dcgain"

  alter @Iprobe[acmag] = 0
  tran 1n 4u
  let vf = v(vbaux)[length(v(vbaux)) - 1]
  let late = abs(v(vbaux) - vf) gt 1m
  let tlast = vecmax(time*late)
  let const.settlecode[const.n] = (tlast - 100n)*1e6
  setplot const
  let n = n + 1
end

let phase_margin_deg = vecmin(pmcode)
let ugf0_mhz = ugfcode[0]/1e6
let ugf7_mhz = ugfcode[1]/1e6
let pm0 = pmcode[0]
let pm7 = pmcode[1]
let vbaux_settle_us = vecmax(settlecode)
echo "pm_code0_deg = $&pm0"
echo "pm_code7_deg = $&pm7"
echo "ugf_code0_mhz = $&ugf0_mhz"
echo "ugf_code7_mhz = $&ugf7_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "vbaux_settle_us = $&vbaux_settle_us"
.endc
.end
