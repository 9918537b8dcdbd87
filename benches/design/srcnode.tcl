#!/usr/bin/env tclsh
# Budlin aux-off IM3 split: the main pair alone against the rest of the mixer with the main pair made linear

source [file join [file dirname [info script]] .. twotone.tcl]

# Operating point with the quad gates held at the corner's own LO levels, as
# in the margin table. The main pair's small-signal figures and the SP/SN
# level set the two transient decks below.
lassign [lo_levels [slurp $header]] lohigh lolow
set device "@m.xdut.xcore.xgm.xm%d.msky130_fd_pr__nfet_01v8"
set deck "* main pair operating point\n[slurp $header]$includes.include $root/benches/frame.spice\n"
append deck "vpd pd 0 0\nvdsen dsen 0 0\nvtrim2 trim2 0 {vdd}\nvtrim1 trim1 0 0\nvtrim0 trim0 0 0\n"
append deck "vqp qp 0 $lohigh\nvqn qn 0 $lolow\nvrfp rfpe 0 0\nvrfn rfne 0 0\n"
append deck "xdut vddm 0 rfp rfn ifp ifn iref pd dsen trim2 trim1 trim0 qp qn vbnlo vbgm vbgm vbaux vbaux"
append deck " vbgm vbaux vbaux vbp pdb vqh budlin_open\n"
append deck "rlimp limp 0 50\nrlimn limn 0 50\nxlim vddm 0 limp limn limqp limqn vbnlo vbp pdb vqh budlin_limiter\n"
append deck ".control\nset num_threads=1\nop\n"
foreach figure {gm id gds} {
    append deck "let $figure = ([format $device 1]\[$figure\] + [format $device 2]\[$figure\]) / 2\n"
    append deck "echo \"main_$figure = \$&$figure\"\n"
}
append deck "let level = (v(xdut.sp) + v(xdut.sn)) / 2\necho \"sp_level = \$&level\"\n"
append deck "let gate = (v(xdut.xcore.gmp) + v(xdut.xcore.gmn)) / 2\necho \"gate_level = \$&gate\"\n"
append deck ".endc\n.end\n"
set log [simulate operating $deck]
foreach figure {gm id gds} { set op($figure) [value $log main_$figure] }
set level [value $log sp_level]
set gate [value $log gate_level]

# Drain capacitance of the drawn pair at 1.01 GHz (overlap, junction and
# wiring) with its gates and the other drain held. The model's own
# capacitance figures leave the overlap out.
set deck "* main pair drain capacitance\n[slurp $header].include $netlist\n"
append deck "vg g 0 $gate\nvdp dp 0 dc $level ac 1\nvdn dn 0 $level\nxgm g g dp dn 0 budlin_gm\n"
append deck ".control\nset num_threads=1\nac lin 1 1.01g 1.01g\n"
append deck "let drain = abs(imag(i(vdp))) / (2 * pi * 1.01e9)\necho \"drain_c = \$&drain\"\n.endc\n.end\n"
set drain [value [simulate capacitance $deck] drain_c]

puts "sp_level_v = $level"
puts "main_g1_ms = [format %.4f [expr {$op(gm) * 1e3}]]"
puts "main_id_ma = [format %.4f [expr {$op(id) * 1e3}]]"
puts "main_drain_ff = [format %.2f [expr {$drain * 1e15}]]"

# Main pair alone: the drawn pair and aux pair on the real input network and
# bias cells, drains held at the SP/SN level. The quad's commutation is left
# out, so the IM3 is read from the drain current difference at RF (tones at
# 1.010 and 1.015 GHz, products at 1.005 and 1.020 GHz). An ideal LO would
# move every one of these by the same factor to the 5 to 20 MHz grid.
set deck "* main pair alone, drains held\n[slurp $header].include $netlist\n"
append deck "vsup vdd 0 {vdd}\niref vdd iref 50u\nvpd pd 0 0\nvdsen dsen 0 0\n"
append deck "vtrim2 trim2 0 {vdd}\nvtrim1 trim1 0 0\nvtrim0 trim0 0 0\n"
append deck "xbias vdd 0 iref pd vbgm vbp vbnlo vbnif ids pdb vqh budlin_bias\n"
append deck "xdsbias vdd 0 pd dsen trim2 trim1 trim0 hsp hsn vbaux vbaux ids budlin_dsbias\n"
append deck "rlop lop 0 50\nrlon lon 0 50\nxlimiter vdd 0 lop lon qp qn vbnlo vbp pdb vqh budlin_limiter\n"
append deck "rsrfp rfpe rfp 50\nrsrfn rfne rfn 50\n"
append deck "vrfp1 rfpe rfpm dc 0 sin(0 $arf 1.01g 0.5u)\nvrfp2 rfpm 0 dc 0 sin(0 $arf 1.015g 0.5u)\n"
append deck "vrfn1 rfne rfnm dc 0 sin(0 -$arf 1.01g 0.5u)\nvrfn2 rfnm 0 dc 0 sin(0 -$arf 1.015g 0.5u)\n"
append deck "xrfin rfp rfn vbgm vbgm vbaux vbaux gmp gmn axp axn 0 budlin_rfin\n"
append deck "xgm gmp gmn dp dn 0 budlin_gm\nxaux axp axn hsp hsn 0 budlin_aux\n"
append deck "vdp dp hsp 0\nvdn dn hsn 0\nvhsp hsp 0 $level\nvhsn hsn 0 $level\n"
append deck ".option reltol=$reltol abstol=1e-14 vntol=1e-8 chgtol=1e-16\n"
append deck ".save i(vdp) i(vdn)\n.tran 25p 1u 0 $step\n"
append deck ".control\nset num_threads=1\nrun\nlet idiff = i(vdp) - i(vdn)\nlinearize idiff\n"
append deck "set wr_singlescale\nwrdata main.txt idiff\n.endc\n.end\n"
set decks [dict create main $deck]

