Budlin replica loop gain at RGATE, whole macro with the quad static, codes 0 and 7
.include ../spice/budlin.spice
.include openrig.spice

.param dsen=1 trim2=0 trim1=0 trim0=0

vrfp rfpe 0 0
vrfn rfne 0 0

* Loop probe on the RGATE wire. Two .ac runs inject a voltage in series and a
* current into RGATE, and the return ratio is combined from both, so the
* loads on each side of the break stay in place.
vprobe rgate vbaux dc 0 ac 0
iprobe 0 rgate dc 0 ac 0

.control
set num_threads=1
save v(qpl) v(sup)
tran 10p 40n 0 5p
meas tran lohigh max v(qpl) from=30n to=40n
meas tran lolow min v(qpl) from=30n to=40n
let vs = v(sup)[0]
set supply = "$&vs"
alter vqp dc = $&lohigh
alter vqn dc = $&lolow
echo "lo_high_v = $&lohigh"
echo "lo_low_v = $&lolow"

save all
set worst = 1000
foreach code 0 7
  let trimv = $code / 7 * $supply
  alter vtrim2 dc = $&trimv
  alter vtrim1 dc = $&trimv
  alter vtrim0 dc = $&trimv

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 1g
  set voltrun = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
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
  let pm = 180 + phu
  let dcgain = mag[0]
  let ugfmhz = ugf/1e6
  if ugf > 1e14
    echo "loop: no unity-gain crossing below 1 GHz at code $code"
    quit 1
  end
  echo "dc_gain_db_code$code = $&dcgain"
  echo "ugf_mhz_code$code = $&ugfmhz"
  echo "pm_deg_code$code = $&pm"
  if pm < $worst
    set worst = "$&pm"
  end
  alter @iprobe[acmag] = 0
end

echo "phase_margin_deg = $worst"
.endc
.end
