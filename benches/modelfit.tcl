# Budlin model fit: the transistor block runs, the fitted cards and the
# model's own runs, sourced after twotone.tcl by the model and ds benches

set osdi $root/build/model/budlin.osdi
if {![file exists $osdi]} { fail "no compiled model at $osdi (make build/model/budlin.osdi)" }

set gain_code 4
set offset 0.02
set load_current 150e-6

proc code_sources {code} {
    set text ""
    foreach bit {2 1 0} { append text "vtrim$bit trim$bit 0 [expr {(($code >> $bit) & 1) * $::env(SIGNOFF_VDD)}]\n" }
    return $text
}

proc code_alters {code} {
    set text ""
    foreach bit {2 1 0} { append text "alter vtrim$bit dc=[expr {(($code >> $bit) & 1) * $::env(SIGNOFF_VDD)}]\n" }
    return $text
}

proc fitpost {what args} {
    if {[catch {exec python3 -m meas.model {*}$args 2>@1} result]} { fail "$what: $result" }
    return $result
}

# Conversion on transistors, the stimulus of the conv bench
proc conv_deck {} {
    global header includes arf alo gain_code
    set deck "* conversion, transistors\n[slurp $header]$includes[macro_frame 1 $gain_code]"
    append deck "vrfp rfpe 0 dc 0 sin(0 $arf 1.01g)\nvrfn rfne 0 dc 0 sin(0 -$arf 1.01g)\n"
    append deck "vlop lope 0 dc 0 sin(0 $alo 1g)\nvlon lone 0 dc 0 sin(0 -$alo 1g)\n"
    append deck [conv_controls]
    return $deck
}

proc conv_controls {} {
    return {.option reltol=1e-4 abstol=1e-12 vntol=1e-7
.save v(ifp) v(ifn) v(rfp) v(rfn) v(sup) i(vmacro) i(viref)
.tran 25p 0.6u 0 5p
.control
set num_threads=1
run
meas tran imacro avg i(vmacro) from=0.2u to=0.6u
meas tran iiref avg i(viref) from=0.2u to=0.6u
meas tran vsupply avg v(sup) from=0.2u to=0.6u
let power = vsupply*(imacro+iiref)*1e3
echo "power_mw = $&power"
linearize v(ifp) v(ifn) v(rfp) v(rfn)
set wr_singlescale
wrdata conv.txt v(ifp)-v(ifn) v(rfp)-v(rfn)
.endc
.end
}
}

# The macro less its back end's load on the quad: OP and ON are held at their
# operating levels by sources behind a resistor that starts open.
proc held_frame {text code} {
    global root includes
    set deck "$text$includes.include $root/benches/frame.spice\nvpd pd 0 0\nvdsen dsen 0 {vdd}\n[code_sources $code]"
    append deck "vx xin 0 0\negbp gbp vbgm xin 0 0.5\negbn gbn vbgm xin 0 -0.5\n"
    append deck "vabias abias vbaux 0\neabp abp abias xin 0 0\neabn abn abias xin 0 0\n"
    append deck "vholdp holdp 0 0\nrholdp holdp xdut.op 1e12\nvholdn holdn 0 0\nrholdn holdn xdut.on 1e12\n"
    return $deck
}

proc hold {} {
    return "alter rholdp resistance = 1e12\nalter rholdn resistance = 1e12\nop
let level_p = v(xdut.op)\nlet level_n = v(xdut.on)\necho \"level_p = \$&level_p\"\necho \"level_n = \$&level_n\"
alter vholdp dc = \$&level_p\nalter vholdn dc = \$&level_n\nalter rholdp resistance = 1e-3\nalter rholdn resistance = 1e-3\n"
}

