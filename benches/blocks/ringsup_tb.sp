* ringsup_tb: supply pushing of the main ring at a fixed code

.include ../../cells/bias.sp
.include ../../cells/dac.sp
.include ../../cells/ring.sp
.include ../../cells/mux.sp
.include ../../cells/outbuf.sp
.include ../../cells/prescaler.sp
.include ../../top/chetrack_analog.sp

* code near 3.2 GHz: tt 8/2771, slow 11/3132, fast 6/2530, cold 9/2891
.param band=8 word=2771

Vvcc vcc_pad 0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup vcc_pad vddl_pad vcc vddl vss vccr vssr supply

* code bits from the chip's own vss through 1 k
.param b0v={vddl*(band-2*floor(band/2))} b1v={vddl*(floor(band/2)-2*floor(band/4))}
.param b2v={vddl*(floor(band/4)-2*floor(band/8))} b3v={vddl*(floor(band/8)-2*floor(band/16))}
Vb0 sb0 vss {b0v}
Vb1 sb1 vss {b1v}
Vb2 sb2 vss {b2v}
Vb3 sb3 vss {b3v}
Rb0 sb0 b0 1k
Rb1 sb1 b1 1k
Rb2 sb2 b2 1k
Rb3 sb3 b3 1k
.param m0v={vddl*(floor(word/1)-2*floor(word/2))} m1v={vddl*(floor(word/2)-2*floor(word/4))}
.param m2v={vddl*(floor(word/4)-2*floor(word/8))} m3v={vddl*(floor(word/8)-2*floor(word/16))}
.param m4v={vddl*(floor(word/16)-2*floor(word/32))} m5v={vddl*(floor(word/32)-2*floor(word/64))}
.param m6v={vddl*(floor(word/64)-2*floor(word/128))} m7v={vddl*(floor(word/128)-2*floor(word/256))}
.param m8v={vddl*(floor(word/256)-2*floor(word/512))}
.param mt1v={floor(word/512) >= 1 ? vddl : 0}
.param mt2v={floor(word/512) >= 2 ? vddl : 0}
.param mt3v={floor(word/512) >= 3 ? vddl : 0}
.param mt4v={floor(word/512) >= 4 ? vddl : 0}
.param mt5v={floor(word/512) >= 5 ? vddl : 0}
.param mt6v={floor(word/512) >= 6 ? vddl : 0}
.param mt7v={floor(word/512) >= 7 ? vddl : 0}
Vm0 sm0 vss {m0v}
Vm1 sm1 vss {m1v}
Vm2 sm2 vss {m2v}
Vm3 sm3 vss {m3v}
Vm4 sm4 vss {m4v}
Vm5 sm5 vss {m5v}
Vm6 sm6 vss {m6v}
Vm7 sm7 vss {m7v}
Vm8 sm8 vss {m8v}
Vmt1 smt1 vss {mt1v}
Vmt2 smt2 vss {mt2v}
Vmt3 smt3 vss {mt3v}
Vmt4 smt4 vss {mt4v}
Vmt5 smt5 vss {mt5v}
Vmt6 smt6 vss {mt6v}
Vmt7 smt7 vss {mt7v}
Rm0 sm0 m0 1k
Rm1 sm1 m1 1k
Rm2 sm2 m2 1k
Rm3 sm3 m3 1k
Rm4 sm4 m4 1k
Rm5 sm5 m5 1k
Rm6 sm6 m6 1k
Rm7 sm7 m7 1k
Rm8 sm8 m8 1k
Rmt1 smt1 mt1 1k
Rmt2 smt2 mt2 1k
Rmt3 smt3 mt3 1k
Rmt4 smt4 mt4 1k
Rmt5 smt5 mt5 1k
Rmt6 smt6 mt6 1k
Rmt7 smt7 mt7 1k
Ven sen vss {vddl}
Ren sen en 1k

* bias and DAC, the replica's outputs off into diode loads
Xbias vcc vddl vss en iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg bias
Xdac vcc vddl vss iref b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss isig ilat isig_r ilat_r dac
XMr1 isig_r isig_r vss vss sg13_hv_nmos w=10u l=0.5u
XMr2 ilat_r ilat_r vss vss sg13_hv_nmos w=10u l=0.5u
XMr3 ib_rr ib_rr vss vss sg13_hv_nmos w=4u l=1u

* main ring, injection off, and its next stages (mux and prescaler off, as in lock)
XR vcc vddl vss isig ilat ib_rm en vss oap oan obp obn ring
Xmux vcc vddl vss ib_mux vss vss oap oan vcc vcc mp mn mux
Xpre vcc vddl vss ib_pre vss mp mn div prescaler
Cwa1 oap vss 8f ; wire estimates as in the top
Cwa2 oan vss 8f
Cwm1 mp vss 8f
Cwm2 mn vss 8f
Cwdiv div vss 15f
Xout vcc vddl vss ib_buf en obp obn outp outn outbuf
Cwb1 obp vss 6f
Cwb2 obn vss 6f
Cop outp vss 100f
Con outn vss 100f

.option method=trap

.control
set num_threads=1
set noaskquit
let vnom = @vvcc[dc]
let dv = 0.05
let fv = vector(3)
let k = 0
while k < 3
  let vk = vnom + (k - 1)*dv
  alter vvcc dc = $&vk
  tran 2p 18n 0 6p
  let vd = v(oap) - v(oan)
  meas tran t1 when vd=0 rise=1 td=12n
  meas tran t2 when vd=0 rise=2 td=12n
  meas tran tl when vd=0 rise=LAST
  let nc = floor((tl - t1)/(t2 - t1) + 0.5)
  let fv[k] = nc/(tl - t1)
  let k = k + 1
end
let flo = fv[0]/1e9
let fnom = fv[1]/1e9
let fhi = fv[2]/1e9
let push = (fv[2] - fv[0])/fv[1]/(2*dv*1e3)*1e6
echo "f_low_ghz = $&flo"
echo "f_nom_ghz = $&fnom"
echo "f_high_ghz = $&fhi"
echo "pushing_ppm_mv = $&push"
.endc

.end
