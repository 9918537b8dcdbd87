#!/usr/bin/env tclsh
# Budlin Verilog-A model: block runs, fit, and the model against the transistors

source [file join [file dirname [info script]] twotone.tcl]
source [file join [file dirname [info script]] modelfit.tcl]

# The model's two-tone check at tt rides on the ds bench's own transistor
# runs there. BUDLIN_MODEL_IIP3=1 runs it here at any corner, with the aux
# step fitted at the corner away from 27 C and 1.8 V, for the long sweeps.
set linearity [env_switch BUDLIN_MODEL_IIP3 0]

model_blocks [expr {$linearity ? {0 1 2 3 4 5 6 7} : [list $gain_code]}]
if {$linearity} { set outcome [trim_twotones 1 "" 1] }
model_gain
if {!$linearity} { exit 0 }

foreach name {on off} { set transistor($name) [twotone_post $name] }
set chosen [dict get $outcome code]
puts "code = $chosen"
set nominal [expr {$env(SIGNOFF_TEMP) == 27 && $env(SIGNOFF_VDD) == 1.8}]
set fitted_b [model_linearity $outcome $transistor(on) $transistor(off) [expr {!$nominal}]]
set fitted [dict get $fitted_b card]
set aux_step [dict get $fitted_b aux_step]
set model(off) [dict get $fitted_b off]

# Long sweeps from the model alone (BUDLIN_MODEL_SWEEPS=1, with the two-tone
# part): IIP3 at every trim code, and tones and IM3 against input power at the
# chosen code. B and the aux step stay as fitted at the chosen code.
if {![info exists env(BUDLIN_MODEL_SWEEPS)] || $env(BUDLIN_MODEL_SWEEPS) ne "1"} { exit 0 }
set decks {}
foreach code {0 1 2 3 4 5 6 7} {
    lassign [card $code code$code] result code_card
    dict set decks model_code$code [model_twotone_deck model_code$code 1 $code \
        "$code_card b3=[dict get $fitted_b b3] psi=[dict get $fitted_b psi] $aux_step"]
}
set levels {-35 -32.5 -30 -27.5 -25 -22.5 -20 -17.5 -15 -12.5 -10 -7.5 -5}
foreach level $levels {
    set amplitude [expr {sqrt(800 * 1e-3 * pow(10, $level / 10.0)) / 2}]
    foreach {state dsen} {off 0 on 1} {
        set name model_${state}_m[string map {. p} [expr {-$level}]]
        dict set decks $name [model_twotone_deck $name $dsen $chosen $fitted $amplitude]
        set input($name) $level
    }
}
run_parallel $decks 2
foreach code {0 1 2 3 4 5 6 7} {
    set iip3 [model_iip3 model_code$code]
    puts "model_iip3_dbm_code$code = [format %.4f $iip3]"
    puts "model_delta_db_code$code = [format %.4f [expr {$iip3 - $model(off)}]]"
}
foreach name [lsort [array names input]] {
    puts "${name}_input_dbm = $input($name)"
    puts [fitpost "model levels $name" levels $dir/$name/$name.txt --name $name --input-dbm $input($name)]
}

