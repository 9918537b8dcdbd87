#!/usr/bin/env tclsh
# Budlin trim search and two-tone IIP3, auxiliary pair on and off

source [file join [file dirname [info script]] twotone.tcl]

# The two-tone optimum lies off the static null where the back end's IM3 has
# a part on the g3 axis, so two two-tone runs at 27 C and 1.8 V (aux off and
# on at the search's code) fit the whole mixer's IM3 and pick the code.
# BUDLIN_TRIM_FIT=0 keeps the static choice.
set fitting [env_switch BUDLIN_TRIM_FIT 1]
# BUDLIN_CODE holds a code chosen before, as a mismatch sample must (the code
# is chosen per process corner, not per die), and then no search is run.
set held ""
if {[info exists env(BUDLIN_CODE)] && $env(BUDLIN_CODE) ne ""} {
    if {![regexp {^[0-7]$} $env(BUDLIN_CODE)]} { fail "BUDLIN_CODE is a code from 0 to 7, not '$env(BUDLIN_CODE)'" }
    set held $env(BUDLIN_CODE)
}

# The code of 27 C and 1.8 V is held at every supply and temperature end of
# the process, since the specification keeps it over both ranges. The end
# that is the corner's own is the corner's run. The aux-off runs start at
# once and the aux-on runs as soon as the code is known. BUDLIN_ENDS=0 leaves
# the ends out, for the design targets that repeat ds many times.
set ending [env_switch BUDLIN_ENDS 1]
set ends {}
if {$ending} {
    foreach {temp heat} {-40 cold 85 hot} {
        foreach {vdd level} {1.62 low 1.98 high} {
            if {$temp == $env(SIGNOFF_TEMP) && $vdd == $env(SIGNOFF_VDD)} continue
            lappend ends ${heat}_$level $temp $vdd
        }
    }
}
set off_code [expr {$held eq "" ? 4 : $held}]
foreach {end temp vdd} $ends {
    launch off_$end [twotone_deck off_$end 0 $off_code [header_at $temp $vdd]]
}

proc launch_ends {code} {
    foreach {end temp vdd} $::ends {
        launch on_$end [twotone_deck on_$end 1 $code [header_at $temp $vdd]]
    }
}

# At tt the Verilog-A model's two tones are held against this run's own
# transistor runs, so its fit's block runs start with the search.
set modelled [expr {$env(SIGNOFF_CORNER) eq "tt" && $held eq "" && $fitting}]
if {$modelled} {
    source [file join [file dirname [info script]] modelfit.tcl]
    model_blocks {0 1 2 3 4 5 6 7}
}

set outcome [trim_twotones $fitting $held $modelled [expr {[llength $ends] ? "launch_ends" : ""}]]
foreach name {on off} { set iip3($name) [twotone_post $name] }
puts "code = [dict get $outcome code]"
puts "iip3_dbm = $iip3(on)"
puts "iip3_delta_db = [format %.4f [expr {$iip3(on) - $iip3(off)}]]"

foreach {end temp vdd} $ends {
    await [list off_$end on_$end]
    foreach name [list off_$end on_$end] { set iip3($name) [twotone_post $name] }
    puts "iip3_delta_${end}_db = [format %.4f [expr {$iip3(on_$end) - $iip3(off_$end)}]]"
}

if {$modelled} {
    model_gain
    model_linearity $outcome $iip3(on) $iip3(off) 0
}
