# Aux switching quad: one row of 5 um fingers for each source side, M1/M2 on SPA below and M3/M4 on SNA above

set cell budlin_auxquad
set w 5
set lines {QP QN}
set columns {QP OP ON QN}
set trackheight 1.2
set trackgap 0.4

# A and B alternate in ABBA order, and the end dummies are tied to the source.
set pattern {}
for {set j 0} {$j < 8} {incr j} {
    lappend pattern A B B A
}
set rows [list \
    [list SPA {A QP B QN} {A OP B ON} {OP SPA ON} $pattern] \
    [list SNA {A QP B QN} {A ON B OP} {ON SNA OP} $pattern]]

source [file join [file dirname [info script]] array.tcl]
