* Budlin core: g1 and g3 sweeps of the main pair, the aux pair and the composite

.option reltol=1e-6 abstol=1e-13 vntol=1e-8

* LO high level, one quad threshold above the lowest OP at each corner supply
.param lohigh = {vdd - (vdd < 1.7 ? 0.42 : (vdd > 1.9 ? 0.33 : 0.39))}

vdd vdd 0 {vdd}
vqp qp 0 {lohigh}
vqn qn 0 0

* main gate replica, one 4 um finger at 125 uA
* Its drain is held at the SP/SN level by an ideal loop, because a plain
* diode at L 0.15 sets the pair 17 % low through DIBL.
ibgm vdd rdm 125u
xref rdm vbgm 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ebgm vbgm 0 vol='max(0, min(1.2, 0.85 + 200 * (v(rdm) - 0.5 * (v(sp) + v(sn)))))'

* sink and common-mode loop reference, one 25 uA unit of VBNLO
ibn vdd vbnlo 25u
xrefn vbnlo vbnlo 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

vaux vbaux 0 0

* start the replica loop on its stable solution; SP at zero is a second one
.nodeset v(vbgm)=0.85 v(rdm)={vdd-1.25} v(sp)={vdd-1.25} v(sn)={vdd-1.25}

* P side gates both follow x, the N side stays at bias
vx x 0 0
egmp gmp vbgm x 0 1
eaxp axp vbaux x 0 1

xgm gmp vbgm spm snm 0 budlin_gm
xaux axp vbaux spa sna 0 budlin_aux
xsink sp sn vbnlo 0 budlin_sink
xquad spq sn qp qn op on 0 budlin_quad
xload vdd op on 0 budlin_load
xinject vdd 0 op on vbnlo vdd cmg cmg budlin_inject

* Main and aux pairs alone, drains held at the SP level. Their gate bias is
* a fixed copy of VBGM, set from the operating point, because the replica loop
* above follows SP while the composite is swept.
vdm dm 0 0.55
vda da 0 0.55
edn dn 0 dm 0 1
vbgm0 vbgmfix 0 0.85
egmp0 gmp0 vbgmfix x 0 1
xgm0 gmp0 vbgmfix dm dn 0 budlin_gm
xaux0 axp vbaux da dn 0 budlin_aux

* ammeters at SP, reading the main, aux and quad currents with a minus sign
vim spm sp 0
via spa sp 0
viq sp spq 0
vimn snm sn 0
vian sna sn 0

.control
set num_threads=1
set wr_singlescale
save v(x) v(sp) v(sn) v(vbgm) v(vbgmfix) v(vbaux) i(vim) i(via) i(viq) i(vdm) i(vda)

* drains of the lone pairs at the SP level, their gates at VBGM
alter vx dc = 0
alter vaux dc = 0.5
op
let vsp = v(sp)
set vsp = "$&vsp"
let vbg0 = v(vbgm)
set vbg0 = "$&vbg0"
alter vdm dc = $vsp
alter vda dc = $vsp
alter vbgm0 dc = $vbg0

* n VT of the aux pair, from its gm/Id deep in weak inversion
dc vaux 0.15 0.35 0.002
let gmid = deriv(i(vda)) / i(vda)
let nvt = 1 / vecmax(gmid)
set nvt = "$&nvt"

* composite with the aux pair off
alter vaux dc = 0
dc vx -0.100 0.100 0.001
let g3o = -deriv(deriv(deriv(i(viq)))) / 6
let g3_comp_off = g3o[100]
set g3off = "$&g3_comp_off"
let main_alone = -i(vdm)
let aux_alone = -i(vda)
let main_in_place = -i(vim)
let aux_in_place = -i(via)
let quad = -i(viq)
let sp_level = v(sp)
wrdata gsweep_off.txt main_alone aux_alone main_in_place aux_in_place quad sp_level

