* chetrack dac bench: code law, replica off, compliance, all fine codes
.include ../../cells/dac.sp
* reltol 1e-7: an LSB is 3e-5 of ilat.
* rshunt 1e12 gives the nodes between two off devices of the decoders a DC path, or an
* operating point can fail. It costs 2.5 pA a node, under 0.001 LSB.
.option reltol=1e-7 abstol=1e-15 klu rshunt=1e12 itl1=1000

Vcc  vcc  0 {vdd}
Vdl  vddl 0 {vddl}
Iref vcc iref 25u
* code-law parameters, read back below
Vpx  pxhi 0 {x_hi}
Vpb  pdxb 0 {dxb}
Vpf  pdxf 0 {dxf}

* control bits: Vc* are 0 / 1 V, E* turn them into 0 / vddl
Vcem cem 0 1
Vcer cer 0 1
Eem en_m 0 cem 0 {vddl}
Eer en_r 0 cer 0 {vddl}
Vcb0 cb0 0 0
Vcb1 cb1 0 0
Vcb2 cb2 0 0
Vcb3 cb3 0 0
Eb0 b0 0 cb0 0 {vddl}
Eb1 b1 0 cb1 0 {vddl}
Eb2 b2 0 cb2 0 {vddl}
Eb3 b3 0 cb3 0 {vddl}
Vcm0  cm0  0 0
Vcm1  cm1  0 0
Vcm2  cm2  0 0
Vcm3  cm3  0 0
Vcm4  cm4  0 0
Vcm5  cm5  0 0
Vcm6  cm6  0 0
Vcm7  cm7  0 0
Vcm8  cm8  0 0
Vcm9  cm9  0 0
Vcm10 cm10 0 0
Vcm11 cm11 0 0
Em0  m0  0 cm0  0 {vddl}
Em1  m1  0 cm1  0 {vddl}
Em2  m2  0 cm2  0 {vddl}
Em3  m3  0 cm3  0 {vddl}
Em4  m4  0 cm4  0 {vddl}
Em5  m5  0 cm5  0 {vddl}
Em6  m6  0 cm6  0 {vddl}
Em7  m7  0 cm7  0 {vddl}
Em8  m8  0 cm8  0 {vddl}
Em9  m9  0 cm9  0 {vddl}
Em10 m10 0 cm10 0 {vddl}
Em11 m11 0 cm11 0 {vddl}
Vcr0  cr0  0 0
Vcr1  cr1  0 0
Vcr2  cr2  0 0
Vcr3  cr3  0 0
Vcr4  cr4  0 0
Vcr5  cr5  0 0
Vcr6  cr6  0 0
Vcr7  cr7  0 0
Vcr8  cr8  0 0
Vcr9  cr9  0 0
Vcr10 cr10 0 0
Vcr11 cr11 0 0
Er0  r0  0 cr0  0 {vddl}
Er1  r1  0 cr1  0 {vddl}
Er2  r2  0 cr2  0 {vddl}
Er3  r3  0 cr3  0 {vddl}
Er4  r4  0 cr4  0 {vddl}
Er5  r5  0 cr5  0 {vddl}
Er6  r6  0 cr6  0 {vddl}
Er7  r7  0 cr7  0 {vddl}
Er8  r8  0 cr8  0 {vddl}
Er9  r9  0 cr9  0 {vddl}
Er10 r10 0 cr10 0 {vddl}
Er11 r11 0 cr11 0 {vddl}

* outputs into 0.9 V, mid the rings' port range
Vsm isig_m 0 0.9
Vlm ilat_m 0 0.9
Vsr isig_r 0 0.9
Vlr ilat_r 0 0.9

XDAC vcc vddl 0 iref en_m en_r b0 b1 b2 b3
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11
+ isig_m ilat_m isig_r ilat_r dac

.control
set noaskquit
set num_threads=1
* band 0, fine 0, both rings on
op
let vdd_is = v(vcc)
let vddl_is = v(vddl)
echo "supply_vcc = $&vdd_is"
echo "supply_vddl = $&vddl_is"
let vref_is = v(iref)
let hr_src = v(vcc) - v(xdac.xm.ss)
let hr_cas = v(xdac.xm.ss) - 1.3
echo "iref_port_v = $&vref_is"
echo "source_vsd_v = $&hr_src"
echo "cascode_vsd_at_1v3_v = $&hr_cas"
let xhi0 = v(pxhi)
let dxb0 = v(pdxb)
let dxf0 = v(pdxf)
set cp = $curplot
setplot const
let xhi = 0
let dxb = 0
let dxf = 0
let itn = 8*25e-6
let lsbn = 0
let itlist = vector(40)
setplot $cp
let const.xhi = xhi0
let const.dxb = dxb0
let const.dxf = dxf0
let const.lsbn = const.itn*dxf0

