# Auxiliary pair: four rows of 5 um fingers in a checkerboard, with a dummy at each row end

set cell budlin_aux
set w 5
set lines {AXP AXN}
set columns {AXP AXN}
set trackheight 1.2
set trackgap 0.4

# The drains set the aux quad's source pole, so they get contacts only under
# their own track, narrow tracks that end at the last finger, and one m3 strap
# each over the rows instead of columns at the sides.
set stubs 1
set trackheights {SPA 0.4 SNA 0.4 VSS 0.6}
set straps {SPA 0.25 SNA 0.75}

# Each row alternates A and B drain slots and starts on the other one than the
# row below, so both devices share their centroid in x and y.
set rows {}
for {set r 0} {$r < 4} {incr r} {
    set pattern {}
    for {set j 0} {$j < 30} {incr j} {
        lappend pattern [expr {($j + $r) % 2 ? "B" : "A"}]
    }
    lappend rows [list VSS {A AXP B AXN} {A SPA B SNA} {SPA VSS SNA} $pattern]
}

source [file join [file dirname [info script]] array.tcl]
