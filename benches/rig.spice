* Budlin bench frame around the whole macro: LO sources, controls, macro

.include frame.spice

* 50 ohm source resistance on each LO pin
rslop lope lop 50
rslon lone lon 50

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