* code-law points: band, fine word of the main (the replica gets the same word)
set cp = $curplot
setplot const
let lb = vector(5)
let lw = vector(5)
let lb[0] = 0
let lw[0] = 0
let lb[1] = 15
let lw[1] = 4095
let lb[2] = 8
let lw[2] = 2048
let lb[3] = 4
let lw[3] = 1024
let lb[4] = 12
let lw[4] = 3072
setplot $cp
set npt = 0
foreach i 0 1 2 3 4
  let bnd = const.lb[$i]
  let fw = const.lw[$i]
  foreach j 0 1 2 3
    let bit = floor(bnd/2^$j) - 2*floor(bnd/2^($j+1))
    alter vcb$j dc = bit
  end
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11
    let bit = floor(fw/2^$j) - 2*floor(fw/2^($j+1))
    alter vcm$j dc = bit
    alter vcr$j dc = bit
  end
  op
  let bnd = const.lb[$i]
  let fw = const.lw[$i]
  let ilm = i(vlm)
  let ism = i(vsm)
  let itm = ilm + ism
  let itr = i(vlr) + i(vsr)
  let xlaw = const.xhi - bnd*const.dxb - fw*const.dxf
  let ilaw = const.itn*xlaw
  let err_pct = 100*(ilm - ilaw)/const.itn
  let xm = ilm/itm
  set bs = "$&bnd"
  set ws = "$&fw"
  echo "it_m_b{$bs}_w{$ws} = $&itm"
  echo "it_r_b{$bs}_w{$ws} = $&itr"
  echo "ilat_m_b{$bs}_w{$ws} = $&ilm"
  echo "isig_m_b{$bs}_w{$ws} = $&ism"
  echo "x_m_b{$bs}_w{$ws} = $&xm"
  echo "x_law_b{$bs}_w{$ws} = $&xlaw"
  echo "law_err_pct_of_it_b{$bs}_w{$ws} = $&err_pct"
  let const.itlist[$npt] = itm
  let tmp = $npt + 1
  set npt = "$&tmp"
end

* replica off: main at band 8, fine 2048
foreach j 0 1 2 3
  let bit = floor(8/2^$j) - 2*floor(8/2^($j+1))
  alter vcb$j dc = bit
end
foreach j 0 1 2 3 4 5 6 7 8 9 10 11
  let bit = floor(2048/2^$j) - 2*floor(2048/2^($j+1))
  alter vcm$j dc = bit
  alter vcr$j dc = bit
end
op
let on_ilm = i(vlm)
let on_ism = i(vsm)
let on_vref = v(iref)
let on_vc = v(xdac.vc)
let on_vf = v(xdac.vf)
let on_vcas = v(xdac.xm.vcas)
let on_icc = -i(vcc)
set cp = $curplot
setplot const
let on_ilm = 0
let on_ism = 0
let on_vref = 0
let on_vc = 0
let on_vf = 0
let on_vcas = 0
let on_icc = 0
let on_ir = 0
setplot $cp
let const.on_ilm = on_ilm
let const.on_ism = on_ism
let const.on_vref = on_vref
let const.on_vc = on_vc
let const.on_vf = on_vf
let const.on_vcas = on_vcas
let const.on_icc = on_icc
echo "icc_both_on = $&on_icc"
* compliance: outputs at 0.5 V and 1.3 V against 0.9 V
alter vlm dc = 0.5
alter vsm dc = 0.5
op
let il05 = i(vlm)
let is05 = i(vsm)
set cp = $curplot
setplot const
let il05 = 0
let is05 = 0
setplot $cp
let const.il05 = il05
let const.is05 = is05
alter vlm dc = 1.3
alter vsm dc = 1.3
op
let c1 = 100*abs(i(vlm) - const.il05)/const.on_ilm
let c2 = 100*abs(i(vsm) - const.is05)/const.on_ism
let c3 = 100*abs(const.on_ilm - const.il05)/const.on_ilm
let c4 = 100*abs(const.on_ism - const.is05)/const.on_ism
let compliance_pct = vecmax(vecmax(c1,c2),vecmax(c3,c4))
echo "compliance_ilat_pct = $&c1"
echo "compliance_isig_pct = $&c2"
echo "compliance_pct = $&compliance_pct"
alter vlm dc = 0.9
alter vsm dc = 0.9
* replica off
alter vcer dc = 0
op
let ir_off = i(vlr) + i(vsr)
let dm_ppm = 1e6*abs(i(vlm) - const.on_ilm)/const.on_ilm
let dms_ppm = 1e6*abs(i(vsm) - const.on_ism)/const.on_ism
let dvref_uv = 1e6*(v(iref) - const.on_vref)
let dvc_uv = 1e6*(v(xdac.vc) - const.on_vc)
let dvf_uv = 1e6*(v(xdac.vf) - const.on_vf)
let dvcas_uv = 1e6*(v(xdac.xm.vcas) - const.on_vcas)
let dicc_pct = 100*(-i(vcc) - const.on_icc)/const.on_icc
echo "replica_off_out_a = $&ir_off"
echo "ref_step_main_ilat_ppm = $&dm_ppm"
echo "ref_step_main_isig_ppm = $&dms_ppm"
echo "ref_step_iref_port_uv = $&dvref_uv"
echo "ref_step_vc_uv = $&dvc_uv"
echo "ref_step_vf_uv = $&dvf_uv"
echo "ref_step_vcas_uv = $&dvcas_uv"
echo "ref_step_icc_pct = $&dicc_pct"
* main off too
alter vcem dc = 0
op
let im_off = i(vlm) + i(vsm)
echo "main_off_out_a = $&im_off"
alter vcem dc = 1
alter vcer dc = 1

