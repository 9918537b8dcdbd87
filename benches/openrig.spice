* Budlin bench frame for budlin_open, with the limiter outside the macro

* supply through 1 ohm, IREF from a pfet mirror on the bench supply
vsup sup 0 {vdd}
rsup sup vdd 1
vmacro vdd vddm 0
iref_in irefd 0 50u
xmref irefd irefd sup sup sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xmout iref irefd sup sup sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* RF pins on 50 ohm, IF load
rsrfp rfpe rfp 50
rsrfn rfne rfn 50
rif ifp ifn 10k
cif ifp ifn 1p

* static controls
vpd pd 0 0
vdsen dsen 0 {dsen*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim0 trim0 0 {trim0*vdd}

* LO levels
* The limiter is AC-coupled and can't hold the quad static. A second limiter
* on the macro's VBNLO, loaded by a second quad, runs the LO for a short
* transient, and the macro's quad gates are then held at its high and low levels.
vlop lope 0 dc 0 sin(0 {sqrt(0.8)/2} 1g)
vlon lone 0 dc 0 sin(0 {-sqrt(0.8)/2} 1g)
rslop lope lop 50
rslon lone lon 50
xlevels vddm 0 lop lon qpl qnl vbnlo budlin_limiter
vqsource qsource 0 0.55
xqload qsource qsource qpl qnl vddm vddm 0 budlin_quad
vqp qp 0 {vdd - 0.4}
vqn qn 0 {vdd - 0.9}

xdut vddm 0 rfp rfn ifp ifn iref pd dsen trim2 trim1 trim0 qp qn vbnlo
+ vbgm vbgm vbaux vbaux vbgm vbaux rgate budlin_open
