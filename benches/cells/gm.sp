Budlin main pair: g1 of each side at the replica bias

* One 4 um finger at 125 uA sets the gates, as VBGM does in the macro. Its
* drain is held at the pair's 0.45 V by an ideal loop so that DIBL does not
* set the pair low.
vdd vdd 0 {vdd}
ibias vdd replica 125u
xref replica vbias 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ebias vbias 0 vol='max(0, min(1.2, 0.8 + 100 * (v(replica) - 0.45)))'
.nodeset v(vbias)=0.8 v(replica)=0.45

vgp gmp vbias dc 0 ac 1
vgn gmn vbias dc 0 ac 0
vsp sp 0 0.45
vsn sn 0 0.45

xdut gmp gmn sp sn 0 budlin_gm

.control
set num_threads=1
op
let idp = -i(vsp) * 1000
let idn = -i(vsn) * 1000
echo "id_ma = $&idp"
echo "id_ma = $&idn"

* one side driven at a time
ac lin 1 1meg 1meg
let gp = abs(i(vsp)) * 1000
echo "g1_ms = $&gp"
alter vgp ac = 0
alter vgn ac = 1
ac lin 1 1meg 1meg
let gn = abs(i(vsn)) * 1000
echo "g1_ms = $&gn"
.endc
.end
