* Budlin static LO levels for benches that hold the quad still

* The limiter is AC-coupled and can't hold the quad static. A second limiter
* on the macro's bias lines, loaded by a second quad, runs the LO for a short
* transient, and the macro's quad gates are then held at its high and low
* levels. It also gives VQH for the bias cell.
vlop lope 0 dc 0 sin(0 {sqrt(0.8)/2} 1g)
vlon lone 0 dc 0 sin(0 {-sqrt(0.8)/2} 1g)
rslop lope lop 50
rslon lone lon 50
xlevels vddm 0 lop lon qpl qnl vbnlo vbp pdb vqh budlin_limiter
vqsource qsource 0 0.55
xqload qsource qsource qpl qnl vddm vddm 0 budlin_quad
xqauxload qsource qsource qpl qnl vddm vddm 0 budlin_auxquad
vqp qp 0 {vdd - 0.4}
vqn qn 0 {vdd - 0.9}
