* mux bench
* a corner header goes in front: models, .temp, vdd, vddl
.include ../../cells/mux.sp

.param fin=3.2g amp_a=0.125 amp_b=0 en_s=1 sel_s=0 ac_n=1 vin_dc={vdd-0.9}
Vcc vcc 0 {vdd}
Vdl vddl 0 {vddl}
Vbias vbias 0 {vdd}
Iib vbias ib 25u
Ven en 0 {vddl*en_s}
Vsel sel 0 {vddl*sel_s}

* inputs, 50 ohm at vdd - 0.9 V, as the rings' buffers
Vap xap 0 dc {vin_dc} ac 1 sin({vin_dc} {amp_a} {fin})
Van xan 0 dc {vin_dc} ac {-ac_n} sin({vin_dc} {-amp_a} {fin})
Rap xap yap 50
Ran xan an 50
Vsa yap ap 0 ; i(ap)
Vbp xbp 0 dc {vin_dc} sin({vin_dc} {amp_b} {fin})
Vbn xbn 0 dc {vin_dc} sin({vin_dc} {-amp_b} {fin})
Rbp xbp bp 50
Rbn xbn bn 50

X1 vcc vddl 0 ib en sel ap an bp bn op on mux

* prescaler input, 20 fF and an Nx = 2 pair
Cl1 op 0 20f
Cl2 on 0 20f
XQL1 pl1 op el 0 npn13G2 Nx=2
XQL2 pl2 on el 0 npn13G2 Nx=2
Iel el 0 {0.5m*en_s}
Vpre vpre 0 {vdd}
RL1 vpre pl1 600
RL2 vpre pl2 600

.option method=trap reltol=1e-4
.control

* power with ib, en high; off current without ib, en low
op
let p_on = -(v(vcc)*i(vcc) + v(vbias)*i(vbias) + v(vddl)*i(vdl))
set s_p_on = $&p_on
alterparam en_s=0
reset
op
let i_off = -(i(vcc) + i(vdl))
set s_i_off = $&i_off

* swing at op, 250 mV a side in, steps under 1/80 of a period
alterparam en_s=1
alterparam sel_s=0
alterparam fin=6g
reset
tran 1p 4n 0 2p
meas tran vmax6 max v(op) from=2.5n to=4n
set s_vmax6 = $&vmax6
meas tran vmin6 min v(op) from=2.5n to=4n
set s_vmin6 = $&vmin6
alterparam fin=3.2g
reset
tran 1p 5n 0 2p
meas tran vmax3 max v(op) from=3n to=5n
set s_vmax3 = $&vmax3
meas tran vmin3 min v(op) from=3n to=5n
set s_vmin3 = $&vmin3
alterparam fin=1g
reset
tran 2p 8n 0 4p
meas tran vmax1 max v(op) from=5n to=8n
set s_vmax1 = $&vmax1
meas tran vmin1 min v(op) from=5n to=8n
set s_vmin1 = $&vmin1
* through b at 6 GHz
alterparam fin=6g
alterparam amp_a=0
alterparam amp_b=0.125
alterparam sel_s=1
reset
tran 1p 4n 0 2p
meas tran vmax6b max v(op) from=2.5n to=4n
set s_vmax6b = $&vmax6b
meas tran vmin6b min v(op) from=2.5n to=4n
set s_vmin6b = $&vmin6b

* isolation and feedthrough at 3.2 GHz, b selected, a driven
* a is driven in antiphase and from ap alone, whose half common mode stands for an unbalanced
* ring buffer; without mismatch the antiphase figure reads only the circuit's symmetry, so it
* means something only with a mismatch header
alterparam amp_b=0
alterparam fin=3.2g
set s_iso_d = -999
set s_iso_s = -999
set s_feed = -999
foreach drive 1 0
  foreach ens 1 0
    alterparam ac_n=$drive
    alterparam en_s=$ens
    reset
    ac lin 1 3.2g 3.2g
    if $drive = 1
      let ref = vdb(ap,an)
    else
      let ref = vdb(ap)
    end
    let x1v = vdb(bp,bn) - ref
    let x2v = vdb(bp) - vdb(ap)
    let x3v = vdb(bn) - vdb(ap)
    let fv = vdb(op,on) - ref
    let w = (x1v gt x2v)*x1v + (x1v le x2v)*x2v
    let w = (w gt x3v)*w + (w le x3v)*x3v
    if $drive = 1
      let old = $s_iso_d
    else
      let old = $s_iso_s
    end
    let w = (w gt old)*w + (w le old)*old
    let oldf = $s_feed
    let fv = (fv gt oldf)*fv + (fv le oldf)*oldf
    if $drive = 1
      set s_iso_d = $&w
    else
      set s_iso_s = $&w
    end
    set s_feed = $&fv
  end
end
alterparam ac_n=1

* input capacitance at ap, 300 mV a side, sel = 0, sel = 1, en = 0
* least-squares fit of i(ap) to C dv/dt over periods 4 to 8, after the base nodes settle
alterparam amp_a=0.15
alterparam en_s=1
alterparam sel_s=0
set s_cmax = 0
set s_cmin = 1e3
foreach state 0 1 2
  if $state = 1
    alterparam sel_s=1
  end
  if $state = 2
    alterparam en_s=0
  end
  reset
  tran 0.5p 2.5n 0 0.5p
  let dv = deriv(v(ap))
  let num = i(vsa)*dv
  let den = dv*dv
  meas tran nn integ num from=1.25n to=2.5n
  meas tran dd integ den from=1.25n to=2.5n
  let cf = 1e15*nn/dd
  echo "cin_state{$state}_ff = $&cf"
  let cmx = $s_cmax
  let cmn = $s_cmin
  let cmx = (cf gt cmx)*cf + (cf le cmx)*cmx
  let cmn = (cf lt cmn)*cf + (cf ge cmn)*cmn
  set s_cmax = $&cmx
  set s_cmin = $&cmn
end

* figures
let out_swing_mv_6g = 1000*($s_vmax6 - $s_vmin6)
let out_swing_mv_3g2 = 1000*($s_vmax3 - $s_vmin3)
let out_swing_mv_1g = 1000*($s_vmax1 - $s_vmin1)
let out_swing_b_mv_6g = 1000*($s_vmax6b - $s_vmin6b)
let iso_ab_diff_db = $s_iso_d
let iso_ab_se_db = $s_iso_s
let iso_ab_db = (iso_ab_diff_db gt iso_ab_se_db)*iso_ab_diff_db + (iso_ab_diff_db le iso_ab_se_db)*iso_ab_se_db
let feed_db = $s_feed
let cin_delta_ff = $s_cmax - $s_cmin
let power_mw = 1000*$s_p_on
let off_current_ua = 1e6*$s_i_off
echo "out_swing_mv_6g = $&out_swing_mv_6g"
echo "out_swing_mv_3g2 = $&out_swing_mv_3g2"
echo "out_swing_mv_1g = $&out_swing_mv_1g"
echo "out_swing_b_mv_6g = $&out_swing_b_mv_6g"
echo "iso_ab_diff_db = $&iso_ab_diff_db"
echo "iso_ab_se_db = $&iso_ab_se_db"
echo "iso_ab_db = $&iso_ab_db"
echo "feed_db = $&feed_db"
echo "cin_delta_ff = $&cin_delta_ff"
echo "power_mw = $&power_mw"
echo "off_current_ua = $&off_current_ua"
.endc
.end
