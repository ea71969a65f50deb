* chetrack main ring injected at N = 32, its own blocks only

.param band=8 fine=2048 pw=0 tmax=12.5p tstop=100n

* supplies through the package
Vvcc vcc_pad 0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup vcc_pad vddl_pad vcc vddl vss vccr vssr supply

* reference from a 50 ohm source off chip
* The source Vra (ra to vss) and the input of inj_en's inverter (dinj) are PWL sources written by
* the bench into inject_schedule.sp in the run folder, since the reference's period changes
* between segments.
.include inject_schedule.sp
Rref ra refin 50

* static controls: logic outputs as 1 k ties to the chip's rails
.subckt tie n vddl vss params: v=0
Rh n vddl {v > 0.5 ? 1k : 1T}
Rl n vss {v > 0.5 ? 1T : 1k}
.ends tie
.param pw0={pw - 2*floor(pw/2)} pw1={floor(pw/2)}
.param b0={floor(band/1) - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8) - 2*floor(band/16)}
Xt_en_bias en_bias vddl vss tie v=1
Xt_en_main en_main vddl vss tie v=1
Xt_en_out en_out vddl vss tie v=1
Xt_en_rep en_rep vddl vss tie v=0
Xt_en_mux en_mux vddl vss tie v=0
Xt_sel sel vddl vss tie v=0
Xt_pw0 pw0 vddl vss tie v={pw0}
Xt_pw1 pw1 vddl vss tie v={pw1}
Xt_b0 b0 vddl vss tie v={b0}
Xt_b1 b1 vddl vss tie v={b1}
Xt_b2 b2 vddl vss tie v={b2}
Xt_b3 b3 vddl vss tie v={b3}

* fine words, the replica's held at 0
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
Xt_r0 r0 vddl vss tie v=0
Xt_r1 r1 vddl vss tie v=0
Xt_r2 r2 vddl vss tie v=0
Xt_r3 r3 vddl vss tie v=0
Xt_r4 r4 vddl vss tie v=0
Xt_r5 r5 vddl vss tie v=0
Xt_r6 r6 vddl vss tie v=0
Xt_r7 r7 vddl vss tie v=0
Xt_r8 r8 vddl vss tie v=0
Xt_rt1 rt1 vddl vss tie v=0
Xt_rt2 rt2 vddl vss tie v=0
Xt_rt3 rt3 vddl vss tie v=0
Xt_rt4 rt4 vddl vss tie v=0
Xt_rt5 rt5 vddl vss tie v=0
Xt_rt6 rt6 vddl vss tie v=0
Xt_rt7 rt7 vddl vss tie v=0

* inj_en from an lv inverter on the chip's rails
XMip inj_en dinj vddl vddl sg13_lv_pmos w=2u l=0.13u
XMin inj_en dinj vss vss sg13_lv_nmos w=1u l=0.13u

* the main ring's blocks, wired and loaded as in top/chetrack_analog.sp
Xbias vcc vddl vss en_bias iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg bias
Xdac vcc vddl vss iref b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7 isig_m ilat_m isig_r ilat_r dac
Xref vddl vss vddl refin ref refbuf
Cwref ref vss 20f
Xpg vddl vss ref inj_en pw0 pw1 inj pulsegen
Cwinj inj vss 3f
Xmain vcc vddl vss isig_m ilat_m ib_rm en_main inj oap_m oan_m obp_m obn_m ring
Cwam1 oap_m vss 8f
Cwam2 oan_m vss 8f
Cwbm1 obp_m vss 6f
Cwbm2 obn_m vss 6f
Xmux vccr vddl vssr ib_mux en_mux sel oap_m oan_m vssr vssr mp mn mux
Cwm1 mp vssr 8f
Cwm2 mn vssr 8f
Xout vcc vddl vss ib_buf en_out obp_m obn_m outp outn outbuf
Clp outp vss 100f
Cln outn vss 100f

* what the absent blocks leave: the replica's DAC outputs into its input diodes, and the bias
* lines of the replica and the prescaler into one diode each
XMrs isig_r isig_r rs vss sg13_hv_nmos w=72u l=4u
XRrs rs vss vss rppd w=4u l=14.4u
XMrl ilat_r ilat_r rl vss sg13_hv_nmos w=72u l=4u
XRrl rl vss vss rppd w=4u l=14.4u
XMrb ib_rr ib_rr vss vss sg13_hv_nmos w=4u l=1u
XMpb ib_pre ib_pre vssr vssr sg13_hv_nmos w=4u l=1u

.option method=trap klu
.save v(outp) v(outn) v(obp_m) v(obn_m)
.tran {tmax} {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
wrdata inject_ring.dat v(obp_m) v(obn_m) v(outp) v(outn)
.endc
