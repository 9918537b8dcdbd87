Budlin noise figure penalty of the auxiliary pair, quad frozen (estimate)
.include ../spice/budlin.spice

.param alo={sqrt(800*1e-3)/2}

vsup sup 0 {vdd}
rsup sup vdd 1
iref_in irefd 0 50u
xmref irefd irefd sup sup sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xmout iref irefd sup sup sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* one floating differential source with 50 ohm per side
vin rfpe rfne dc 0 ac 1
rsrfp rfpe rfp 50
rsrfn rfne rfn 50
rif ifp ifn 10k
cif ifp ifn 1p

vpd pd 0 0
vdsen dsen 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* The limiter is AC-coupled, so it can't hold the quad static. A second
* limiter, loaded by a second quad, gives the LO levels, and the macro's quad
* gates are then held at them.
vqp qp 0 {vdd}
vqn qn 0 0
xdut vdd 0 rfp rfn ifp ifn iref pd dsen trim2 trim1 trim0 qp qn vbnlo vbgm vbgm vbaux vbaux vbgm vbaux vbaux budlin_open
vlop lope 0 dc 0 sin(0 {alo} 1g)
vlon lone 0 dc 0 sin(0 {-alo} 1g)
rslop lope lop 50
rslon lone lon 50
xlevels vdd 0 lop lon qpl qnl vbnlo budlin_limiter
vqsource qsource 0 0.5
xqload qsource qsource qpl qnl vdd vdd 0 budlin_quad

.tran 10p 40n 0 5p
.control
run
meas tran lohigh max v(qpl) from=30n to=40n
meas tran lolow min v(qpl) from=30n to=40n
alter vqp dc=$&lohigh
alter vqn dc=$&lolow
noise v(ifp,ifn) vin lin 1 1.01g 1.01g
set onplot = $curplot
alter vdsen dc=0
noise v(ifp,ifn) vin lin 1 1.01g 1.01g
let penalty = 20*log10({$onplot}.inoise_spectrum/inoise_spectrum)
echo "nf_penalty_db = $&penalty"
.endc
.end
