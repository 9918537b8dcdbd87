* Budlin bench frame: supply, reference, source and load networks, controls, macro

* supply through 1 ohm; vmacro and viref are ammeters for the supply current
vsup sup 0 {vdd}
rsup sup vdd 1
vmacro vdd vddm 0

* IREF from a pfet mirror on the bench supply
iref_in irefd 0 50u
xmref irefd irefd sup sup sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xmout irefo irefd sup sup sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
viref irefo iref 0

* 50 ohm source resistance on each RF and LO pin
rsrfp rfpe rfp 50
rsrfn rfne rfn 50
rslop lope lop 50
rslon lone lon 50

* IF load
rif ifp ifn 10k
cif ifp ifn 1p

* static controls through 1 kohm, with the deck's pd source on pde
rpd pde pd 1k
vdsen dsene 0 {dsen*vdd}
rdsen dsene dsen 1k
vtrim2 trim2e 0 {trim2*vdd}
rtrim2 trim2e trim2 1k
vtrim1 trim1e 0 {trim1*vdd}
rtrim1 trim1e trim1 1k
vtrim0 trim0e 0 {trim0*vdd}
rtrim0 trim0e trim0 1k

xdut vddm 0 rfp rfn lop lon ifp ifn iref pd dsen trim2 trim1 trim0 budlin
