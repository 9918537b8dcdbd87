Budlin LO feedthrough to the IF load, LO alone
.include ../spice/budlin.spice
.include rig.spice

.param dsen=1 trim2=1 trim1=0 trim0=0
.param plo=0
.param alo={sqrt(800*1e-3*pwr(10, plo/10))/2}

vpd pde 0 0
vrfp rfpe 0 0
vrfn rfne 0 0
vlop lope 0 dc 0 sin(0 {alo} 1g)
vlon lone 0 dc 0 sin(0 {-alo} 1g)

.option reltol=1e-4 abstol=1e-12 vntol=1e-7
.save v(ifp) v(ifn)
* 0.15 us to settle, then the post's 0.1 us window (100 LO periods). After only
* 0.1 us the mismatch samples read up to 0.11 dB more leak than at 0.4 us.
.tran 25p 0.25u 0 5p

.control
set num_threads=1
run
linearize v(ifp) v(ifn)
set wr_singlescale
wrdata lofeed.txt v(ifp)-v(ifn)
.endc
.end
