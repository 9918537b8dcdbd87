# Array of kit nfet rows with gate lines, drain and source tracks, columns and a substrate ring
# The cell script sets cell, w, rows, lines, columns, trackheight and trackgap first,
# and may set stubs, trackheights and straps.

if {![info exists stubs]} { set stubs 0 }
if {![info exists trackheights]} { set trackheights {} }
if {![info exists straps]} { set straps {} }
if {![info exists strapwidth]} { set strapwidth 0.4 }

set slots [llength [lindex $rows 0 4]]

# Geometry of the kit's nfet with guard 0, measured from its lower left corner.
# Strip k (source or drain) is centred at 0.145 + 0.48 k and finger f at 0.385 + 0.48 f.
# With L under 0.26 um the generator alternates the gate contact, so even fingers
# are contacted below the diffusion and odd fingers above it.
set pitch 0.48
set height [expr {$w + 0.88}]
set rowpitch [expr {$height + 1.5}]
set nf [expr {2 * $slots + 2}]
set rowwidth [expr {$nf * $pitch + 0.29}]

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make
}

# Channel lines below row position y0: lower line first, then upper
proc channel {y0} {
    list [list [expr {$y0 - 1.3}] [expr {$y0 - 0.9}]] [list [expr {$y0 - 0.6}] [expr {$y0 - 0.2}]]
}

# A track keeps its centre whatever its own height
proc track {y0 index net} {
    global w trackheight trackgap trackheights
    set middle [expr {$y0 + 0.44 + $w / 2.0 + ($index - 1) * ($trackheight + $trackgap)}]
    set height $trackheight
    if {[dict exists $trackheights $net]} { set height [dict get $trackheights $net] }
    list [expr {$middle - $height / 2}] [expr {$middle + $height / 2}]
}

# One row of fingers: dummies, strip vias and gate stubs
# With stubs the generator draws no metal on the strips, and each strip gets
# its contact and metal only under its own track. That takes the metal
# sidewall between neighbouring strips out of the drain capacitance, but the
# current then runs along the li strip, so we use it only where each finger
# carries microamperes.
proc row {name x0 y0 source gate drain tracks pattern} {
    global w pitch height rowpitch nf lines stubs spans
    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w $w
    dict set params l 0.15
    dict set params nf $nf
    dict set params guard 0
    if {$stubs} {
        dict set params viasrc 0
        dict set params viadrn 0
    }
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$params

    set strips [list $source $source]
    foreach device $pattern {
        lappend strips [dict get $drain $device] $source
    }
    lappend strips $source
    set k 0
    foreach net $strips {
        set x [expr {$x0 + 0.145 + $k * $pitch}]
        lassign [track $y0 [lsearch $tracks $net] $net] bottom top
        rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
        rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.05}] [expr {$x + 0.13}] [expr {$top - 0.05}]
        if {$stubs} {
            rect mcon [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
            # the end strips carry the dummy gates down or up to their contacts
            if {$k == 0} {
                rect m1 [expr {$x - 0.115}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] $top
            } elseif {$k == $nf} {
                rect m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.115}] [expr {$y0 + $height - 0.05}]
            }
        }
        if {[dict exists $spans $y0 $net]} {
            lassign [dict get $spans $y0 $net] left right
            dict set spans $y0 $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            dict set spans $y0 $net [list $x $x]
        }
        incr k
    }

    # Dummy gates to the outer strips
    rect m1 [expr {$x0 + 0.03}] [expr {$y0 + 0.05}] [expr {$x0 + 0.53}] [expr {$y0 + 0.28}]
    rect m1 [expr {$x0 + 0.03}] [expr {$y0 + 0.05}] [expr {$x0 + 0.26}] [expr {$y0 + 0.44}]
    set x [expr {$x0 + 0.145 + $nf * $pitch}]
    set top [expr {$y0 + $height}]
    rect m1 [expr {$x - 0.385}] [expr {$top - 0.28}] [expr {$x + 0.115}] [expr {$top - 0.05}]
    rect m1 [expr {$x - 0.115}] [expr {$top - 0.44}] [expr {$x + 0.115}] [expr {$top - 0.05}]

    for {set f 1} {$f < $nf - 1} {incr f} {
        set net [dict get $gate [lindex $pattern [expr {($f - 1) / 2}]]]
        set x [expr {$x0 + 0.385 + $f * $pitch}]
        if {$f % 2} {
            lassign [lindex [channel [expr {$y0 + $rowpitch}]] [lsearch $lines $net]] bottom top
            rect m1 [expr {$x - 0.145}] [expr {$y0 + $height - 0.28}] [expr {$x + 0.145}] $top
        } else {
            lassign [lindex [channel $y0] [lsearch $lines $net]] bottom top
            rect m1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] [expr {$y0 + 0.28}]
        }
        rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.07}] [expr {$x + 0.13}] [expr {$top - 0.07}]
    }
}

load $cell -silent

set spans [dict create]
set count [llength $rows]
for {set r 0} {$r < $count} {incr r} {
    row row$r 0 [expr {$r * $rowpitch}] {*}[lindex $rows $r]
}

# Columns and ring outside the rows
set left -1.0
set right [expr {$rowwidth + 1.0}]
set outerleft [expr {$left - 1.2 * [llength $columns] + 0.4}]
set outerright [expr {$right + 1.2 * [llength $columns] - 0.4}]
set ringleft [expr {$outerleft - 1.0}]
set ringright [expr {$outerright + 1.0}]
set low -1.3
set high [expr {$count * $rowpitch - 0.2}]
set ringbottom [expr {$low - 1.0}]
set ringtop [expr {$high + 1.0}]

