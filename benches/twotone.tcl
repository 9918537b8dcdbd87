# Budlin trim search and two-tone decks, sourced by ds.tcl and the design benches

set root [pwd]
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set bench [file rootname [file tail $argv0]]

# BUDLIN_STEP_SCALE < 1 shrinks the two-tone step and tolerances for the
# numerical cross-check run; the sign-off run uses 1.
set scale 1.0
if {[info exists env(BUDLIN_STEP_SCALE)]} { set scale $env(BUDLIN_STEP_SCALE) }

proc slurp {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc spill {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# A failing bench ends the decks that it started in the background first
proc fail {message} {
    puts stderr "$::bench: $message"
    foreach name $::launched {
        set folder $::dir/$name
        if {![file exists $folder/$name.rc] && [file exists $folder/$name.pid]} {
            catch {exec kill [string trim [slurp $folder/$name.pid]]}
        }
    }
    exit 1
}
set launched {}

# A switch of the environment, 0 or 1, or its default where it is not set
proc env_switch {name default} {
    global env
    if {![info exists env($name)]} { return $default }
    switch -- $env($name) {
        0 - 1 { return $env($name) }
        default { fail "$name is 0 or 1, not '$env($name)'" }
    }
}

# Runs one deck in the run folder (or the one given) and returns its log,
# refusing any run that ngspice flagged.
proc simulate {name deck {folder ""}} {
    set dir [expr {$folder eq "" ? $::dir : $folder}]
    spill $dir/$name.sp $deck
    if {[catch {exec stdbuf -oL ngspice -b $dir/$name.sp > $dir/$name.log 2>@1} result]} {
        fail "ngspice stopped on $name: $result; see $dir/$name.log"
    }
    return [check $dir/$name.log]
}

proc check {path} {
    set name [file rootname [file tail $path]]
    set log [slurp $path]
    foreach pattern {{(?n)^\s*(Error|ERROR|Fatal)\M} {(?n)^\s*error:} {Timestep too small} {simulation\(s\) aborted}
                     {(?n)^\s*\S+\s*=\s*failed} {(?n)measure.*failed}} {
        if {[regexp -- $pattern $log line]} {
            fail "ngspice reported '[string trim $line]' in $name; see $path"
        }
    }
    return $log
}

proc value {log name} {
    if {![regexp -line -- "^$name\\s*=\\s*(\\S+)" $log -> number] || ![string is double -strict $number]} {
        fail "no value for $name in the log"
    }
    return $number
}

proc post {what args} {
    if {[catch {exec python3 -m meas.post {*}$args 2>@1} result]} {
        fail "$what: $result"
    }
    return $result
}

# Decks run side by side, each in a folder of its own under the run folder,
# at most limit at a time. After a failure no new deck starts, and the bench
# stops once the running ones have finished, so no ngspice is left behind.
proc run_parallel {decks limit {folder ""}} {
    set dir [expr {$folder eq "" ? $::dir : $folder}]
    set waiting [dict keys $decks]
    set running {}
    set failed {}
    while {[llength $running] || ([llength $waiting] && ![llength $failed])} {
        while {[llength $running] < $limit && [llength $waiting] && ![llength $failed]} {
            set waiting [lassign $waiting name]
            set folder $dir/$name
            file delete -force $folder
            file mkdir $folder
            spill $folder/$name.sp [dict get $decks $name]
            exec sh -c "cd $folder && stdbuf -oL ngspice -b $name.sp > $name.log 2>&1; echo \$? > $name.part && mv $name.part $name.rc" &
            lappend running $name
        }
        after 2000
        set still {}
        foreach name $running {
            if {![file exists $dir/$name/$name.rc]} {
                lappend still $name
            } elseif {[string trim [slurp $dir/$name/$name.rc]] ne "0"} {
                lappend failed $name
            }
        }
        set running $still
    }
    if {[llength $failed]} {
        set name [lindex $failed 0]
        fail "ngspice stopped on $name; see $dir/$name/$name.log"
    }
    foreach name [dict keys $decks] { check $dir/$name/$name.log }
}

# A deck started in the background in a folder of its own, and its wait
proc launch {name deck} {
    global dir
    set folder $dir/$name
    file delete -force $folder
    file mkdir $folder
    spill $folder/$name.sp $deck
    lappend ::launched $name
    exec sh -c "cd $folder && { stdbuf -oL ngspice -b $name.sp > $name.log 2>&1 & echo \$! > $name.pid; wait \$!; echo \$? > $name.part && mv $name.part $name.rc; }" &
}

proc await {names} {
    global dir
    foreach name $names {
        while {![file exists $dir/$name/$name.rc]} { after 2000 }
        if {[string trim [slurp $dir/$name/$name.rc]] ne "0"} { fail "ngspice stopped on $name; see $dir/$name/$name.log" }
        check $dir/$name/$name.log
    }
}

# The header at another temperature and supply, process and passives as the
# corner's. The header must hold exactly one of each line that is replaced.
proc header_at {temp vdd} {
    global header
    set text [slurp $header]
    if {[regsub -all -line {^\.temp .*$} $text ".temp $temp" text] != 1} { fail "the header has no single .temp line" }
    if {[regsub -all -line {^\.param vdd=.*$} $text ".param vdd=$vdd" text] != 1} { fail "the header has no single vdd line" }
    return $text
}

proc nominal_header {} { return [header_at 27 1.8] }

# The macro's decks use the bench frame of the other benches with their own
# controls. The trim search needs the macro without its limiter, so it takes
# the supply, reference and RF and IF networks alone.
proc macro_frame {dsen code} {
    global root
    set bits {}
    foreach bit {2 1 0} { append bits " trim$bit=[expr {($code >> $bit) & 1}]" }
    return ".include $root/benches/rig.spice\n.param dsen=$dsen$bits\nvpd pde 0 0\n"
}

set includes ".include $netlist\n.include $root/spice/budlin.spice\n"
set alo [expr {sqrt(800 * 1e-3) / 2}]
set arf [expr {sqrt(800 * 1e-5) / 2}]

# LO levels at the quad gates, by default at 27 C and 1.8 V
proc lo_levels {{text ""} {name levels}} {
    global includes alo
    if {$text eq ""} { set text [nominal_header] }
    set deck "* LO levels\n$text$includes[macro_frame 1 4]"
    append deck "vrfp rfpe 0 0\nvrfn rfne 0 0\n"
    append deck "vlop lope 0 dc 0 sin(0 $alo 1g)\nvlon lone 0 dc 0 sin(0 -$alo 1g)\n"
    append deck {
.option reltol=1e-4
.save v(xdut.qp)
.tran 10p 40n 0 5p
.control
set num_threads=1
run
meas tran lohigh max v(xdut.qp) from=30n to=40n
meas tran lolow min v(xdut.qp) from=30n to=40n
.endc
.end
}
    set log [simulate $name $deck]
    set lohigh [value $log lohigh]
    set lolow [value $log lolow]
    puts "lo_high_v = $lohigh"
    puts "lo_low_v = $lolow"
    return [list $lohigh $lolow]
}

# Trim search, by default at 27 C and 1.8 V: gate amplitudes from .ac, then a
# DC sweep per code. The sweeps stay in the folder (the run folder unless
# given) as sweep_code_N.txt and sweep_off.txt. Returns the chosen code and
# the test amplitude per tone. The codes run in three decks side by side,
# because each sweep of the whole macro takes the better part of a minute.
proc trim_search {lohigh lolow {text ""} {folder ""}} {
    global root includes arf
    if {$text eq ""} { set text [nominal_header] }
    if {$folder eq ""} { set folder $::dir }
    set dir $folder
    set frame "* trim search\n$text$includes.include $root/benches/frame.spice\nvpd pd 0 0\n"
    append frame "vdsen dsen 0 {vdd}\nvtrim2 trim2 0 0\nvtrim1 trim1 0 0\nvtrim0 trim0 0 0\n"
    append frame "vqp qp 0 $lohigh\nvqn qn 0 $lolow\n"
    append frame "vrfp rfpe 0 dc 0 ac 0.5\nvrfn rfne 0 dc 0 ac -0.5\n"
    append frame "vx xin 0 0\n"
    append frame "egbp gbp vbgm xin 0 0.5\negbn gbn vbgm xin 0 -0.5\n"
    append frame "eabp abp vbaux xin 0 0.5\neabn abn vbaux xin 0 -0.5\n"
    append frame "xdut vddm 0 rfp rfn ifp ifn iref pd dsen trim2 trim1 trim0 qp qn vbnlo gbp gbn abp abn vbgm vbaux vbaux vbp pdb vqh budlin_open\n"
    append frame "rlimp limp 0 50\nrlimn limn 0 50\nxlim vddm 0 limp limn limqp limqn vbnlo vbp pdb vqh budlin_limiter\n"
    append frame ".save v(ifp) v(ifn) v(rfp) v(rfn) v(vbaux) v(xdut.xcore.gmp) v(xdut.xcore.gmn) v(xdut.xcore.axp) v(xdut.xcore.axn)\n"
    append frame ".control\nset num_threads=1\nset wr_singlescale\n"

    set decks {}
    foreach {part codes} {search_low {0 1 2} search_mid {3 4 5} search_high {6 7 off}} {
        set deck $frame
        foreach code $codes {
            if {$code eq "off"} {
                append deck "alter vdsen dc=0\ndc vx -0.12 0.12 0.001\n"
                append deck "let vif = v(ifp)-v(ifn)\nwrdata $dir/sweep_off.txt vif\n"
                continue
            }
            foreach bit {2 1 0} {
                append deck "alter vtrim$bit dc=[expr {(($code >> $bit) & 1) * 1.8}]\n"
            }
            append deck "alter egbp gain=0.5\nalter egbn gain=-0.5\nalter eabp gain=0.5\nalter eabn gain=-0.5\n"
            append deck "ac lin 1 1.01g 1.01g\n"
            append deck "let pin = mag(v(rfp)-v(rfn))\n"
            append deck "let main = mag(v(xdut.xcore.gmp)-v(xdut.xcore.gmn))/pin\n"
            append deck "let aux = mag(v(xdut.xcore.axp)-v(xdut.xcore.axn))/pin\n"
            append deck "let main_half = main/2\nlet aux_half = aux/2\n"
            append deck "echo \"pin_code$code = \$&pin\"\necho \"main_code$code = \$&main\"\necho \"aux_code$code = \$&aux\"\n"
            append deck "alter egbp gain=\$&main_half\nalter egbn gain=-\$&main_half\nalter eabp gain=\$&aux_half\nalter eabn gain=-\$&aux_half\n"
            append deck "dc vx -0.12 0.12 0.001\n"
            append deck "meas dc vbaux_code$code find v(vbaux) at=0\n"
            append deck "let vif = v(ifp)-v(ifn)\nwrdata $dir/sweep_code_$code.txt vif\n"
        }
        append deck ".endc\n.end\n"
        dict set decks $part $deck
    }
    run_parallel $decks 3 $dir
    set log ""
    foreach part [dict keys $decks] { append log [slurp $dir/$part/$part.log] }
    spill $dir/search.log $log

    # Test amplitude per tone at the pins: -20 dBm available through the real match
    set pin [value $log pin_code4]
    set amplitude [expr {2 * $arf * $pin}]
    foreach code {0 1 2 3 4 5 6 7} {
        puts "divider_main_code$code = [value $log main_code$code]"
        puts "divider_aux_code$code = [value $log aux_code$code]"
        puts "vbaux_code$code = [value $log vbaux_code$code]"
    }
    set result [post "trim search" search --amplitude $amplitude --off $dir/sweep_off.txt {*}[sweeps $dir]]
    puts $result
    if {![regexp -line {^search_code = (\d)$} $result -> chosen]} { fail "trim search chose no code" }
    return [dict create code $chosen amplitude $amplitude]
}

proc sweeps {{dir ""}} {
    if {$dir eq ""} { set dir $::dir }
    set files {}
    foreach code {0 1 2 3 4 5 6 7} { lappend files $dir/sweep_code_$code.txt }
    return $files
}

# Two tones, by default at the corner's own supply and temperature and at
# -20 dBm available per tone (arf, open-circuit amplitude per pin). The deck
# writes name.txt (IF and VBAUX) in its own folder, and with commonmode set
# also name_cm.txt, the OP/ON mean.
set step [expr {5e-12 * $scale}]
set reltol [expr {1e-5 * $scale}]
set commonmode 0
proc twotone_deck {name dsen code {text ""} {amplitude ""}} {
    global header includes alo arf step reltol commonmode
    if {$text eq ""} { set text [slurp $header] }
    if {$amplitude eq ""} { set amplitude $arf }
    set deck "* two tones, $name\n$text$includes[macro_frame $dsen $code]"
    append deck "vrfp1 rfpe rfpm dc 0 sin(0 $amplitude 1.01g 0.5u)\nvrfp2 rfpm 0 dc 0 sin(0 $amplitude 1.015g 0.5u)\n"
    append deck "vrfn1 rfne rfnm dc 0 sin(0 -$amplitude 1.01g 0.5u)\nvrfn2 rfnm 0 dc 0 sin(0 -$amplitude 1.015g 0.5u)\n"
    append deck "vlop lope 0 dc 0 sin(0 $alo 1g)\nvlon lone 0 dc 0 sin(0 -$alo 1g)\n"
    append deck ".option reltol=$reltol abstol=1e-14 vntol=1e-8 chgtol=1e-16\n"
    if {!$commonmode} {
        append deck ".save v(ifp) v(ifn) v(xdut.vbaux)\n"
        append deck ".tran 25p 1u 0 $step\n"
        append deck ".control\nset num_threads=1\nrun\nlet vif = v(ifp)-v(ifn)\nlet vbaux = v(xdut.vbaux)\nlinearize vif vbaux\n"
        append deck "set wr_singlescale\nwrdata $name.txt vif vbaux\n.endc\n.end\n"
        return $deck
    }
    append deck ".save v(ifp) v(ifn) v(xdut.vbaux) v(xdut.xopen.op) v(xdut.xopen.on)\n"
    append deck ".tran 25p 1u 0 $step\n"
    append deck ".control\nset num_threads=1\nrun\nlet vif = v(ifp)-v(ifn)\nlet vbaux = v(xdut.vbaux)\n"
    append deck "let vcm = (v(xdut.xopen.op)+v(xdut.xopen.on))/2\nlinearize vif vbaux vcm\n"
    append deck "set wr_singlescale\nwrdata $name.txt vif vbaux\nwrdata ${name}_cm.txt vcm\n.endc\n.end\n"
    return $deck
}

# The fit at 27 C and 1.8 V, the corner's own two tones aux on and off, and
# the static trim search where it is wanted. With DSEN low the trim DAC is off,
# so the aux-off runs don't depend on the code and are made at mid-scale. The
# fit measures the aux step at two fixed codes and takes it as a line through
# them, because past the aux pair's static g3 peak the step's slope against
# code can't be borrowed from the static sweep. All of these start at once,
# since no fit code waits for the search. The search feeds the model's step
# card and the static choice (BUDLIN_TRIM_FIT=0). At 27 C and 1.8 V the fit's
# runs are the corner's own. A held code (a mismatch sample's) skips the
# search and the fit. chosen_hook, where given, is called with the code as
# soon as it is known. Returns the chosen code, the search's code and test
# amplitude when it ran, and the fit's figures.
set fit_codes {3 7}

proc trim_twotones {fitting held {searching 0} {chosen_hook ""}} {
    global dir env fit_codes
    set nominal [expr {$env(SIGNOFF_TEMP) == 27 && $env(SIGNOFF_VDD) == 1.8}]
    if {$held ne ""} {
        set fitting 0
        set searching 0
    } elseif {!$fitting} {
        set searching 1
    }
    set off_code [expr {$held eq "" ? 4 : $held}]
    set background {}
    if {$fitting} {
        launch fit_off [twotone_deck fit_off 0 $off_code [nominal_header]]
        lappend background fit_off
        foreach code $fit_codes {
            launch fit_on$code [twotone_deck fit_on$code 1 $code [nominal_header]]
            lappend background fit_on$code
        }
    }
    if {!$fitting || !$nominal} {
        launch off [twotone_deck off 0 $off_code]
        lappend background off
    }

    set outcome [dict create fit ""]
    set static {}
    if {$searching} {
        lassign [lo_levels] lohigh lolow
        set search [trim_search $lohigh $lolow]
        dict set outcome searched [dict get $search code]
        dict set outcome amplitude [dict get $search amplitude]
        set static [list {*}[sweeps] --sweep-off $dir/sweep_off.txt --amplitude [dict get $search amplitude]]
    }
    set chosen [expr {$held ne "" ? $held : ($fitting ? "" : [dict get $search code])}]

    set reused {}
    if {$fitting} {
        set runs {}
        foreach code $fit_codes {
            await fit_on$code
            lappend runs --on [wave fit_on$code] --code $code
        }
        await fit_off
        set result [post "trim fit" fit {*}$static --off [wave fit_off] {*}$runs]
        puts $result
        dict set outcome fit $result
        if {![regexp -line {^fit_code = (\d)$} $result -> chosen]} { fail "trim fit chose no code" }
        if {$nominal} {
            dict set reused off fit_off
            if {$chosen in $fit_codes} { dict set reused on fit_on$chosen }
        }
    }

    if {$chosen_hook ne ""} { {*}$chosen_hook $chosen }
    if {[dict exists $reused on]} {
        reuse on [dict get $reused on]
    } else {
        run_parallel [dict create on [twotone_deck on 1 $chosen]] 1
    }
    await $background
    if {[dict exists $reused off]} { reuse off fit_off }
    dict set outcome code $chosen
    return $outcome
}

# A fit run at 27 C and 1.8 V copied in place of the corner's own
proc reuse {name from} {
    global dir
    file delete -force $dir/$name
    file mkdir $dir/$name
    file copy [wave $from] [wave $name]
}

proc wave {name} {
    global dir
    return $dir/$name/$name.txt
}

# IIP3 of one two-tone run, with the run's checks; prints the post's figures
proc twotone_post {name} {
    set result [post "two-tone $name" twotone [wave $name] --name $name]
    puts $result
    if {![regexp -line "^${name}_iip3_dbm = (\\S+)" $result -> iip3]} { fail "two-tone $name gave no IIP3" }
    return $iip3
}
