#!/usr/bin/env tclsh
# Budlin trim search and two-tone IIP3, auxiliary pair on and off

source [file join [file dirname [info script]] twotone.tcl]

lassign [lo_levels] lohigh lolow
set search [trim_search $lohigh $lolow]
set chosen [dict get $search code]

# Optional fit of the choice: BUDLIN_TRIM_FIT=1 adds two two-tone runs at
# 27 C and 1.8 V, aux off and on at the search's code, and takes the code of
# the least fitted IM3 in place of the search's.
set fitting 0
if {[info exists env(BUDLIN_TRIM_FIT)]} {
    switch -- $env(BUDLIN_TRIM_FIT) {
        "" - 0 {}
        1 { set fitting 1 }
        default { fail "BUDLIN_TRIM_FIT is 0 or 1, not '$env(BUDLIN_TRIM_FIT)'" }
    }
}
if {$fitting} {
    set nominal [nominal_header]
    run_parallel [dict create fit_off [twotone_deck fit_off 0 $chosen $nominal] \
                              fit_on [twotone_deck fit_on 1 $chosen $nominal]] 2
    set result [post "trim fit" fit {*}[sweeps] --sweep-off $dir/sweep_off.txt --off [wave fit_off] \
                    --on [wave fit_on] --code $chosen --amplitude [dict get $search amplitude]]
    puts $result
    if {![regexp -line {^fit_code = (\d)$} $result -> chosen]} { fail "trim fit chose no code" }
}

# Two tones at the corner's own supply and temperature, auxiliary pair on and off
run_parallel [dict create on [twotone_deck on 1 $chosen] off [twotone_deck off 0 $chosen]] 2
foreach name {on off} { set iip3($name) [twotone_post $name] }
puts "code = $chosen"
puts "iip3_dbm = $iip3(on)"
puts "iip3_delta_db = [format %.4f [expr {$iip3(on) - $iip3(off)}]]"
