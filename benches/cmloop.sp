Budlin OP/ON common-mode loop gain at the injection gates, quad static, DSEN high at codes 0, 4 and 7 and DSEN low
.include ../spice/budlin_core.spice
.include frame.spice

.param dsen=1

* static controls, trim code set per case below
vpd pd 0 0
vdsen dsen 0 {dsen*vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vrfp rfpe 0 0
vrfn rfne 0 0

.include levels.spice

* The macro's blocks, with the CMOUT to CMGATE wire brought out for the probe
xbias vddm 0 iref pd vbgm vbp vbnlo vbnif ids pdb vqh budlin_bias
xdsbias vddm 0 pd dsen trim2 trim1 trim0 spa sna vbaux vbaux ids budlin_dsbias
xcore vddm 0 rfp rfn qp qn op on sp sn spa sna vbnlo pdb dsen cmout cmgate vbgm vbgm vbaux vbaux budlin_core
xifbuf vddm 0 op on ifp ifn vbnif budlin_ifbuf

* Loop probe on the CMOUT wire. Two .ac runs inject a voltage in series and a
* current into CMGATE, and the return ratio is combined from both.
vprobe cmgate cmout dc 0 ac 0
iprobe 0 cmgate dc 0 ac 0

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

save all
set worst = 1000

* With DSEN low the aux pair and its quad carry no current, so the code
* doesn't matter there and only code 4 is run.
foreach state 1 0
  foreach code 4 0 7
    if $state = 1 | $code = 4
      set name = dsen{$state}_code{$code}
      let dsenv = $state * $supply
      let bit2 = floor($code/4)
      let bit1 = floor($code/2) - 2*bit2
      let bit0 = $code - 2*floor($code/2)
      let trim2v = bit2 * $supply
      let trim1v = bit1 * $supply
      let trim0v = bit0 * $supply
      alter vdsen dc = $&dsenv
      alter vtrim2 dc = $&trim2v
      alter vtrim1 dc = $&trim1v
      alter vtrim0 dc = $&trim0v
      op
      let opcm = (v(op) + v(on))/2
      let drop = v(vddm) - opcm
      echo "load_drop_v_$name = $&drop"

      alter @vprobe[acmag] = 1
      alter @iprobe[acmag] = 0
      ac dec 40 1k 10g
      set voltrun = $curplot
      alter @vprobe[acmag] = 0
      alter @iprobe[acmag] = 1
      ac dec 40 1k 10g
      let vv = {$voltrun}.v(cmgate)
      let iv = {$voltrun}.i(vprobe)
      let h = -1/(1 - 1/(2*(iv*v(cmgate) - vv*i(vprobe)) + vv + i(vprobe)))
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
        echo "cmloop: no unity-gain crossing below 10 GHz in case $name"
        quit 1
      end
      echo "dc_gain_db_$name = $&dcgain"
      echo "ugf_mhz_$name = $&ugfmhz"
      echo "pm_deg_$name = $&pm"
      if pm < $worst
        set worst = "$&pm"
      end
      alter @iprobe[acmag] = 0
    end
  end
end

echo "phase_margin_deg = $worst"
.endc
.end
