# Main transconductor pair: one row of 4 um fingers in ABBA order, with a dummy at each end

set cell budlin_gm
set w 4
set lines {GMP GMN}
set columns {GMP GMN}
set trackheight 0.9
set trackgap 0.35

# Each row is source net, gate and drain of its two devices, its tracks from
# the bottom, and its drain slots
set rows {
    {VSS {A GMP B GMN} {A SP B SN} {SP VSS SN} {A B B A A B B A A B B A}}
}

source [file join [file dirname [info script]] array.tcl]