# Gate lines, with a substrate tap between them in every channel
# The tap keeps every finger within the 15 um of LU.2, which the ring alone
# can't do in the middle of a row.
for {set c 0} {$c <= $count} {incr c} {
    foreach band [channel [expr {$c * $rowpitch}]] {
        rect m2 $outerleft [lindex $band 0] $outerright [lindex $band 1]
    }
    set y [expr {$c * $rowpitch - 0.75}]
    rect psd $ringleft [expr {$y - 0.085}] $ringright [expr {$y + 0.085}]
    rect li $ringleft [expr {$y - 0.085}] $ringright [expr {$y + 0.085}]
    rect psc [expr {$ringleft + 0.3}] [expr {$y - 0.085}] [expr {$ringright - 0.3}] [expr {$y + 0.085}]
}

# Drain and source tracks. VSS joins the ring, a strapped net's track ends at
# its last strip, and a net with neither column nor strap is labelled on its
# track.
for {set r 0} {$r < $count} {incr r} {
    set tracks [lindex $rows $r 3]
    set y0 [expr {$r * $rowpitch}]
    foreach net $tracks index {0 1 2} {
        lassign [track $y0 $index $net] bottom top
        if {[dict exists $straps $net]} {
            lassign [dict get $spans $y0 $net] first last
            set x [expr {[dict get $straps $net] * $rowwidth}]
            set half [expr {$strapwidth / 2}]
            rect m2 [expr {min($first - 0.13, $x - $half)}] $bottom [expr {max($last + 0.13, $x + $half)}] $top
        } elseif {$net eq "VSS"} {
            rect m2 [expr {$ringleft - 0.25}] $bottom [expr {$ringright + 0.25}] $top
            foreach x [list $ringleft $ringright] {
                rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.05}] [expr {$x + 0.13}] [expr {$top - 0.05}]
            }
        } else {
            rect m2 $outerleft $bottom $outerright $top
            if {[lsearch $columns $net] < 0} {
                tag $net m2 0.2 $bottom 1.2 $top
            }
        }
    }
}

# Columns on both sides, joining the lines and tracks of each net
# The right side swaps the two gate lines, so that each drain lies beside
# one gate on each side and the gates couple to them alike.
proc bands {net} {
    global lines rows count rowpitch
    set bands {}
    if {[lsearch $lines $net] >= 0} {
        for {set c 0} {$c <= $count} {incr c} {
            lappend bands [lindex [channel [expr {$c * $rowpitch}]] [lsearch $lines $net]]
        }
    }
    for {set r 0} {$r < $count} {incr r} {
        set tracks [lindex $rows $r 3]
        if {[lsearch $tracks $net] >= 0} {
            lappend bands [track [expr {$r * $rowpitch}] [lsearch $tracks $net] $net]
        }
    }
    return $bands
}

set index 0
lassign $lines first second
foreach net $columns mirror [string map [list $first $second $second $first] $columns] {
    foreach x1 [list [expr {$left - 1.2 * $index - 0.8}] [expr {$right + 1.2 * $index}]] name [list $net $mirror] {
        set x2 [expr {$x1 + 0.8}]
        rect m3 $x1 $low $x2 $high
        foreach band [bands $name] {
            lassign $band bottom top
            rect via2 [expr {$x1 + 0.1}] [expr {$bottom + 0.06}] [expr {$x2 - 0.1}] [expr {$top - 0.06}]
        }
    }
    tag $net m3 [expr {$left - 1.2 * $index - 0.8}] $low [expr {$left - 1.2 * $index}] [expr {$low + 0.8}]
    incr index
}

# Straps over the rows, from the lowest to the highest track of their net, at
# their share of the row width
foreach net [dict keys $straps] {
    set x1 [expr {[dict get $straps $net] * $rowwidth - $strapwidth / 2}]
    set x2 [expr {$x1 + $strapwidth}]
    set bands [bands $net]
    set bottom [tcl::mathfunc::min {*}[lmap band $bands {lindex $band 0}]]
    set top [tcl::mathfunc::max {*}[lmap band $bands {lindex $band 1}]]
    rect m3 $x1 $bottom $x2 $top
    foreach band $bands {
        lassign $band lower upper
        rect via2 [expr {$x1 + 0.06}] [expr {$lower + 0.06}] [expr {$x2 - 0.06}] [expr {$upper - 0.06}]
    }
    tag $net m3 $x1 $bottom $x2 [expr {$bottom + $strapwidth}]
}

# Substrate ring
foreach {x1 y1 x2 y2} [list $ringleft $ringbottom $ringright $ringbottom $ringleft $ringtop $ringright $ringtop \
        $ringleft $ringbottom $ringleft $ringtop $ringright $ringbottom $ringright $ringtop] {
    set ix [expr {$y1 == $y2 ? 0.3 : 0}]
    set iy [expr {$y1 == $y2 ? 0 : 0.3}]
    rect psd [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect psc [expr {$x1 - 0.085 + $ix}] [expr {$y1 - 0.085 + $iy}] [expr {$x2 + 0.085 - $ix}] [expr {$y2 + 0.085 - $iy}]
    rect mcon [expr {$x1 - 0.085 + $ix}] [expr {$y1 - 0.085 + $iy}] [expr {$x2 + 0.085 - $ix}] [expr {$y2 + 0.085 - $iy}]
    rect m1 [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}
tag VSS m1 [expr {$ringleft - 0.25}] [expr {$ringbottom + 1.0}] [expr {$ringleft + 0.25}] [expr {$ringbottom + 2.0}]

gds write $cell.gds
quit -noprompt
