Budlin conversion gain and supply power, one tone at -20 dBm
.include ../spice/budlin.spice
.include rig.spice

.param dsen=1 trim2=1 trim1=0 trim0=0
.param prf=-20 plo=0
.param arf={sqrt(800*1e-3*pwr(10, prf/10))/2}
.param alo={sqrt(800*1e-3*pwr(10, plo/10))/2}

vpd pde 0 0
vrfp rfpe 0 dc 0 sin(0 {arf} 1.01g)
vrfn rfne 0 dc 0 sin(0 {-arf} 1.01g)
vlop lope 0 dc 0 sin(0 {alo} 1g)
vlon lone 0 dc 0 sin(0 {-alo} 1g)

.option reltol=1e-4 abstol=1e-12 vntol=1e-7
.save v(ifp) v(ifn) v(rfp) v(rfn) v(sup) i(vmacro) i(viref)
.tran 25p 0.6u 0 5p

.control
set num_threads=1
run
meas tran imacro avg i(vmacro) from=0.2u to=0.6u
meas tran iiref avg i(viref) from=0.2u to=0.6u
meas tran vsupply avg v(sup) from=0.2u to=0.6u
let power = vsupply*(imacro+iiref)*1e3
echo "power_mw = $&power"
linearize v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
wrdata conv.txt v(ifp)-v(ifn) v(rfp)-v(rfn)
.endc
.end