# Limiter and both quads under the LO, with the RF tone and a main-gate
# offset. The first run takes the aux gates to VSS, so it holds the main path
# alone, and the second restores their bias. DSEN stays high in both, because
# the aux quad's sink current loads the LO lines (DSEN low lifts the quad LO by
# about 4 % at tt).
proc transient_deck {} {
    global header arf alo offset gain_code
    set deck "* limiter and quads, outputs held\n[held_frame [slurp $header] $gain_code]"
    append deck "xdut vddm 0 rfp rfn ifp ifn iref pd dsen trim2 trim1 trim0 qp qn vbnlo gbp gbn abp abn vbgm vbaux vbaux vbp pdb vqh budlin_open\n"
    append deck "rslop lope lop 50\nrslon lone lon 50\nxlim vddm 0 lop lon qp qn vbnlo vbp pdb vqh budlin_limiter\ncw_qp qp 0 45f\ncw_qn qn 0 45f\n"
    append deck "vrfp rfpe 0 dc 0 sin(0 $arf 1.01g)\nvrfn rfne 0 dc 0 sin(0 -$arf 1.01g)\n"
    append deck "vlop lope 0 dc 0 sin(0 $alo 1g)\nvlon lone 0 dc 0 sin(0 -$alo 1g)\n"
    append deck ".option reltol=1e-4 abstol=1e-12 vntol=1e-7\n"
    append deck ".save v(qp) v(qn) v(lop) v(lon) v(rfp) v(rfn) v(vbaux) v(xdut.op) v(xdut.on) i(vholdp) i(vholdn)\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\n"

    # main path alone
    append deck "alter vx dc = $offset\nop\nlet drop = -v(vbaux)\nalter vabias dc = \$&drop\n"
    append deck "[hold]tran 25p 0.4u 0 5p\n"
    append deck "let quad = v(qp)-v(qn)\nlet lo = v(lop)-v(lon)\nlet rf = v(rfp)-v(rfn)\nlet current = i(vholdp)-i(vholdn)\n"
    append deck "linearize quad lo rf current\nwrdata held.txt quad lo rf current\n"

    # both paths
    append deck "alter vabias dc = 0\n"
    append deck "[hold]tran 25p 0.4u 0 5p\n"
    append deck "meas tran lohigh max v(qp) from=0.2u to=0.4u\nmeas tran lolow min v(qp) from=0.2u to=0.4u\n"
    append deck "let quad = v(qp)-v(qn)\nlet lo = v(lop)-v(lon)\nlet rf = v(rfp)-v(rfn)\nlet current = i(vholdp)-i(vholdn)\n"
    append deck "linearize quad lo rf current\nwrdata held_aux.txt quad lo rf current\n.endc\n.end\n"
    return $deck
}

# The quad under the LO loads OP and ON with its own conductance while it
# commutates, so the loads are measured with the LO running and an IF current
# of the signal's size injected at OP and ON.
proc backend_deck {} {
    global header includes alo gain_code load_current
    set deck "* back end under the LO\n[slurp $header]$includes[macro_frame 1 $gain_code]"
    append deck "vrfp rfpe 0 0\nvrfn rfne 0 0\nvlop lope 0 dc 0 sin(0 $alo 1g)\nvlon lone 0 dc 0 sin(0 -$alo 1g)\n"
    append deck "iop 0 xdut.xopen.op dc 0 sin(0 $load_current 10meg)\nion xdut.xopen.on 0 dc 0 sin(0 $load_current 10meg)\n"
    append deck ".option reltol=1e-4 abstol=1e-12 vntol=1e-7\n.save v(ifp) v(ifn) v(xdut.xopen.op) v(xdut.xopen.on)\n"
    append deck ".tran 25p 0.4u 0 5p\n.control\nset num_threads=1\nrun\nlet load = v(xdut.xopen.op)-v(xdut.xopen.on)\nlet vif = v(ifp)-v(ifn)\n"
    append deck "linearize load vif\nset wr_singlescale\nwrdata backend.txt load vif\n.endc\n.end\n"
    return $deck
}

