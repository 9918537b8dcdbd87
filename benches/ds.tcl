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
if {[info exists env(BUDLIN_CODE)] && $env(BUDLIN_CODE) ne ""} {
    if {![regexp {^[0-7]$} $env(BUDLIN_CODE)]} { fail "BUDLIN_CODE is a code from 0 to 7, not '$env(BUDLIN_CODE)'" }
    set chosen $env(BUDLIN_CODE)
    set fitting 0
} else {
    lassign [lo_levels] lohigh lolow
    set search [trim_search $lohigh $lolow]
    set chosen [dict get $search code]
}
set reused {}
if {$fitting} {
    set searched $chosen
    set nominal [nominal_header]
    run_parallel [dict create fit_off [twotone_deck fit_off 0 $chosen $nominal] \
                              fit_on [twotone_deck fit_on 1 $chosen $nominal]] 2
    set result [post "trim fit" fit {*}[sweeps] --sweep-off $dir/sweep_off.txt --off [wave fit_off] \
                    --on [wave fit_on] --code $chosen --amplitude [dict get $search amplitude]]
    puts $result
    if {![regexp -line {^fit_code = (\d)$} $result -> chosen]} { fail "trim fit chose no code" }

    # At 27 C and 1.8 V the fit's runs are the corner's own
    if {$env(SIGNOFF_TEMP) == 27 && $env(SIGNOFF_VDD) == 1.8} {
        lappend reused off fit_off
        if {$chosen == $searched} { lappend reused on fit_on }
    }
}

# Two tones at the corner's own supply and temperature, auxiliary pair on and off
set decks [corner_twotones $reused $chosen]
if {[dict size $decks]} { run_parallel $decks 2 }
foreach name {on off} { set iip3($name) [twotone_post $name] }
puts "code = $chosen"
puts "iip3_dbm = $iip3(on)"
puts "iip3_delta_db = [format %.4f [expr {$iip3(on) - $iip3(off)}]]"
