* chetrack rings at a fixed code: bias, DAC and both rings (the replica on with rep=1), the mux as their load

.param band=8 fine=2048 rep=0 tmax=6p tstop=18n

.param b0={floor(band/1) - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8) - 2*floor(band/16)}
.param f0={floor(fine/1) - 2*floor(fine/2)}
.param f1={floor(fine/2) - 2*floor(fine/4)}
.param f2={floor(fine/4) - 2*floor(fine/8)}
.param f3={floor(fine/8) - 2*floor(fine/16)}
.param f4={floor(fine/16) - 2*floor(fine/32)}
.param f5={floor(fine/32) - 2*floor(fine/64)}
.param f6={floor(fine/64) - 2*floor(fine/128)}
.param f7={floor(fine/128) - 2*floor(fine/256)}
.param f8={floor(fine/256) - 2*floor(fine/512)}
.param ft1={floor(fine/512) >= 1 ? 1 : 0}
.param ft2={floor(fine/512) >= 2 ? 1 : 0}
.param ft3={floor(fine/512) >= 3 ? 1 : 0}
.param ft4={floor(fine/512) >= 4 ? 1 : 0}
.param ft5={floor(fine/512) >= 5 ? 1 : 0}
.param ft6={floor(fine/512) >= 6 ? 1 : 0}
.param ft7={floor(fine/512) >= 7 ? 1 : 0}

* supplies through the package
Vvcc vcc_pad 0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup vcc_pad vddl_pad vcc vddl vss vccr vssr supply

* logic outputs as 1 k ties to the chip's rails
.subckt tie n vddl vss params: v=0
Rh n vddl {v > 0.5 ? 1k : 1T}
Rl n vss {v > 0.5 ? 1T : 1k}
.ends tie
Xt_en_bias en_bias vddl vss tie v=1
Xt_en_m en_m vddl vss tie v=1
Xt_en_r en_r vddl vss tie v={rep}
Xt_en_mux en_mux vddl vss tie v=0
Xt_sel sel vddl vss tie v=0
Xt_b0 b0 vddl vss tie v={b0}
Xt_b1 b1 vddl vss tie v={b1}
Xt_b2 b2 vddl vss tie v={b2}
Xt_b3 b3 vddl vss tie v={b3}
Xt_m0 m0 vddl vss tie v={f0}
Xt_m1 m1 vddl vss tie v={f1}
Xt_m2 m2 vddl vss tie v={f2}
Xt_m3 m3 vddl vss tie v={f3}
Xt_m4 m4 vddl vss tie v={f4}
Xt_m5 m5 vddl vss tie v={f5}
Xt_m6 m6 vddl vss tie v={f6}
Xt_m7 m7 vddl vss tie v={f7}
Xt_m8 m8 vddl vss tie v={f8}
Xt_mt1 mt1 vddl vss tie v={ft1}
Xt_mt2 mt2 vddl vss tie v={ft2}
Xt_mt3 mt3 vddl vss tie v={ft3}
Xt_mt4 mt4 vddl vss tie v={ft4}
Xt_mt5 mt5 vddl vss tie v={ft5}
Xt_mt6 mt6 vddl vss tie v={ft6}
Xt_mt7 mt7 vddl vss tie v={ft7}
Xt_r0 r0 vddl vss tie v={f0}
Xt_r1 r1 vddl vss tie v={f1}
Xt_r2 r2 vddl vss tie v={f2}
Xt_r3 r3 vddl vss tie v={f3}
Xt_r4 r4 vddl vss tie v={f4}
Xt_r5 r5 vddl vss tie v={f5}
Xt_r6 r6 vddl vss tie v={f6}
Xt_r7 r7 vddl vss tie v={f7}
Xt_r8 r8 vddl vss tie v={f8}
Xt_rt1 rt1 vddl vss tie v={ft1}
Xt_rt2 rt2 vddl vss tie v={ft2}
Xt_rt3 rt3 vddl vss tie v={ft3}
Xt_rt4 rt4 vddl vss tie v={ft4}
Xt_rt5 rt5 vddl vss tie v={ft5}
Xt_rt6 rt6 vddl vss tie v={ft6}
Xt_rt7 rt7 vddl vss tie v={ft7}

Xbias vcc vddl vss en_bias iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg bias
Xdac vcc vddl vss iref b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7 isig_m ilat_m isig_r ilat_r dac
Xmain vcc vddl vss isig_m ilat_m ib_rm en_m vss oap_m oan_m obp_m obn_m ring
Xrep vcc vddl vss isig_r ilat_r ib_rr en_r vss oap_r oan_r obp_r obn_r ring
Xmux vcc vddl vss ib_mux en_mux sel oap_m oan_m oap_r oan_r mp mn mux
* loads and wires as in the top
Cmp mp vss 20f
Cmn mn vss 20f
Cwam1 oap_m vss 8f
Cwam2 oan_m vss 8f
Cwar1 oap_r vss 8f
Cwar2 oan_r vss 8f
Cwbm1 obp_m vss 26f
Cwbm2 obn_m vss 26f
Cwbr1 obp_r vss 26f
Cwbr2 obn_r vss 26f
* the prescaler's and the output buffer's bias inputs
XMlp ib_pre ib_pre vss vss sg13_hv_nmos w=4u l=1u
XMlb ib_buf ib_buf vss vss sg13_hv_nmos w=4u l=1u

.option method=trap klu
.save v(oap_m) v(oan_m) v(oap_r) v(oan_r) i(vvcc)
