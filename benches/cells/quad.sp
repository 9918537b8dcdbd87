Budlin switching quad: current share of each switch with the LO held

* Each source side is fed 1.8 mA in turn, the other side none, so that one
* drain ammeter reads one switch. The drains sit 0.5 V below the supply, as
* on the loads.
vop op 0 {vdd - 0.5}
von on 0 {vdd - 0.5}
vqp qp 0 1.2
vqn qn 0 0.7
isp sp 0 1.8m
isn sn 0 0

xdut sp sn qp qn op on 0 budlin_quad

.control
set num_threads=1

* M1, SP to OP with QP high
op
let share = -i(vop) / 1.8m * 100
echo "share_pct = $&share"

* M3, SN to ON with QP high
alter isp dc = 0
alter isn dc = 1.8m
op
let share = -i(von) / 1.8m * 100
echo "share_pct = $&share"

* M4, SN to OP with QN high
alter vqp dc = 0.7
alter vqn dc = 1.2
op
let share = -i(vop) / 1.8m * 100
echo "share_pct = $&share"

* M2, SP to ON with QN high
alter isn dc = 0
alter isp dc = 1.8m
op
let share = -i(von) / 1.8m * 100
echo "share_pct = $&share"
.endc
.end
