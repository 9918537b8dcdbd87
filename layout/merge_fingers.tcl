#!/usr/bin/env tclsh
# Merges the parallel fingers of an extracted netlist into one device each

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

if {[llength $argv] != 2} { fail "usage: merge_fingers.tcl EXTRACTED MERGED" }
lassign $argv extracted merged
if {[catch {open $extracted} stream]} { fail "can't read $extracted" }
set text [read $stream]
close $stream

# join continuation lines
regsub -all {\n\+} $text { } text

set order {}
set kept {}
set count 0
foreach line [split $text \n] {
    if {![regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> drain gate source bulk model rest]} {
        lappend kept $line
        continue
    }
    incr count
    set values [dict create]
    foreach pair $rest {
        if {![regexp {^(\w+)=([-+0-9.eE]+)([a-zA-Z]*)$} $pair -> key value suffix] || ![string is double -strict $value]} {
            fail "can't read '$pair' in: $line"
        }
        set scale [dict create {} 1 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 meg 1e6 g 1e9]
        if {![dict exists $scale [string tolower $suffix]]} { fail "unknown scale '$suffix' in: $line" }
        dict set values [string tolower $key] [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} { fail "no $key in: $line" }
    }

    # Shorted dummies stay as drawn. A MOS is symmetric, so the pair of
    # diffusion nets is sorted and the areas follow the swap.
    if {$drain eq $source && $drain eq $gate} {
        lappend kept $line
        continue
    }
    set flipped [expr {[string compare $drain $source] > 0}]
    if {$flipped} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $values as] [dict get $values ad] [dict get $values ps] [dict get $values pd]] \
            ad as pd ps
    } else {
        lassign [list [dict get $values ad] [dict get $values as] [dict get $values pd] [dict get $values ps]] \
            ad as pd ps
    }
    set key [list $drain $gate $source $bulk $model [dict get $values l] [dict get $values w]]
    if {![info exists total($key)]} {
        lappend order $key
        set total($key) [list 0 0 0 0 0]
    }
    lassign $total($key) fingers sad sas spd sps
    set total($key) [list [incr fingers] [expr {$sad + $ad}] [expr {$sas + $as}] [expr {$spd + $pd}] [expr {$sps + $ps}]]
}
if {$count == 0} { fail "no transistor in $extracted" }

set output {}
set index 0
foreach line $kept {
    if {[regexp -nocase {^\.ends} $line]} {
        foreach key $order {
            lassign $key drain gate source bulk model length width
            lassign $total($key) fingers ad as pd ps
            lappend output [format "XM%d %s %s %s %s %s l=%s w=%g nf=%d ad=%g as=%g pd=%g ps=%g" \
                [incr index] $drain $gate $source $bulk $model $length [expr {$width * $fingers}] $fingers $ad $as $pd $ps]
        }
    }
    lappend output $line
}

set stream [open $merged w]
puts $stream "* $extracted with parallel fingers merged by layout/merge_fingers.tcl"
puts -nonewline $stream [join $output \n]
close $stream
puts "merge_fingers: $count fingers of $extracted into [llength $order] devices"
