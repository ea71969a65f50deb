* chetrack replica beside the locked main, mux and prescaler on the replica

.param band=8 fine_m=2048 fine_r=2048 pw=0 tmax=12.5p tstop=100n

* supplies through the package
Vvcc vcc_pad 0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup vcc_pad vddl_pad vcc vddl vss vccr vssr supply

* reference from a 50 ohm source off chip
* The source Vra (ra to vss) is a PWL source written by the bench into inject_schedule.sp in the
* run folder, since the reference's period changes between segments.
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
Xt_inj_en inj_en vddl vss tie v=1
Xt_en_rep en_rep vddl vss tie v=1
Xt_en_mux en_mux vddl vss tie v=1
Xt_sel sel vddl vss tie v=1
Xt_en_pre en_pre vddl vss tie v=1
Xt_pw0 pw0 vddl vss tie v={pw0}
Xt_pw1 pw1 vddl vss tie v={pw1}
Xt_b0 b0 vddl vss tie v={b0}
Xt_b1 b1 vddl vss tie v={b1}
Xt_b2 b2 vddl vss tie v={b2}
Xt_b3 b3 vddl vss tie v={b3}

* fine words
.param m0v={floor(fine_m/1) - 2*floor(fine_m/2)}
.param m1v={floor(fine_m/2) - 2*floor(fine_m/4)}
.param m2v={floor(fine_m/4) - 2*floor(fine_m/8)}
.param m3v={floor(fine_m/8) - 2*floor(fine_m/16)}
.param m4v={floor(fine_m/16) - 2*floor(fine_m/32)}
.param m5v={floor(fine_m/32) - 2*floor(fine_m/64)}
.param m6v={floor(fine_m/64) - 2*floor(fine_m/128)}
.param m7v={floor(fine_m/128) - 2*floor(fine_m/256)}
.param m8v={floor(fine_m/256) - 2*floor(fine_m/512)}
.param mt1v={floor(fine_m/512) >= 1 ? 1 : 0}
.param mt2v={floor(fine_m/512) >= 2 ? 1 : 0}
.param mt3v={floor(fine_m/512) >= 3 ? 1 : 0}
.param mt4v={floor(fine_m/512) >= 4 ? 1 : 0}
.param mt5v={floor(fine_m/512) >= 5 ? 1 : 0}
.param mt6v={floor(fine_m/512) >= 6 ? 1 : 0}
.param mt7v={floor(fine_m/512) >= 7 ? 1 : 0}
.param r0v={floor(fine_r/1) - 2*floor(fine_r/2)}
.param r1v={floor(fine_r/2) - 2*floor(fine_r/4)}
.param r2v={floor(fine_r/4) - 2*floor(fine_r/8)}
.param r3v={floor(fine_r/8) - 2*floor(fine_r/16)}
.param r4v={floor(fine_r/16) - 2*floor(fine_r/32)}
.param r5v={floor(fine_r/32) - 2*floor(fine_r/64)}
.param r6v={floor(fine_r/64) - 2*floor(fine_r/128)}
.param r7v={floor(fine_r/128) - 2*floor(fine_r/256)}
.param r8v={floor(fine_r/256) - 2*floor(fine_r/512)}
.param rt1v={floor(fine_r/512) >= 1 ? 1 : 0}
.param rt2v={floor(fine_r/512) >= 2 ? 1 : 0}
.param rt3v={floor(fine_r/512) >= 3 ? 1 : 0}
.param rt4v={floor(fine_r/512) >= 4 ? 1 : 0}
.param rt5v={floor(fine_r/512) >= 5 ? 1 : 0}
.param rt6v={floor(fine_r/512) >= 6 ? 1 : 0}
.param rt7v={floor(fine_r/512) >= 7 ? 1 : 0}
Xt_m0 m0 vddl vss tie v={m0v}
Xt_m1 m1 vddl vss tie v={m1v}
Xt_m2 m2 vddl vss tie v={m2v}
Xt_m3 m3 vddl vss tie v={m3v}
Xt_m4 m4 vddl vss tie v={m4v}
Xt_m5 m5 vddl vss tie v={m5v}
Xt_m6 m6 vddl vss tie v={m6v}
Xt_m7 m7 vddl vss tie v={m7v}
Xt_m8 m8 vddl vss tie v={m8v}
Xt_mt1 mt1 vddl vss tie v={mt1v}
Xt_mt2 mt2 vddl vss tie v={mt2v}
Xt_mt3 mt3 vddl vss tie v={mt3v}
Xt_mt4 mt4 vddl vss tie v={mt4v}
Xt_mt5 mt5 vddl vss tie v={mt5v}
Xt_mt6 mt6 vddl vss tie v={mt6v}
Xt_mt7 mt7 vddl vss tie v={mt7v}
Xt_r0 r0 vddl vss tie v={r0v}
Xt_r1 r1 vddl vss tie v={r1v}
Xt_r2 r2 vddl vss tie v={r2v}
Xt_r3 r3 vddl vss tie v={r3v}
Xt_r4 r4 vddl vss tie v={r4v}
Xt_r5 r5 vddl vss tie v={r5v}
Xt_r6 r6 vddl vss tie v={r6v}
Xt_r7 r7 vddl vss tie v={r7v}
Xt_r8 r8 vddl vss tie v={r8v}
Xt_rt1 rt1 vddl vss tie v={rt1v}
Xt_rt2 rt2 vddl vss tie v={rt2v}
Xt_rt3 rt3 vddl vss tie v={rt3v}
Xt_rt4 rt4 vddl vss tie v={rt4v}
Xt_rt5 rt5 vddl vss tie v={rt5v}
Xt_rt6 rt6 vddl vss tie v={rt6v}
Xt_rt7 rt7 vddl vss tie v={rt7v}

Xtop vcc vddl vss vccr vssr refin outp outn div ref en_bias en_main en_rep en_mux sel en_pre en_out inj_en pw0 pw1
+ b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7 chetrack_analog
Clp outp vss 100f
Cln outn vss 100f

.option method=trap klu
.save v(xtop.obp_m) v(xtop.obn_m) v(xtop.oap_r) v(xtop.oan_r)
.tran {tmax} {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
wrdata inject_top.dat v(xtop.obp_m) v(xtop.obn_m) v(xtop.oap_r) v(xtop.oan_r)
.endc