# Static LO: dividers per code, the followers, the offset current, and each
# code's sweep of the held currents
proc static_deck {lohigh lolow codes folder} {
    global header offset gain_code
    set deck "* static blocks, outputs held\n[held_frame [slurp $header] $gain_code]"
    append deck "xdut vddm 0 rfp rfn ifp ifn iref pd dsen trim2 trim1 trim0 qp qn vbnlo gbp gbn abp abn vbgm vbaux vbaux vbp pdb vqh budlin_open\n"
    append deck "rlimp limp 0 50\nrlimn limn 0 50\nxlim vddm 0 limp limn limqp limqn vbnlo vbp pdb vqh budlin_limiter\n"
    append deck "vqp qp 0 $lohigh\nvqn qn 0 $lolow\n"
    append deck "vrfp rfpe 0 dc 0 ac 0\nvrfn rfne 0 dc 0 ac 0\niop 0 xdut.op dc 0 ac 1\nion xdut.on 0 dc 0 ac 1\n"
    append deck ".save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.op) v(xdut.on) v(xdut.xcore.gmp) v(xdut.xcore.gmn) v(xdut.xcore.axp) v(xdut.xcore.axn) i(vholdp) i(vholdn)\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\n"

    # followers, outputs free
    append deck "ac lin 1 10meg 10meg\nlet follow = (v(ifp)-v(ifn))/(v(xdut.op)-v(xdut.on))\n"
    append deck "let follow_re = real(follow)\nlet follow_im = imag(follow)\n"
    append deck "echo \"follow_first_re = \$&follow_re\"\necho \"follow_first_im = \$&follow_im\"\n"
    append deck "alter rif resistance = 5k\nac lin 1 10meg 10meg\nlet follow = (v(ifp)-v(ifn))/(v(xdut.op)-v(xdut.on))\n"
    append deck "let follow_re = real(follow)\nlet follow_im = imag(follow)\n"
    append deck "echo \"follow_second_re = \$&follow_re\"\necho \"follow_second_im = \$&follow_im\"\necho \"if_first = 10000\"\necho \"if_second = 5000\"\n"
    append deck "alter rif resistance = 10k\nalter @iop\[acmag\] = 0\nalter @ion\[acmag\] = 0\nalter @vrfp\[acmag\] = 0.5\nalter @vrfn\[acmag\] = -0.5\n"

    # offset current of the main pair, aux gates at their bias
    append deck [hold]
    append deck "alter vx dc = $offset\nop\nlet current = i(vholdn)-i(vholdp)\necho \"offset_current = \$&current\"\n"
    append deck "alter vx dc = 0\nop\nlet current = i(vholdn)-i(vholdp)\necho \"zero_current = \$&current\"\n"

    # per code, dividers then the sweep, the gain code last for the aux-off sweep
    set order [lsearch -all -inline -not -exact $codes $gain_code]
    lappend order $gain_code
    foreach code $order {
        append deck [code_alters $code]
        append deck "alter egbp gain=0.5\nalter egbn gain=-0.5\nalter eabp gain=0.5\nalter eabn gain=-0.5\n"
        append deck "ac lin 1 1.01g 1.01g\nlet pin = mag(v(rfp)-v(rfn))\n"
        append deck "let main = (v(xdut.xcore.gmp)-v(xdut.xcore.gmn))/(v(rfp)-v(rfn))\nlet aux = (v(xdut.xcore.axp)-v(xdut.xcore.axn))/(v(rfp)-v(rfn))\n"
        append deck "let main_re = real(main)\nlet main_im = imag(main)\nlet aux_re = real(aux)\nlet aux_im = imag(aux)\n"
        append deck "let main_half = mag(main)/2\nlet aux_half = mag(aux)/2\n"
        foreach name {pin} { append deck "echo \"${name}_code$code = \$&$name\"\n" }
        foreach name {main_re main_im aux_re aux_im} {
            regexp {^(\w+)_(re|im)$} $name -> path part
            append deck "echo \"${path}_code${code}_$part = \$&$name\"\n"
        }
        append deck "alter egbp gain=\$&main_half\nalter egbn gain=-\$&main_half\nalter eabp gain=\$&aux_half\nalter eabn gain=-\$&aux_half\n"
        append deck "dc vx -0.12 0.12 0.002\nlet ip = -i(vholdp)\nlet in = -i(vholdn)\nwrdata $folder/static_code_$code.txt ip in\n"
    }
    append deck "alter vdsen dc=0\ndc vx -0.12 0.12 0.002\nlet ip = -i(vholdp)\nlet in = -i(vholdn)\nwrdata $folder/static_off.txt ip in\n"

    # main divider with the aux pair off, as in the main-path transient
    append deck "ac lin 1 1.01g 1.01g\nlet main = (v(xdut.xcore.gmp)-v(xdut.xcore.gmn))/(v(rfp)-v(rfn))\n"
    append deck "let main_re = real(main)\nlet main_im = imag(main)\n"
    append deck "echo \"main_off_re = \$&main_re\"\necho \"main_off_im = \$&main_im\"\n"
    append deck ".endc\n.end\n"
    return $deck
}

