Budlin power-down supply current, VDD plus IREF
.include ../spice/budlin.spice
.include rig.spice

.param dsen=1 trim2=1 trim1=0 trim0=0
.param alo={sqrt(800*1e-3)/2}

vpd pde 0 {vdd}
vrfp rfpe 0 0
vrfn rfne 0 0
vlop lope 0 dc 0 sin(0 {alo} 1g)
vlon lone 0 dc 0 sin(0 {-alo} 1g)

.save i(vmacro) i(viref)
.tran 25p 200n 0 10p

.control
set num_threads=1
run
meas tran imacro avg i(vmacro) from=100n to=200n
meas tran iiref avg i(viref) from=100n to=200n
let ipd = (imacro+iiref)*1e6
echo "ipd_ua = $&ipd"
.endc
.end