* composite g3 against aux current, with the null and the +-25 % trim ends
let tl = 0.25 * ($g3off)
let th = -0.25 * ($g3off)
set tlo = "$&tl"
set thi = "$&th"
set hitlo = 0
set hitnull = 0
set hithi = 0
set started = 0
set vb = 0.30
repeat 56
  alter vaux dc = $vb
  dc vx -0.100 0.100 0.001
  let g3q = -deriv(deriv(deriv(i(viq)))) / 6
  let gq = g3q[100]
  let ia = -i(via)
  let ib = ia[100]
  let ibm = ib * 1000
  echo "table vbaux $vb iaux_ma $&ibm g3_comp $&gq"
  if $started = 1
    let d0 = ($gprev) - ($tlo)
    let d1 = gq - ($tlo)
    if d0 * d1 <= 0
      if $hitlo = 0
        let fr = d0 / (d0 - d1)
        let ix = ($iprev) + fr * (ib - ($iprev))
        let vq = ($vprev) + fr * ($vb - ($vprev))
        set ilo = "$&ix"
        set vlo = "$&vq"
        set hitlo = 1
      end
    end
    let d0 = ($gprev) - (0)
    let d1 = gq - (0)
    if d0 * d1 <= 0
      if $hitnull = 0
        let fr = d0 / (d0 - d1)
        let ix = ($iprev) + fr * (ib - ($iprev))
        let vq = ($vprev) + fr * ($vb - ($vprev))
        set inull = "$&ix"
        set vnull = "$&vq"
        set hitnull = 1
      end
    end
    let d0 = ($gprev) - ($thi)
    let d1 = gq - ($thi)
    if d0 * d1 <= 0
      if $hithi = 0
        let fr = d0 / (d0 - d1)
        let ix = ($iprev) + fr * (ib - ($iprev))
        let vq = ($vprev) + fr * ($vb - ($vprev))
        set ihi = "$&ix"
        set vhi = "$&vq"
        set hithi = 1
      end
    end
  end
  set started = 1
  set gprev = "$&gq"
  set iprev = "$&ib"
  set vprev = $vb
  let vbnext = $vb + 0.01
  set vb = "$&vbnext"
  if $hithi = 1
    break
  end
end
if $hitlo = 0
  echo "gsweep: the aux range does not reach the low trim end"
  quit 1
end
if $hitnull = 0
  echo "gsweep: the aux range does not reach the null"
  quit 1
end
if $hithi = 0
  echo "gsweep: the aux range does not reach the high trim end"
  quit 1
end
let itrimlo = $ilo * 1000
let itrimhi = $ihi * 1000
set itrimlo = "$&itrimlo"
set itrimhi = "$&itrimhi"
set vtrimlo = $vlo
set vtrimhi = $vhi

* figures at the null
alter vaux dc = $vnull
alter vx dc = 0
op
let vsp = v(sp)
set vsp = "$&vsp"
let vbg0 = v(vbgm)
set vbg0 = "$&vbg0"
alter vdm dc = $vsp
alter vda dc = $vsp
alter vbgm0 dc = $vbg0
dc vx -0.100 0.100 0.001
let g1m = -deriv(i(vdm))
let g3m = deriv(deriv(g1m)) / 6
let g1a = -deriv(i(vda))
let g3a = deriv(deriv(g1a)) / 6
let g1s = -deriv(i(via))
let g3s = deriv(deriv(g1s)) / 6
let g1q = -deriv(i(viq))
let g3q = deriv(deriv(g1q)) / 6
let ia = -i(vda)
let im = -i(vim)
let iq = -i(viq)
let spv = v(sp)
let vbg = v(vbgmfix)

* IC from the normalised gm/Id: x = (gm/Id) n VT, IC = ((2/x - 1)^2 - 1) / 4
let xn = (g1a[100] / ia[100]) * $nvt
let ic_aux = ((2 / xn - 1)^2 - 1) / 4
let g3_share_aux = g3a[100] / (ia[100] / (6 * $nvt^3))

let g1_main = g1m[100]
let g3_main = g3m[100]
let g1_aux = g1a[100]
let g3_aux = g3a[100]
let g1_aux_in_place = g1s[100]
let g3_aux_in_place = g3s[100]
let g1_comp = g1q[100]
let g3_comp = g3q[100]
let iaux_ma = ia[100] * 1000
let imain_ma = im[100] * 1000
let iquad_ma = iq[100] * 1000
let vbgm_v = vbg[100]
let sp_v = spv[100]
echo "g1_main = $&g1_main"
echo "g3_main = $&g3_main"
echo "g1_aux = $&g1_aux"
echo "g3_aux = $&g3_aux"
echo "g1_aux_in_place = $&g1_aux_in_place"
echo "g3_aux_in_place = $&g3_aux_in_place"
echo "g1_comp = $&g1_comp"
echo "g3_comp = $&g3_comp"
echo "g3_comp_off = $g3off"
echo "ic_aux = $&ic_aux"
echo "g3_share_aux = $&g3_share_aux"
echo "nvt_aux = $nvt"
echo "iaux_ma = $&iaux_ma"
echo "iaux_trim_lo_ma = $itrimlo"
echo "iaux_trim_hi_ma = $itrimhi"
echo "vbaux_null = $vnull"
echo "vbaux_trim_lo = $vtrimlo"
echo "vbaux_trim_hi = $vtrimhi"
echo "imain_ma = $&imain_ma"
echo "iquad_ma = $&iquad_ma"
echo "vbgm_v = $&vbgm_v"
echo "sp_v = $&sp_v"
let main_alone = -i(vdm)
let aux_alone = -i(vda)
let main_in_place = -i(vim)
let aux_in_place = -i(via)
let quad = -i(viq)
let sp_level = v(sp)
wrdata gsweep_null.txt main_alone aux_alone main_in_place aux_in_place quad sp_level

.endc
.end
