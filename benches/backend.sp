Budlin back end alone: two tones through a linear transconductor into the quad, loads, follower and limiter
.param arf={sqrt(800*1e-5)/2}
.param alo={sqrt(800*1e-3)/2}

* main pair current and g1 per side at each corner, from gsweep
.param imain = {vdd < 1.7 ? 3.006m : (vdd > 1.9 ? 2.851m : 2.926m)}
.param gmain = {vdd < 1.7 ? 0.02793 : (vdd > 1.9 ? 0.02643 : 0.02692)}

* supply and reference
vsup sup 0 {vdd}
rsup sup vdd 1
iref_in irefd 0 50u
xmref irefd irefd sup sup sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xmout iref irefd sup sup sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
vpd pd 0 0

* two tones from 1 us, LO from the start
vrfp1 rfpe rfpm dc 0 sin(0 {arf} 1.01g 1u)
vrfp2 rfpm 0 dc 0 sin(0 {arf} 1.015g 1u)
vrfn1 rfne rfnm dc 0 sin(0 {-arf} 1.01g 1u)
vrfn2 rfnm 0 dc 0 sin(0 {-arf} 1.015g 1u)
rsrfp rfpe rfp 50
rsrfn rfne rfn 50
vlop lope 0 dc 0 sin(0 {alo} 1g)
vlon lone 0 dc 0 sin(0 {-alo} 1g)
rslop lope lop 50
rslon lone lon 50
rif ifp ifn 10k
cif ifp ifn 1p

* Linear transconductor in place of the main pair, so that only the input
* network, quad, loads, follower and limiter make products. The aux pair
* stays with its gates at VSS for its capacitance at SP/SN.
xbias vdd 0 iref pd vbgm vbp vbnlo vbnif ids budlin_bias
xrfin rfp rfn vbgm vbgm 0 0 gmp gmn axp axn 0 budlin_rfin
bgmp sp 0 i = {imain} + {gmain}*(v(gmp) - v(vbgm))
bgmn sn 0 i = {imain} + {gmain}*(v(gmn) - v(vbgm))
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
.save v(ifp) v(ifn) v(vbgm)
.tran 25p 1.5u 0 5p

.control
run
let vif = v(ifp)-v(ifn)
let vbgm = v(vbgm)
linearize vif vbgm
set wr_singlescale
wrdata backend.txt vif vbgm
.endc
.end
