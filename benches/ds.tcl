#!/usr/bin/env tclsh
# Budlin trim search and two-tone IIP3, auxiliary pair on and off

source [file join [file dirname [info script]] twotone.tcl]

# The two-tone optimum lies off the static null where the back end's IM3 has
# a part on the g3 axis, so two two-tone runs at 27 C and 1.8 V (aux off and
# on at the search's code) fit the whole mixer's IM3 and pick the code.
# BUDLIN_TRIM_FIT=0 keeps the static choice.
set fitting 1
if {[info exists env(BUDLIN_TRIM_FIT)]} {
    switch -- $env(BUDLIN_TRIM_FIT) {
        0 { set fitting 0 }
        1 {}
        default { fail "BUDLIN_TRIM_FIT is 0 or 1, not '$env(BUDLIN_TRIM_FIT)'" }
    }
}
# BUDLIN_CODE holds a code chosen before, as a mismatch sample must (the code
# is chosen per process corner, not per die), and then no search is run.
set held ""
if {[info exists env(BUDLIN_CODE)] && $env(BUDLIN_CODE) ne ""} {
    if {![regexp {^[0-7]$} $env(BUDLIN_CODE)]} { fail "BUDLIN_CODE is a code from 0 to 7, not '$env(BUDLIN_CODE)'" }
    set held $env(BUDLIN_CODE)
}

# At tt the Verilog-A model's two tones are held against this run's own
# transistor runs, so its fit's block runs start with the search.
set modelled [expr {$env(SIGNOFF_CORNER) eq "tt" && $held eq "" && $fitting}]
if {$modelled} {
    source [file join [file dirname [info script]] modelfit.tcl]
    model_blocks {0 1 2 3 4 5 6 7}
}

set outcome [trim_twotones $fitting $held $modelled]
foreach name {on off} { set iip3($name) [twotone_post $name] }
puts "code = [dict get $outcome code]"
puts "iip3_dbm = $iip3(on)"
puts "iip3_delta_db = [format %.4f [expr {$iip3(on) - $iip3(off)}]]"

if {$modelled} {
    model_gain
    model_linearity $outcome $iip3(on) $iip3(off) 0
}
