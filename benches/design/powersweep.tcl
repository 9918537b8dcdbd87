#!/usr/bin/env tclsh
# Budlin fundamentals and IM3 against input power, auxiliary pair off and on at a held code

source [file join [file dirname [info script]] .. twotone.tcl]

if {![info exists env(BUDLIN_CODE)] || ![regexp {^[0-7]$} $env(BUDLIN_CODE)]} {
    fail "BUDLIN_CODE must hold the code that the ds run chose, 0 to 7"
}
set code $env(BUDLIN_CODE)

# At most four ngspice runs at once; BUDLIN_JOBS can lower that.
set limit 4
if {[info exists env(BUDLIN_JOBS)]} {
    if {![string is integer -strict $env(BUDLIN_JOBS)] || $env(BUDLIN_JOBS) < 1 || $env(BUDLIN_JOBS) > 4} {
        fail "BUDLIN_JOBS is 1 to 4, not '$env(BUDLIN_JOBS)'"
    }
    set limit $env(BUDLIN_JOBS)
}

# Available power per tone, dBm
set levels {-30 -20 -10}

# One deck per level and DSEN state. The aux-off runs keep the code on the
# trim pins, as ds does.
set decks [dict create]
foreach level $levels {
    set amplitude [expr {sqrt(800 * 1e-3 * pow(10, $level / 10.0)) / 2}]
    foreach {state dsen} {off 0 on 1} {
        set name ${state}_m[expr {-$level}]
        dict set decks $name [twotone_deck $name $dsen $code "" $amplitude]
        set input($name) $level
    }
}
run_parallel $decks $limit

# A level whose two-tone checks fail is printed with the reason and counted,
# and the bench then exits non-zero after every level has been read.
puts "code = $code"
set failed 0
foreach name [dict keys $decks] {
    if {[catch {exec python3 -m meas.post levels [wave $name] --name $name --input-dbm $input($name) 2>@1} result]} {
        regsub {^meas\.post levels: (\S+\.txt: )?} [string trim $result] {} reason
        puts "$name failed: $reason"
        incr failed
    } else {
        puts $result
    }
}
puts "levels_failed = $failed"
if {$failed} { exit 1 }
