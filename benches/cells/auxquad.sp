Budlin aux switching quad: current share of each switch with the LO held

* Each source side is fed the aux quad's 1.2 mA (1.0 mA of sink and the aux
* pair's own current) in turn, the other side none, so that one drain ammeter
* reads one switch. The gates sit at the limiter's LO levels and the drains at
* the loads' 0.7 V drop below the supply.
vop op 0 {vdd - 0.7}
von on 0 {vdd - 0.7}
vqp qp 0 1.2
vqn qn 0 0.7
ispa spa 0 1.2m
isna sna 0 0

xdut spa sna qp qn op on 0 budlin_auxquad

.control
set num_threads=1

* M1, SPA to OP with QP high
op
let share = -i(vop) / 1.2m * 100
echo "share_pct = $&share"

* M3, SNA to ON with QP high
alter ispa dc = 0
alter isna dc = 1.2m
op
let share = -i(von) / 1.2m * 100
echo "share_pct = $&share"

* M4, SNA to OP with QN high
alter vqp dc = 0.7
alter vqn dc = 1.2
op
let share = -i(vop) / 1.2m * 100
echo "share_pct = $&share"

* M2, SPA to ON with QN high
alter isna dc = 0
alter ispa dc = 1.2m
op
let share = -i(von) / 1.2m * 100
echo "share_pct = $&share"
.endc
.end