# The model in the bench frame of the other benches
proc model_frame {text dsen code card} {
    global root osdi
    set deck "$text.include $root/benches/frame.spice\nrslop lope lop 50\nrslon lone lon 50\n"
    append deck "vpd pde 0 0\nrpd pde pd 1k\nvdsen dsene 0 [expr {$dsen * $::env(SIGNOFF_VDD)}]\nrdsen dsene dsen 1k\n"
    foreach bit {2 1 0} {
        append deck "vtrim$bit trim${bit}e 0 [expr {(($code >> $bit) & 1) * $::env(SIGNOFF_VDD)}]\nrtrim$bit trim${bit}e trim$bit 1k\n"
    }
    append deck "ndut vddm 0 rfp rfn lop lon ifp ifn iref pd dsen trim2 trim1 trim0 budlin_fitted\n"
    append deck ".model budlin_fitted budlin [string trim $card]\n"
    append deck ".control\nset num_threads=1\npre_osdi $osdi\n.endc\n"
    return $deck
}

proc model_conv_deck {card} {
    global header arf alo gain_code
    set deck "* conversion, model\n[model_frame [slurp $header] 1 $gain_code $card]"
    append deck "vrfp rfpe 0 dc 0 sin(0 $arf 1.01g)\nvrfn rfne 0 dc 0 sin(0 -$arf 1.01g)\n"
    append deck "vlop lope 0 dc 0 sin(0 $alo 1g)\nvlon lone 0 dc 0 sin(0 -$alo 1g)\n"
    append deck [conv_controls]
    return $deck
}

# The model settles in tens of nanoseconds, so its tones start at once. Its
# commutation edges last about 15 ps, so it steps at 1 ps to keep the
# half-grid floor low; a run takes seconds.
proc model_twotone_deck {name dsen code card {amplitude ""}} {
    global header alo reltol
    set arf [expr {$amplitude eq "" ? $::arf : $amplitude}]
    set deck "* two tones, model, $name\n[model_frame [slurp $header] $dsen $code $card]"
    append deck "vrfp1 rfpe rfpm dc 0 sin(0 $arf 1.01g)\nvrfp2 rfpm 0 dc 0 sin(0 $arf 1.015g)\n"
    append deck "vrfn1 rfne rfnm dc 0 sin(0 -$arf 1.01g)\nvrfn2 rfnm 0 dc 0 sin(0 -$arf 1.015g)\n"
    append deck "vlop lope 0 dc 0 sin(0 $alo 1g)\nvlon lone 0 dc 0 sin(0 -$alo 1g)\n"
    append deck ".option reltol=$reltol abstol=1e-14 vntol=1e-8 chgtol=1e-16\n.save v(ifp) v(ifn)\n.tran 25p 0.5u 0 1p\n"
    append deck ".control\nset num_threads=1\nrun\nlet vif = v(ifp)-v(ifn)\nlinearize vif\nset wr_singlescale\nwrdata $name.txt vif\n.endc\n.end\n"
    return $deck
}

