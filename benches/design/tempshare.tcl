#!/usr/bin/env tclsh
# Budlin static IM3 null at the corner's supply and temperature against 27 C and 1.8 V

source [file join [file dirname [info script]] .. twotone.tcl]

file mkdir $dir/nominal $dir/corner

lassign [lo_levels] lohigh lolow
set nominal [trim_search $lohigh $lolow "" $dir/nominal]
set amplitude [dict get $nominal amplitude]
set result [post "nominal null" null {*}[sweeps $dir/nominal] --amplitude $amplitude --name nominal]
puts $result
regexp -line {^nominal_null_code = (\S+)$} $result -> at27

# The test amplitude stays the nominal one, so both nulls are read at one drive
set text [slurp $header]
lassign [lo_levels $text levels_corner] lohigh lolow
set corner [trim_search $lohigh $lolow $text $dir/corner]
set result [post "corner null" null {*}[sweeps $dir/corner] --amplitude $amplitude --name corner]
puts $result
regexp -line {^corner_null_code = (\S+)$} $result -> atcorner

puts "nominal_code = [dict get $nominal code]"
puts "corner_code = [dict get $corner code]"
puts "null_shift_codes = [format %.3f [expr {$atcorner - $at27}]]"
