* Budlin bench frame for budlin_open, with the limiter outside the macro

.include frame.spice

* static controls
vpd pd 0 0
vdsen dsen 0 {dsen*vdd}
vtrim2 trim2 0 {trim2*vdd}
vtrim1 trim1 0 {trim1*vdd}
vtrim0 trim0 0 {trim0*vdd}

.include levels.spice

xdut vddm 0 rfp rfn ifp ifn iref pd dsen trim2 trim1 trim0 qp qn vbnlo
+ vbgm vbgm vbaux vbaux vbgm vbaux rgate vbp pdb vqh budlin_open