proc model_iip3 {name} {
    global dir
    set result [fitpost "model two-tone $name" twotone $dir/$name/$name.txt --name $name]
    puts $result
    if {![regexp -line "^${name}_iip3_dbm = (\\S+)" $result -> iip3]} { fail "model two-tone $name gave no IIP3" }
    return $iip3
}

proc gain {name} {
    global dir
    set result [post "conversion $name" conv --file $dir/$name/conv.txt]
    return [value $result gain_db]
}

proc card {code name} {
    global dir power
    set result [fitpost "model fit" fit --log $dir/static/static.log --transient $dir/held/held.txt --transient-aux $dir/held/held_aux.txt --code $code \
                    --card $dir/$name.card --backend $dir/backend/backend.txt --load-current $::load_current --amplitude [expr {2 * $::arf * [value [slurp $dir/static/static.log] pin_code$code]}] \
                    --power-mw $power --vdd $::env(SIGNOFF_VDD)]
    return [list $result [string trim [slurp $dir/$name.card]]]
}

# Transistor conversion and the back end in the background, the held-output
# transient first, because the static blocks take their LO levels from it.
# The static blocks run at the codes given, beside the caller's two tones.
proc model_blocks {codes} {
    global dir
    launch backend [backend_deck]
    launch conv [conv_deck]
    run_parallel [dict create held [transient_deck]] 1
    set held_log [slurp $dir/held/held.log]
    set lohigh [value $held_log lohigh]
    set lolow [value $held_log lolow]
    file mkdir $dir/static
    launch static [static_deck $lohigh $lolow $codes $dir/static]
}

# The trim fit's step of the aux pair against its static sweep, as one phasor
# for both sides, taken over to the model's own static term at the code
# (stepscale), which is larger than the search's. The fit reads the step
# against fundamentals that take both quads, and the model's step takes the
# aux quad alone, so the card fit's step_path factor comes on top. Note that
# when the fit picks one of its own two codes, the model's aux-on IIP3 is held
# against a run that gave this step, so only another code makes model_iip3 a
# prediction.
proc step_card {result prefix code search_dir amplitude card_result} {
    global dir
    set scale [fitpost "aux step scale" stepscale --sweep-off $search_dir/sweep_off.txt \
                   --sweep-code $search_dir/sweep_code_$code.txt --static-off $dir/static/static_off.txt \
                   --static-code $dir/static/static_code_$code.txt --amplitude $amplitude]
    puts $scale
    set real 0.0
    set imaginary 0.0
    foreach side {low high} {
        set ratio [value $result fit_ratio_$side]
        set angle [expr {[value $result fit_angle_${side}_deg] * acos(-1) / 180}]
        set real [expr {$real + $ratio * cos($angle) / 2}]
        set imaginary [expr {$imaginary + $ratio * sin($angle) / 2}]
    }
    set ratio [expr {hypot($real, $imaginary) / [value $scale static_ratio] * [value $card_result step_path_ratio]}]
    set angle [expr {atan2($imaginary, $real) * 180 / acos(-1) - [value $scale static_ratio_deg] + [value $card_result step_path_deg]}]
    puts "${prefix}_path_ratio = [value $card_result step_path_ratio]"
    puts "${prefix}_path_deg = [value $card_result step_path_deg]"
    puts "${prefix}_ratio = [format %.4f $ratio]"
    puts "${prefix}_deg = [format %.2f $angle]"
    return "kaux=[format %.6g $ratio] chi=[format %.4f $angle]"
}

