Budlin trim table, aux g3 against current and the eight trim codes

* SP/SN level, within 40 mV of the macro's operating point at the three
* corners (operating point of the loop deck)
.param vcm={vdd - 1.25}

* supply and reference
Vdd vdd 0 {vdd}
Iset pset 0 50u
Xpset pset pset vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Xpref iref pset vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* controls
Vpd pd 0 0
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
Xdsbias vdd 0 pd dsen trim2 trim1 trim0 sp sn vbaux vbaux ids budlin_dsbias

* aux pair, one side driven by VBAUX
Vspa spa 0 {vcm}
Vsna sna 0 {vcm}
Xaux vbaux 0 spa sna 0 budlin_aux

* second copy of the aux pair for the g3 sweep, one side swept
Vspc spc 0 {vcm}
Vsnc snc 0 {vcm}
Vgc gc 0 0.4
Xcopy gc 0 spc snc 0 budlin_aux

.option reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
set num_threads=1

* dense sweep of the bench copy
dc Vgc 0.1 0.9 0.5m
let id = -i(Vspc)
let g1 = deriv(id)
let g3 = deriv(deriv(g1))/6
let g3peak = vecmax(g3)
let atpeak = g3 ge g3peak
let ipeak = vecmax(id*atpeak)
let vsup = v(vdd)[0]
setplot const
let g3code = vector(8)
let icode = vector(8)
let vcode = vector(8)

* the eight codes through budlin_dsbias
let code = 0
while code < 8
  let b2 = floor(code/4)
  let b1 = floor((code - 4*b2)/2)
  let b0 = code - 4*b2 - 2*b1
  let t2 = b2*dc1.vsup
  let t1 = b1*dc1.vsup
  let t0 = b0*dc1.vsup
  alter Vtrim2 dc = $&t2
  alter Vtrim1 dc = $&t1
  alter Vtrim0 dc = $&t0
  op
  let vb = v(vbaux)
  let k = floor((vb - 0.1)/0.5m)
  let frac = (vb - 0.1)/0.5m - k
  let gl = dc1.g3[k]
  let gh = dc1.g3[k+1]
  let const.g3code[const.code] = gl + frac*(gh - gl)
  let const.icode[const.code] = -i(Vspa)
  let const.vcode[const.code] = vb
  setplot const
  let code = code + 1
end

let g3mid = (g3code[3] + g3code[4])/2
let span_pos_pct = 100*(g3code[7]/g3mid - 1)
let span_neg_pct = 100*(1 - g3code[0]/g3mid)
let stepmean = (g3code[7] - g3code[0])/7
let worst = 0
let j = 0
while j < 7
  let dev = abs((g3code[j+1] - g3code[j])/stepmean - 1)
  if dev > worst
    let worst = dev
  end
  let j = j + 1
end
let step_nonuniformity_pct = 100*worst
let below_peak = 1
if icode[7] >= dc1.ipeak
  let below_peak = 0
end
if g3code[7] >= dc1.g3peak
  let below_peak = 0
end

let j = 0
while j < 8
  let ij = icode[j]*1e6
  let gj = g3code[j]
  let vj = vcode[j]
  echo "code $&j: iaux_ua = $&ij  g3 = $&gj  vbaux = $&vj"
  let j = j + 1
end
let ipeak_ua = dc1.ipeak*1e6
let g3peak = dc1.g3peak
echo "g3_peak = $&g3peak"
echo "i_peak_ua = $&ipeak_ua"
echo "span_pos_pct = $&span_pos_pct"
echo "span_neg_pct = $&span_neg_pct"
echo "step_nonuniformity_pct = $&step_nonuniformity_pct"
echo "below_peak = $&below_peak"
.endc
.end
