* Budlin bench supply, reference and RF and IF networks

* supply through 1 ohm; vmacro and viref are ammeters for the supply current
vsup sup 0 {vdd}
rsup sup vdd 1
vmacro vdd vddm 0

* IREF from a pfet mirror on the bench supply
iref_in irefd 0 50u
xmref irefd irefd sup sup sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xmout irefo irefd sup sup sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
viref irefo iref 0

* 50 ohm source resistance on each RF pin, IF load
rsrfp rfpe rfp 50
rsrfn rfne rfn 50
rif ifp ifn 10k
cif ifp ifn 1p
