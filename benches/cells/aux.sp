Budlin auxiliary pair: g1 of each side in weak inversion

* One 5 um finger at 250 nA sets the gates near 0.5 V, for 30 uA a side. Its
* drain is held at the pair's 0.45 V by an ideal loop.
vdd vdd 0 {vdd}
ibias vdd replica 250n
xref replica vbias 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ebias vbias 0 vol='max(0, min(1.2, 0.5 + 100 * (v(replica) - 0.45)))'
.nodeset v(vbias)=0.5 v(replica)=0.45

vgp axp vbias dc 0 ac 1
vgn axn vbias dc 0 ac 0
vspa spa 0 0.45
vsna sna 0 0.45

xdut axp axn spa sna 0 budlin_aux

.control
set num_threads=1
op
let vg = v(vbias)
let idp = -i(vspa) * 1e6
let idn = -i(vsna) * 1e6
echo "vgate_v = $&vg"
echo "id_ua = $&idp"
echo "id_ua = $&idn"

* one side driven at a time
ac lin 1 1meg 1meg
let gp = abs(i(vspa)) * 1000
echo "g1_ms = $&gp"
alter vgp ac = 0
alter vgn ac = 1
ac lin 1 1meg 1meg
let gn = abs(i(vsna)) * 1000
echo "g1_ms = $&gn"
.endc
.end
