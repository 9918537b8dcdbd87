#!/usr/bin/env tclsh
# Budlin IM3 as vectors: the aux pair's two-tone step against the aux-off vector and its static prediction

source [file join [file dirname [info script]] .. twotone.tcl]

# BUDLIN_CODE holds one code or a list of codes and skips the static search,
# so only the two-tone vectors are printed (the R_lag sweep needs no more).
# The aux-off run is shared by every held code. BUDLIN_JOBS caps the decks
# that run at once (four by default).
set held {}
if {[info exists env(BUDLIN_CODE)]} {
    foreach code [split [string map {, " "} $env(BUDLIN_CODE)]] {
        if {$code eq ""} continue
        if {![regexp {^[0-7]$} $code]} { fail "BUDLIN_CODE holds codes from 0 to 7, not '$env(BUDLIN_CODE)'" }
        lappend held $code
    }
}
set limit 4
if {[info exists env(BUDLIN_JOBS)]} {
    if {![string is integer -strict $env(BUDLIN_JOBS)] || $env(BUDLIN_JOBS) < 1} { fail "BUDLIN_JOBS is a count, not '$env(BUDLIN_JOBS)'" }
    set limit $env(BUDLIN_JOBS)
}

if {![llength $held]} {
    lassign [lo_levels] lohigh lolow
    set search [trim_search $lohigh $lolow]
    set codes [list [dict get $search code]]
} else {
    set codes $held
}

set commonmode 1
set decks [dict create off [twotone_deck off 0 [lindex $codes 0]]]
foreach code $codes { dict set decks on$code [twotone_deck on$code 1 $code] }
run_parallel $decks $limit
set iip3(off) [twotone_post off]
puts [post "common mode off" commonmode $dir/off/off_cm.txt --name off]

foreach code $codes {
    set name on$code
    set iip3($name) [twotone_post $name]
    puts [post "common mode $name" commonmode $dir/$name/${name}_cm.txt --name $name]
    set static {}
    if {![llength $held]} {
        set static [list --sweep-off $dir/sweep_off.txt --sweep-on $dir/sweep_code_$code.txt --amplitude [dict get $search amplitude]]
    }
    set vectors [post "IM3 vectors" im3vector --off [wave off] --on [wave $name] {*}$static]
    if {[llength $codes] == 1} {
        puts $vectors
        puts "code = $code"
        puts "iip3_delta_db = [format %.4f [expr {$iip3($name) - $iip3(off)}]]"
    } else {
        foreach line [split $vectors \n] {
            if {[regexp {^(\S+) = (.*)$} $line -> key number]} { puts "${key}_code$code = $number" } else { puts $line }
        }
        puts "iip3_delta_db_code$code = [format %.4f [expr {$iip3($name) - $iip3(off)}]]"
    }
}
