* Budlin IF follower: gain, common mode and sink margin into the IF load

.param if_peak = 0.15
.option reltol=1e-4

* supply and bias
vsup vsrc 0 {vdd}
rsup vsrc VDD 1
vbuf VDD VDDB 0
iref VDD VBNIF 25u
xref VBNIF VBNIF 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* core load as the source, 300 ohm and 1 pF per side
vop op_src 0 dc {vdd - 0.51} sin({vdd - 0.51} {if_peak} 10meg 0 0 0)
von on_src 0 dc {vdd - 0.51} sin({vdd - 0.51} {if_peak} 10meg 0 0 180)
rop op_src OP 300
ron on_src ON 300
cop OP 0 1p
con ON 0 1p

xdut VDDB 0 OP ON IFP IFN VBNIF budlin_ifbuf

* IF load and wire
rload IFP IFN 10k
cload IFP IFN 1p
cwifp IFP 0 20f
cwifn IFN 0 20f

.tran 0.1n 400n 0 0.1n
.save v(OP) v(ON) v(IFP) v(IFN) i(vbuf)

.control
set num_threads=1
run

* two IF cycles after the start-up
let input = v(OP) - v(ON)
let output = v(IFP) - v(IFN)
let common = (v(IFP) + v(IFN))/2
meas tran in_max max input from=200n to=400n
meas tran in_min min input from=200n to=400n
meas tran out_max max output from=200n to=400n
meas tran out_min min output from=200n to=400n
meas tran cm avg common from=200n to=400n
meas tran ifp_min min v(IFP) from=200n to=400n
meas tran ifn_min min v(IFN) from=200n to=400n
meas tran supply avg i(vbuf) from=200n to=400n
let gain = 20*log10((out_max - out_min)/(in_max - in_min))

* The sink VDSAT is read from the bench reference, which runs at the same VGS
* and current density, because device names inside the cell are not stable.
let vdsat = @m.xref.msky130_fd_pr__nfet_01v8[vdsat]
let margin = ifp_min - vdsat
let margin_n = ifn_min - vdsat
if margin_n < margin
  let margin = margin_n
end
let follower = 1e6*supply/2

echo "gain_db = $&gain"
echo "if_cm = $&cm"
echo "m_sink = $&margin"
echo "follower_ua = $&follower"
.endc
.end
