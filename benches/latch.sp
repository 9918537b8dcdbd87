Budlin release from a latched auxiliary bias, VBAUX high and SP/SN at VSS at the start
.include ../spice/budlin.spice
.include rig.spice

.param dsen=1 trim2=1 trim1=0 trim0=0
.param arf={sqrt(800*1e-5)/2}
.param alo={sqrt(800*1e-3)/2}

vpd pde 0 0
vrfp rfpe 0 dc 0 sin(0 {arf} 1.01g)
vrfn rfne 0 dc 0 sin(0 {-arf} 1.01g)
vlop lope 0 dc 0 sin(0 {alo} 1g)
vlon lone 0 dc 0 sin(0 {-alo} 1g)

* Initial values. The reference run starts from the operating point and the
* latched run from the state that the OTA would hold if it chased SP/SN down
* to VSS, VBAUX near the top of its range and the aux pair holding SP/SN low.
.param vbic=0.5 spic=0.5
.ic v(xdut.vbaux)={vbic} v(xdut.xopen.sp)={spic} v(xdut.xopen.sn)={spic}

* Bias settling needs no finer step. Under the LO the truncation error
* control sets the step rather than the 20 ps cap, so the cap and trtol are
* raised together. The wake time reads the same at every corner in about
* 60 % of the CPU time.
.option reltol=1e-4 abstol=1e-12 vntol=1e-7 trtol=40
.save v(ifp) v(ifn) i(vmacro) i(viref) v(xdut.vbaux) v(xdut.xopen.sp)

.control
set num_threads=1
set wr_singlescale
op
let vbaux_op = v(xdut.vbaux)
let sp_op = v(xdut.xopen.sp)
echo "vbaux_op_v = $&vbaux_op"
echo "sp_op_v = $&sp_op"
alterparam vbic = $&vbaux_op
alterparam spic = $&sp_op
reset
tran 50p 1.2u 0 50p
let isupply = i(vmacro)+i(viref)
let vif = v(ifp)-v(ifn)
let vbaux = v(xdut.vbaux)
linearize isupply vif vbaux
wrdata steady.txt isupply vif vbaux

alterparam vbic = 1.4
alterparam spic = 0.01
reset
tran 50p 4.2u 0 50p
let isupply = i(vmacro)+i(viref)
let vif = v(ifp)-v(ifn)
let vbaux = v(xdut.vbaux)
let vbaux_start = vbaux[0]
echo "vbaux_start_v = $&vbaux_start"
linearize isupply vif vbaux
wrdata latch.txt isupply vif vbaux
.endc
.end