* all fine codes of the main at band 8 by superposition
* Every source is a long-L pMOS steered into summing nodes held by the output cascodes, so
* ilat(w) = ilat(0) - sum of bit j's own step - sum of the unary levels up to w >> 9, from
* 17 operating points in place of 4096. Eight direct codes check it (superpos_err_lsb).
set cp = $curplot
setplot const
let pu = vector(8)
let pd = vector(9)
setplot $cp
foreach j 0 1 2 3 4 5 6 7 8 9 10 11
  alter vcm$j dc = 0
end
op
let const.pu[0] = i(vlm)
let tmp = i(vlm) + i(vsm)
let const.itlist[$npt] = tmp
let tmp = $npt + 1
set npt = "$&tmp"
foreach j 0 1 2 3 4 5 6 7 8
  alter vcm$j dc = 1
  op
  let const.pd[$j] = const.pu[0] - i(vlm)
  alter vcm$j dc = 0
end
foreach u 1 2 3 4 5 6 7
  let b9 = floor($u/1) - 2*floor($u/2)
  let b10 = floor($u/2) - 2*floor($u/4)
  let b11 = floor($u/4) - 2*floor($u/8)
  alter vcm9 dc = b9
  alter vcm10 dc = b10
  alter vcm11 dc = b11
  op
  let const.pu[$u] = i(vlm)
  let tmp = i(vlm) + i(vsm)
  let const.itlist[$npt] = tmp
  let tmp = $npt + 1
  set npt = "$&tmp"
end
set cp = $curplot
setplot const
let code = vector(4096)
let pred = pu[0] + 0*code
foreach j 0 1 2 3 4 5 6 7 8
  let bj = floor(code/2^$j) - 2*floor(code/2^($j+1))
  let pred = pred - bj*pd[$j]
end
let du = pu[0,6] - pu[1,7]
foreach u 0 1 2 3 4 5 6
  let pred = pred - (code ge 512*($u+1))*du[$u]
end
let lsb = (pred[0] - pred[4095])/4095
let step = pred[0,4094] - pred[1,4095]
let step_min_lsb = vecmin(step)/lsb
let step_max_lsb = vecmax(step)/lsb
let dnl_min_lsb = step_min_lsb - 1
let dnl_max_lsb = step_max_lsb - 1
let inl = (pred - (pred[0] - code*lsb))/lsb
let inl_max_lsb = vecmax(abs(inl))
let lsb_na = 1e9*lsb
let lsb_nominal_na = 1e9*lsbn
let fine_fs_ratio = 4095*lsb/(4095*lsbn)
print dnl_min_lsb dnl_max_lsb step_min_lsb step_max_lsb inl_max_lsb lsb_na lsb_nominal_na fine_fs_ratio
setplot $cp
* superposition check at eight codes
set cp = $curplot
setplot const
let chk = vector(8)
let chk[0] = 511
let chk[1] = 512
let chk[2] = 1365
let chk[3] = 1535
let chk[4] = 2047
let chk[5] = 2730
let chk[6] = 3583
let chk[7] = 4095
let sperr = vector(8)
setplot $cp
foreach i 0 1 2 3 4 5 6 7
  let fw = const.chk[$i]
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11
    let bit = floor(fw/2^$j) - 2*floor(fw/2^($j+1))
    alter vcm$j dc = bit
  end
  op
  let fw = const.chk[$i]
  set idx = "$&fw"
  let const.sperr[$i] = (i(vlm) - const.pred[$idx])/const.lsb
  let tmp = i(vlm) + i(vsm)
  let const.itlist[$npt] = tmp
  let tmp = $npt + 1
  set npt = "$&tmp"
end
set cp = $curplot
setplot const
let superpos_err_lsb = vecmax(abs(sperr))
print superpos_err_lsb
let tmp = $npt - 1
set nlast = "$&tmp"
let itv = itlist[0,$nlast]
let it_spread_pct = 100*(vecmax(itv) - vecmin(itv))/mean(itv)
print it_spread_pct
.endc
.end
