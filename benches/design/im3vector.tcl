#!/usr/bin/env tclsh
# Budlin IM3 as vectors: the aux pair's two-tone step against its static prediction, and the remainder B

source [file join [file dirname [info script]] .. twotone.tcl]

lassign [lo_levels] lohigh lolow
set search [trim_search $lohigh $lolow]
set chosen [dict get $search code]

run_parallel [dict create off [twotone_deck off 0 $chosen] on [twotone_deck on 1 $chosen]] 2
foreach name {on off} { set iip3($name) [twotone_post $name] }
puts [post "IM3 vectors" im3vector --off [wave off] --on [wave on] --sweep-off $dir/sweep_off.txt \
          --sweep-on $dir/sweep_code_$chosen.txt --amplitude [dict get $search amplitude]]
puts "code = $chosen"
puts "iip3_delta_db = [format %.4f [expr {$iip3(on) - $iip3(off)}]]"
