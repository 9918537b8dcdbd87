Budlin start-up of the trim reference, PTAT core and translinear unit, from power-down and from every node at VSS
.include ../spice/budlin.spice
.include rig.spice

.param dsen=1 trim2=1 trim1=0 trim0=0
.param pdhigh=1

* The LO is held static. The reference does not see it, and the transient can
* then take long steps.
vpd pde 0 pwl(0 {pdhigh*vdd} 0.1u {pdhigh*vdd} 0.1001u 0)
vrfp rfpe 0 0
vrfn rfne 0 0
vlop lope 0 0
vlon lone 0 0

.option reltol=1e-4 abstol=1e-12 vntol=1e-7
.save v(xdut.xopen.xdsbias.ptr) v(xdut.vbaux) @m.xdut.xopen.xdsbias.xmtn.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1

* steady levels from the operating point in normal operation
* The PTAT core's current is V(PTR) over RPT, so its error is read from V(PTR)
* 1 us after the release, and the DAC unit from the translinear output diode
* MTN at the same time. VBAUX is read a microsecond later, because the replica
* loop needs about 1.5 us at ss_cold.
alterparam pdhigh=0
reset
op
let ref = v(xdut.xopen.xdsbias.ptr)
let vbaux = v(xdut.vbaux)
let unit = @m.xdut.xopen.xdsbias.xmtn.msky130_fd_pr__nfet_01v8[id]
set refv = "$&ref"
set vbauxv = "$&vbaux"
set unitv = "$&unit"
let unitua = 1e6*unit
echo "unit_op_ua = $&unitua"
echo "ptr_op_v = $refv"
echo "vbaux_op_v = $vbauxv"

* from power-down, released at 0.1 us
alterparam pdhigh=1
reset
tran 1n 2.2u 0 2n
meas tran ref_pd avg v(xdut.xopen.xdsbias.ptr) from=1.0u to=1.2u
meas tran vbaux_pd avg v(xdut.vbaux) from=2.0u to=2.2u
meas tran unit_pd avg @m.xdut.xopen.xdsbias.xmtn.msky130_fd_pr__nfet_01v8[id] from=1.0u to=1.2u
let error_pd = 100*abs(ref_pd/$refv - 1)
let unit_error_pd = 100*abs(unit_pd/$unitv - 1)
set uniterrorpd = "$&unit_error_pd"
echo "unit_error_pct_pd = $uniterrorpd"
let vbaux_error_pd = 1000*abs(vbaux_pd - $vbauxv)
set errorpd = "$&error_pd"
set vbauxerrorpd = "$&vbaux_error_pd"
echo "ref_error_pct_pd = $errorpd"
echo "vbaux_error_mv_pd = $vbauxerrorpd"

* from every node at VSS, PD low from the start
alterparam pdhigh=0
reset
tran 1n 2.2u 0 2n uic
meas tran ref_rail avg v(xdut.xopen.xdsbias.ptr) from=1.0u to=1.2u
meas tran vbaux_rail avg v(xdut.vbaux) from=2.0u to=2.2u
meas tran unit_rail avg @m.xdut.xopen.xdsbias.xmtn.msky130_fd_pr__nfet_01v8[id] from=1.0u to=1.2u
let error_rail = 100*abs(ref_rail/$refv - 1)
let unit_error_rail = 100*abs(unit_rail/$unitv - 1)
echo "unit_error_pct_rail = $&unit_error_rail"
let vbaux_error_rail = 1000*abs(vbaux_rail - $vbauxv)
echo "ref_error_pct_rail = $&error_rail"
echo "vbaux_error_mv_rail = $&vbaux_error_rail"

let worst = max(error_rail, $errorpd)
let worst_vbaux = max(vbaux_error_rail, $vbauxerrorpd)
echo "vbaux_error_mv = $&worst_vbaux"
echo "ref_error_pct = $&worst"
let worst_unit = max(unit_error_rail, $uniterrorpd)
echo "unit_error_pct = $&worst_unit"
.endc
.end
