#!/usr/bin/env tclsh
# Budlin two-tone improvement at every trim code, against the trim search's choice

source [file join [file dirname [info script]] .. twotone.tcl]

# At most four ngspice runs at once; BUDLIN_JOBS can lower that.
set limit 4
if {[info exists env(BUDLIN_JOBS)]} {
    if {![string is integer -strict $env(BUDLIN_JOBS)] || $env(BUDLIN_JOBS) < 1 || $env(BUDLIN_JOBS) > 4} {
        fail "BUDLIN_JOBS is 1 to 4, not '$env(BUDLIN_JOBS)'"
    }
    set limit $env(BUDLIN_JOBS)
}

lassign [lo_levels] lohigh lolow
set search [trim_search $lohigh $lolow]
set chosen [dict get $search code]

# The aux-off run keeps the search's code on the trim pins, as ds does.
set decks [dict create off [twotone_deck off 0 $chosen]]
foreach code {0 1 2 3 4 5 6 7} { dict set decks code$code [twotone_deck code$code 1 $code] }
run_parallel $decks $limit

set off [twotone_post off]
set best 0
foreach code {0 1 2 3 4 5 6 7} {
    set iip3($code) [twotone_post code$code]
    if {$iip3($code) > $iip3($best)} { set best $code }
}
foreach code {0 1 2 3 4 5 6 7} {
    puts "iip3_dbm_code$code = $iip3($code)"
    puts "delta_db_code$code = [format %.4f [expr {$iip3($code) - $off}]]"
}

# The fit from the two fixed codes, as ds makes it, to set beside the eight runs
set runs {}
foreach code $fit_codes { lappend runs --on [wave code$code] --code $code }
puts [post "trim fit" fit {*}[sweeps] --sweep-off $dir/sweep_off.txt --off [wave off] {*}$runs \
          --amplitude [dict get $search amplitude]]
puts "best_code = $best"
puts "best_delta_db = [format %.4f [expr {$iip3($best) - $off}]]"
