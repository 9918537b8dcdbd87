Budlin start-up of the OP/ON common-mode loop, from power-down and from every node at VSS
.include ../spice/budlin.spice
.include rig.spice

.param dsen=1 trim2=1 trim1=0 trim0=0
.param alo={sqrt(800*1e-3)/2}
.param pdhigh=1

* PD released at 0.1 us; pdhigh=0 with uic starts every node at VSS instead
vpd pde 0 pwl(0 {pdhigh*vdd} 0.1u {pdhigh*vdd} 0.1001u 0)
vrfp rfpe 0 0
vrfn rfne 0 0
vlop lope 0 dc 0 sin(0 {alo} 1g)
vlon lone 0 dc 0 sin(0 {-alo} 1g)

.option reltol=1e-4 abstol=1e-12 vntol=1e-7
.save v(xdut.xopen.op) v(xdut.xopen.on) v(xdut.xopen.cmg) v(vddm)

.control
set num_threads=1

* steady level from the operating point in normal operation
alterparam pdhigh=0
reset
op
let steady = (v(xdut.xopen.op) + v(xdut.xopen.on))/2
set steadyv = "$&steady"
echo "steady_op_v = $steadyv"

* from power-down
* The level is read as a mean over 0.2 us, because OP/ON carry LO ripple.
alterparam pdhigh=1
reset
tran 50p 1.2u 0 20p
let opcm = (v(xdut.xopen.op) + v(xdut.xopen.on))/2
meas tran final_pd avg opcm from=1.0u to=1.2u
let error_pd = abs(final_pd - $steadyv)*1000
set errorpd = "$&error_pd"
echo "op_error_mv_pd = $errorpd"

* from every node at VSS, PD low from the start
alterparam pdhigh=0
reset
tran 50p 1.2u 0 20p uic
let opcm = (v(xdut.xopen.op) + v(xdut.xopen.on))/2
meas tran final_rail avg opcm from=1.0u to=1.2u
let error_rail = abs(final_rail - $steadyv)*1000
echo "op_error_mv_rail = $&error_rail"

let worst = max(error_rail, $errorpd)
echo "op_error_mv = $&worst"
.endc
.end
