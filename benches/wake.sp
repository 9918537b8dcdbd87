Budlin wake-up from power-down with the tone on
.include ../spice/budlin.spice
.include rig.spice

.param dsen=1 trim2=1 trim1=0 trim0=0
.param pdhigh=1
.param arf={sqrt(800*1e-5)/2}
.param alo={sqrt(800*1e-3)/2}

* PD released at 0.2 us; pdhigh=0 gives the run that never leaves normal operation
vpd pde 0 pwl(0 {pdhigh*vdd} 0.2u {pdhigh*vdd} 0.2001u 0)
vrfp rfpe 0 dc 0 sin(0 {arf} 1.01g)
vrfn rfne 0 dc 0 sin(0 {-arf} 1.01g)
vlop lope 0 dc 0 sin(0 {alo} 1g)
vlon lone 0 dc 0 sin(0 {-alo} 1g)

* Bias settling needs no finer step. Under the LO the truncation error
* control sets the step rather than the 20 ps cap, so the cap and trtol are
* raised together. The wake time reads the same at every corner in about
* 60 % of the CPU time.
.option reltol=1e-4 abstol=1e-12 vntol=1e-7 trtol=40
.save v(ifp) v(ifn) i(vmacro) i(viref) v(xdut.vbaux)

.control
set num_threads=1
set wr_singlescale
* Ends 1 us past the 2 us limit. The post takes the last IF period as final, and
* a slow creep past the limit must still show against it.
tran 50p 3.2u 0 50p
let isupply = i(vmacro)+i(viref)
let vif = v(ifp)-v(ifn)
let vbaux = v(xdut.vbaux)
linearize isupply vif vbaux
wrdata wake.txt isupply vif vbaux
reset
alterparam pdhigh=0
reset
tran 50p 1.2u 0 50p
let isupply = i(vmacro)+i(viref)
let vif = v(ifp)-v(ifn)
let vbaux = v(xdut.vbaux)
linearize isupply vif vbaux
wrdata steady.txt isupply vif vbaux
.endc
.end
