#!/usr/bin/env tclsh
# Budlin IM3 as vectors: the aux pair's two-tone step against the aux-off vector and its static prediction

source [file join [file dirname [info script]] .. twotone.tcl]

# BUDLIN_CODE holds a code and skips the static search, so only the two-tone
# vectors are printed (the R_lag sweep needs no more).
set held ""
if {[info exists env(BUDLIN_CODE)] && $env(BUDLIN_CODE) ne ""} {
    if {![regexp {^[0-7]$} $env(BUDLIN_CODE)]} { fail "BUDLIN_CODE is a code from 0 to 7, not '$env(BUDLIN_CODE)'" }
    set held $env(BUDLIN_CODE)
}

if {$held eq ""} {
    lassign [lo_levels] lohigh lolow
    set search [trim_search $lohigh $lolow]
    set chosen [dict get $search code]
} else {
    set chosen $held
}

set commonmode 1
run_parallel [dict create off [twotone_deck off 0 $chosen] on [twotone_deck on 1 $chosen]] 2
foreach name {on off} { set iip3($name) [twotone_post $name] }
foreach name {on off} { puts [post "common mode $name" commonmode $dir/$name/${name}_cm.txt --name $name] }
set static {}
if {$held eq ""} {
    set static [list --sweep-off $dir/sweep_off.txt --sweep-on $dir/sweep_code_$chosen.txt --amplitude [dict get $search amplitude]]
}
puts [post "IM3 vectors" im3vector --off [wave off] --on [wave on] {*}$static]
puts "code = $chosen"
puts "iip3_delta_db = [format %.4f [expr {$iip3(on) - $iip3(off)}]]"
