Budlin back end alone: two tones through a linear transconductor into the quad, loads, follower and limiter
.param arf={sqrt(800*1e-5)/2}
.param alo={sqrt(800*1e-3)/2}

.include ../frame.spice
vpd pd 0 0

* two tones from 1 us, LO from the start
vrfp1 rfpe rfpm dc 0 sin(0 {arf} 1.01g 1u)
vrfp2 rfpm 0 dc 0 sin(0 {arf} 1.015g 1u)
vrfn1 rfne rfnm dc 0 sin(0 {-arf} 1.01g 1u)
vrfn2 rfnm 0 dc 0 sin(0 {-arf} 1.015g 1u)
vlop lope 0 dc 0 sin(0 {alo} 1g)
vlon lone 0 dc 0 sin(0 {-alo} 1g)
rslop lope lop 50
rslon lone lon 50

* Linear transconductor in place of the main pair, so that only the input
* network, quad, loads, follower and limiter make products. The aux pair
* stays with its gates at VSS for its capacitance at SP/SN.
xbias vdd 0 iref pd vbgm vbp vbnlo vbnif ids budlin_bias
xrfin rfp rfn vbgm vbgm 0 0 gmp gmn axp axn 0 budlin_rfin
bgmp sp 0 i = (i(vref1) + i(vref2))/2 + (i(vref1) - i(vref2))/2m*(v(gmp) - v(vbgm))
bgmn sn 0 i = (i(vref1) + i(vref2))/2 + (i(vref1) - i(vref2))/2m*(v(gmn) - v(vbgm))

* The transconductor's current and g1 come from a copy of the main pair with
* its gates 1 mV either side of VBGM and its drains at the DC level of SP/SN.
* The 200 ns filter follows the level once the LO runs and keeps most of the
* beat of the tones off the copy.
vgatep gatep vbgm 1m
vgaten vbgm gaten 1m
bspmid spmid 0 v = (v(sp) + v(sn))/2
rspavg spmid spavg 200k
cspavg spavg 0 1p
edrain drainhold 0 spavg 0 1
vref1 drainhold drain1 0
vref2 drainhold drain2 0
xgmref gatep gaten drain1 drain2 0 budlin_gm
cgmp gmp 0 0.15p
cgmn gmn 0 0.15p
xaux axp axn sp sn 0 budlin_aux
xbleed vdd vbp sp sn budlin_bleed
xquad sp sn qp qn op on 0 budlin_quad
xload vdd op on 0 budlin_load
xifbuf vdd 0 op on ifp ifn vbnif budlin_ifbuf
xlimiter vdd 0 lop lon qp qn vbnlo budlin_limiter

* wire estimates, as in the macro
cw_sp sp 0 60f
cw_sn sn 0 60f
cw_op op 0 20f
cw_on on 0 20f
cw_qp qp 0 30f
cw_qn qn 0 30f

.option reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-16
.save v(ifp) v(ifn) v(vbgm) i(vref1) i(vref2) v(spavg)
.tran 25p 1.5u 0 5p

.control
run
let last = length(time) - 1
let imain_ma = (i(vref1)[last] + i(vref2)[last])/2*1000
let gmain_ms = (i(vref1)[last] - i(vref2)[last])/2m*1000
let sp_dc = v(spavg)[last]
echo "imain_ma = $&imain_ma"
echo "gmain_ms = $&gmain_ms"
echo "sp_dc_v = $&sp_dc"
let vif = v(ifp)-v(ifn)
let vbgm = v(vbgm)
linearize vif vbgm
set wr_singlescale
wrdata backend.txt vif vbgm
.endc
.end