# Rest of the mixer: the main pair's current becomes a linear copy with its
# operating-point g1, current, output conductance and drain capacitance. The
# drawn pair stays on the gates for their load, with its drains on ideal
# copies of SP and SN so that Miller and gate currents match and its own
# current goes nowhere. Diagnostic only.
set linear $dir/linear_core
file mkdir $linear
set core [slurp $root/spice/budlin_core.spice]
if {![regsub -line {^xgm GMP GMN SP SN VSS budlin_gm$} $core {xgm GMP GMN SP SN VSS budlin_gm_linear} core]} {
    fail "no main pair instance in budlin_core.spice"
}
set half [expr {$op(gm) / 2}]
append core "
.subckt budlin_gm_linear GMP GMN SP SN VSS
xgate GMP GMN DP DN VSS budlin_gm
edp DP VSS SP VSS 1
edn DN VSS SN VSS 1
gp SP VSS GMP GMN $half
gn SN VSS GMN GMP $half
ip SP VSS $op(id)
in SN VSS $op(id)
vlevel LEVEL VSS $level
rdsp SP LEVEL [expr {1 / $op(gds)}]
rdsn SN LEVEL [expr {1 / $op(gds)}]
cdp SP VSS $drain
cdn SN VSS $drain
.ends budlin_gm_linear
"
spill $linear/budlin_core.spice $core
file copy -force $root/spice/budlin.spice $linear/budlin.spice

set deck "* rest of the mixer, main pair linear\n[slurp $header].include $netlist\n.include $linear/budlin.spice\n"
append deck [macro_frame 0 4]
append deck "vrfp1 rfpe rfpm dc 0 sin(0 $arf 1.01g 0.5u)\nvrfp2 rfpm 0 dc 0 sin(0 $arf 1.015g 0.5u)\n"
append deck "vrfn1 rfne rfnm dc 0 sin(0 -$arf 1.01g 0.5u)\nvrfn2 rfnm 0 dc 0 sin(0 -$arf 1.015g 0.5u)\n"
append deck "vlop lope 0 dc 0 sin(0 $alo 1g)\nvlon lone 0 dc 0 sin(0 -$alo 1g)\n"
append deck ".option reltol=$reltol abstol=1e-14 vntol=1e-8 chgtol=1e-16\n"
append deck ".save v(ifp) v(ifn) v(xdut.vbaux) v(xdut.xopen.sp) v(xdut.xopen.sn)"
append deck " v(xdut.xopen.xcore.gmp) v(xdut.xopen.xcore.gmn) v(xdut.xopen.op) v(xdut.xopen.on)\n"
append deck ".tran 25p 1u 0 $step\n"
append deck ".control\nset num_threads=1\nrun\nlet vif = v(ifp) - v(ifn)\nlet vbaux = v(xdut.vbaux)\n"
append deck "let vsource = v(xdut.xopen.sp) - v(xdut.xopen.sn)\n"
append deck "let vgate = v(xdut.xopen.xcore.gmp) - v(xdut.xopen.xcore.gmn)\n"
append deck "let vdrain = v(xdut.xopen.op) - v(xdut.xopen.on)\n"
append deck "linearize vif vbaux vsource vgate vdrain\nset wr_singlescale\n"
append deck "wrdata linear.txt vif vbaux\nwrdata nodes.txt vsource vgate vdrain\n.endc\n.end\n"
dict set decks linear $deck

run_parallel $decks 2
puts [post "source node split" srcnode --main [wave main] --linear [wave linear] --nodes $dir/linear/nodes.txt]