# Model conversion against the transistors, at the gain code
proc model_gain {} {
    global dir gain_code power
    await {backend conv static}
    set transistor_gain [gain conv]
    set power [value [slurp $dir/conv/conv.log] power_mw]
    lassign [card $gain_code gain] result gain_card
    puts $result
    run_parallel [dict create model_conv [model_conv_deck $gain_card]] 1
    set model_gain [gain model_conv]
    puts "transistor_gain_db = [format %.4f $transistor_gain]"
    puts "model_gain_db = [format %.4f $model_gain]"
    puts "gain_error_db = [format %.4f [expr {abs($model_gain - $transistor_gain)}]]"
}

# The model's two tones at the chosen code against the transistors' runs on
# and off. The remainder B is fitted to the aux-off run. With refit, the aux
# step is fitted again from the corner's own two-tone runs against a static
# search at the corner, because the step changes with temperature. Returns
# the fitted card and the model's aux-off IIP3.
proc model_linearity {outcome transistor_on transistor_off refit} {
    global dir header
    set chosen [dict get $outcome code]
    lassign [card $chosen chosen] card_result chosen_card
    set aux_step [step_card [dict get $outcome fit] aux_step $chosen $dir [dict get $outcome amplitude] $card_result]
    set probe [value $card_result b3_probe]
    run_parallel [dict create model_bare [model_twotone_deck model_bare 0 $chosen $chosen_card] \
                              model_probed [model_twotone_deck model_probed 0 $chosen "$chosen_card b3=$probe psi=0"]] 2
    set result [fitpost "remainder" remainder --transistor [wave off] --bare [wave model_bare] \
                    --probed [wave model_probed] --probe $probe]
    puts $result
    if {$refit} {
        file mkdir $dir/corner
        lassign [lo_levels [slurp $header] levels_corner] corner_high corner_low
        set corner_search [trim_search $corner_high $corner_low [slurp $header] $dir/corner]
        set corner_fit [post "corner fit" fit {*}[sweeps $dir/corner] --sweep-off $dir/corner/sweep_off.txt \
                            --off [wave off] --on [wave on] --code $chosen --amplitude [dict get $corner_search amplitude]]
        set aux_step [step_card $corner_fit corner_aux_step $chosen $dir/corner [dict get $corner_search amplitude] $card_result]
    }
    set fitted "$chosen_card b3=[value $result b3] psi=[value $result psi] $aux_step"
    run_parallel [dict create model_off [model_twotone_deck model_off 0 $chosen $fitted] \
                              model_step [model_twotone_deck model_step 1 $chosen $fitted]] 2

    # The path factor leaves the model's step a few percent and degrees off
    # the fit's, which a deep null turns into dB, so one model run trues it
    # to the fit's prediction at the chosen code. A refit's corner fit may
    # predict another code than the held one, so its step is kept as it is.
    if {!$refit} {
        spill $dir/step_fit.log [dict get $outcome fit]
        regexp {kaux=(\S+) chi=(\S+)} $aux_step -> kaux chi
        set trued [fitpost "aux step" stepfix --fit $dir/step_fit.log --code $chosen \
                       --off [wave model_off] --on [wave model_step] --kaux $kaux --chi $chi]
        puts $trued
        set aux_step "kaux=[value $trued kaux] chi=[value $trued chi]"
        set fitted "$chosen_card b3=[value $result b3] psi=[value $result psi] $aux_step"
    }
    run_parallel [dict create model_on [model_twotone_deck model_on 1 $chosen $fitted]] 1
    foreach name {on off} { set model($name) [model_iip3 model_$name] }
    puts "transistor_iip3_dbm = [format %.4f $transistor_on]"
    puts "transistor_iip3_delta_db = [format %.4f [expr {$transistor_on - $transistor_off}]]"
    puts "model_iip3_dbm = [format %.4f $model(on)]"
    puts "model_iip3_delta_db = [format %.4f [expr {$model(on) - $model(off)}]]"
    puts "iip3_error_db = [format %.4f [expr {abs($model(on) - $transistor_on)}]]"
    return [dict create b3 [value $result b3] psi [value $result psi] aux_step $aux_step card $fitted off $model(off)]
}
