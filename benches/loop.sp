Budlin replica loop stability on the whole macro, codes 0 and 7

.include ../spice/budlin.spice

* supply through 1 ohm and IREF from a pfet mirror
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Iset pset 0 50u
Xpset pset pset vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Xpref iref pset vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* RF and LO pins on 50 ohm sources, LO static
Vrfp rfpsrc 0 0
Rrfp rfpsrc rfp 50
Vrfn rfnsrc 0 0
Rrfn rfnsrc rfn 50
Vlop lopsrc 0 0
Rlop lopsrc lop 50
Vlon lonsrc 0 0
Rlon lonsrc lon 50

* IF load
Rif ifp ifn 10k
Cif ifp ifn 1p

* controls
Vpd pd 0 0
Vdsen dsen 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xmixer vdd 0 rfp rfn lop lon ifp ifn iref pd dsen trim2 trim1 trim0
+ vbgm vbgm vbaux vbaux vbgm vbaux rgate budlin_open

* Loop probe on the RGATE wire. Two .ac runs inject a voltage in series and a
* current into RGATE, and the return ratio is combined from both, so the
* loads on each side of the break stay in place.
Vprobe rgate vbaux dc 0 ac 0
Iprobe 0 rgate dc 0 ac 0

.control
set num_threads=1
let pmcode = vector(2)
let ugfcode = vector(2)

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
  let const.pmcode[const.n] = 180 + phu
  let const.ugfcode[const.n] = ugf
  if ugf > 1e14
    let const.pmcode[const.n] = -1
  end
  alter @Iprobe[acmag] = 0
  setplot const
  let n = n + 1
end

let phase_margin_deg = vecmin(pmcode)
let ugf0_mhz = ugfcode[0]/1e6
let ugf7_mhz = ugfcode[1]/1e6
echo "ugf_code0_mhz = $&ugf0_mhz"
echo "ugf_code7_mhz = $&ugf7_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
