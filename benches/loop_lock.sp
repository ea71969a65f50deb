* chetrack loop: lock from preset codes and a quarter-period phase error, then a fine-code step

.param fref=100e6 nn=32 t0={1/(nn*fref)}
.param band=8 fine_m=2048 fine_m2=2048 fine_r=2048 pw=2 inj=1
* The fine word steps 0.5 ns after the 36th reference edge, once its pulse has passed: the model's
* step run moves the word at an injection, and the two are compared edge for edge.
.param t1=12n ncyc=41 tcode={t1+35/fref+0.5n} tmax=10p tstop={t1+(ncyc-0.5)/fref}

* code bits
.param b0={floor(band/1) - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8) - 2*floor(band/16)}
.param ma0={floor(fine_m/1) - 2*floor(fine_m/2)} mb0={floor(fine_m2/1) - 2*floor(fine_m2/2)}
.param ma1={floor(fine_m/2) - 2*floor(fine_m/4)} mb1={floor(fine_m2/2) - 2*floor(fine_m2/4)}
.param ma2={floor(fine_m/4) - 2*floor(fine_m/8)} mb2={floor(fine_m2/4) - 2*floor(fine_m2/8)}
.param ma3={floor(fine_m/8) - 2*floor(fine_m/16)} mb3={floor(fine_m2/8) - 2*floor(fine_m2/16)}
.param ma4={floor(fine_m/16) - 2*floor(fine_m/32)} mb4={floor(fine_m2/16) - 2*floor(fine_m2/32)}
.param ma5={floor(fine_m/32) - 2*floor(fine_m/64)} mb5={floor(fine_m2/32) - 2*floor(fine_m2/64)}
.param ma6={floor(fine_m/64) - 2*floor(fine_m/128)} mb6={floor(fine_m2/64) - 2*floor(fine_m2/128)}
.param ma7={floor(fine_m/128) - 2*floor(fine_m/256)} mb7={floor(fine_m2/128) - 2*floor(fine_m2/256)}
.param ma8={floor(fine_m/256) - 2*floor(fine_m/512)} mb8={floor(fine_m2/256) - 2*floor(fine_m2/512)}
.param mat1={floor(fine_m/512) >= 1 ? 1 : 0} mbt1={floor(fine_m2/512) >= 1 ? 1 : 0}
.param mat2={floor(fine_m/512) >= 2 ? 1 : 0} mbt2={floor(fine_m2/512) >= 2 ? 1 : 0}
.param mat3={floor(fine_m/512) >= 3 ? 1 : 0} mbt3={floor(fine_m2/512) >= 3 ? 1 : 0}
.param mat4={floor(fine_m/512) >= 4 ? 1 : 0} mbt4={floor(fine_m2/512) >= 4 ? 1 : 0}
.param mat5={floor(fine_m/512) >= 5 ? 1 : 0} mbt5={floor(fine_m2/512) >= 5 ? 1 : 0}
.param mat6={floor(fine_m/512) >= 6 ? 1 : 0} mbt6={floor(fine_m2/512) >= 6 ? 1 : 0}
.param mat7={floor(fine_m/512) >= 7 ? 1 : 0} mbt7={floor(fine_m2/512) >= 7 ? 1 : 0}
.param r0={floor(fine_r/1) - 2*floor(fine_r/2)}
.param r1={floor(fine_r/2) - 2*floor(fine_r/4)}
.param r2={floor(fine_r/4) - 2*floor(fine_r/8)}
.param r3={floor(fine_r/8) - 2*floor(fine_r/16)}
.param r4={floor(fine_r/16) - 2*floor(fine_r/32)}
.param r5={floor(fine_r/32) - 2*floor(fine_r/64)}
.param r6={floor(fine_r/64) - 2*floor(fine_r/128)}
.param r7={floor(fine_r/128) - 2*floor(fine_r/256)}
.param r8={floor(fine_r/256) - 2*floor(fine_r/512)}
.param rt1={floor(fine_r/512) >= 1 ? 1 : 0}
.param rt2={floor(fine_r/512) >= 2 ? 1 : 0}
.param rt3={floor(fine_r/512) >= 3 ? 1 : 0}
.param rt4={floor(fine_r/512) >= 4 ? 1 : 0}
.param rt5={floor(fine_r/512) >= 5 ? 1 : 0}
.param rt6={floor(fine_r/512) >= 6 ? 1 : 0}
.param rt7={floor(fine_r/512) >= 7 ? 1 : 0}
.param pw0={pw - 2*floor(pw/2)} pw1={floor(pw/2)}

* supplies through the package
Vvcc vcc_pad 0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup vcc_pad vddl_pad vcc vddl vss vccr vssr supply

* reference through 50 ohm, referred to the chip's vss, first edge at t1
Vra ra vss PULSE(0 {vddl} {t1-50p} 100p 100p {0.5/fref-100p} {1/fref} {ncyc})
Rref ra refin 50

* static controls: logic outputs as 1 k ties to the chip's rails
.subckt tie n vddl vss params: v=0
Rh n vddl {v > 0.5 ? 1k : 1T}
Rl n vss {v > 0.5 ? 1T : 1k}
.ends tie
Xt_en_bias en_bias vddl vss tie v=1
Xt_en_main en_main vddl vss tie v=1
Xt_en_out en_out vddl vss tie v=1
Xt_inj_en inj_en vddl vss tie v={inj}
Xt_en_rep en_rep vddl vss tie v=0
Xt_en_mux en_mux vddl vss tie v=0
Xt_sel sel vddl vss tie v=0
Xt_en_pre en_pre vddl vss tie v=0
Xt_pw0 pw0 vddl vss tie v={pw0}
Xt_pw1 pw1 vddl vss tie v={pw1}
Xt_b0 b0 vddl vss tie v={b0}
Xt_b1 b1 vddl vss tie v={b1}
Xt_b2 b2 vddl vss tie v={b2}
Xt_b3 b3 vddl vss tie v={b3}
Xt_r0 r0 vddl vss tie v={r0}
Xt_r1 r1 vddl vss tie v={r1}
Xt_r2 r2 vddl vss tie v={r2}
Xt_r3 r3 vddl vss tie v={r3}
Xt_r4 r4 vddl vss tie v={r4}
Xt_r5 r5 vddl vss tie v={r5}
Xt_r6 r6 vddl vss tie v={r6}
Xt_r7 r7 vddl vss tie v={r7}
Xt_r8 r8 vddl vss tie v={r8}
Xt_rt1 rt1 vddl vss tie v={rt1}
Xt_rt2 rt2 vddl vss tie v={rt2}
Xt_rt3 rt3 vddl vss tie v={rt3}
Xt_rt4 rt4 vddl vss tie v={rt4}
Xt_rt5 rt5 vddl vss tie v={rt5}
Xt_rt6 rt6 vddl vss tie v={rt6}
Xt_rt7 rt7 vddl vss tie v={rt7}

* main fine word: lv inverters from the chip's rails, stepping at tcode
.subckt drv a y vddl vss
XMp y a vddl vddl sg13_lv_pmos w=2u l=0.13u
XMn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends drv
Vd_m0 dm0 vss PWL(0 {vddl*(1-ma0)} {tcode} {vddl*(1-ma0)} {tcode+50p} {vddl*(1-mb0)})
Xd_m0 dm0 m0 vddl vss drv
Vd_m1 dm1 vss PWL(0 {vddl*(1-ma1)} {tcode} {vddl*(1-ma1)} {tcode+50p} {vddl*(1-mb1)})
Xd_m1 dm1 m1 vddl vss drv
Vd_m2 dm2 vss PWL(0 {vddl*(1-ma2)} {tcode} {vddl*(1-ma2)} {tcode+50p} {vddl*(1-mb2)})
Xd_m2 dm2 m2 vddl vss drv
Vd_m3 dm3 vss PWL(0 {vddl*(1-ma3)} {tcode} {vddl*(1-ma3)} {tcode+50p} {vddl*(1-mb3)})
Xd_m3 dm3 m3 vddl vss drv
Vd_m4 dm4 vss PWL(0 {vddl*(1-ma4)} {tcode} {vddl*(1-ma4)} {tcode+50p} {vddl*(1-mb4)})
Xd_m4 dm4 m4 vddl vss drv
Vd_m5 dm5 vss PWL(0 {vddl*(1-ma5)} {tcode} {vddl*(1-ma5)} {tcode+50p} {vddl*(1-mb5)})
Xd_m5 dm5 m5 vddl vss drv
Vd_m6 dm6 vss PWL(0 {vddl*(1-ma6)} {tcode} {vddl*(1-ma6)} {tcode+50p} {vddl*(1-mb6)})
Xd_m6 dm6 m6 vddl vss drv
Vd_m7 dm7 vss PWL(0 {vddl*(1-ma7)} {tcode} {vddl*(1-ma7)} {tcode+50p} {vddl*(1-mb7)})
Xd_m7 dm7 m7 vddl vss drv
Vd_m8 dm8 vss PWL(0 {vddl*(1-ma8)} {tcode} {vddl*(1-ma8)} {tcode+50p} {vddl*(1-mb8)})
Xd_m8 dm8 m8 vddl vss drv
Vd_mt1 dmt1 vss PWL(0 {vddl*(1-mat1)} {tcode} {vddl*(1-mat1)} {tcode+50p} {vddl*(1-mbt1)})
Xd_mt1 dmt1 mt1 vddl vss drv
Vd_mt2 dmt2 vss PWL(0 {vddl*(1-mat2)} {tcode} {vddl*(1-mat2)} {tcode+50p} {vddl*(1-mbt2)})
Xd_mt2 dmt2 mt2 vddl vss drv
Vd_mt3 dmt3 vss PWL(0 {vddl*(1-mat3)} {tcode} {vddl*(1-mat3)} {tcode+50p} {vddl*(1-mbt3)})
Xd_mt3 dmt3 mt3 vddl vss drv
Vd_mt4 dmt4 vss PWL(0 {vddl*(1-mat4)} {tcode} {vddl*(1-mat4)} {tcode+50p} {vddl*(1-mbt4)})
Xd_mt4 dmt4 mt4 vddl vss drv
Vd_mt5 dmt5 vss PWL(0 {vddl*(1-mat5)} {tcode} {vddl*(1-mat5)} {tcode+50p} {vddl*(1-mbt5)})
Xd_mt5 dmt5 mt5 vddl vss drv
Vd_mt6 dmt6 vss PWL(0 {vddl*(1-mat6)} {tcode} {vddl*(1-mat6)} {tcode+50p} {vddl*(1-mbt6)})
Xd_mt6 dmt6 mt6 vddl vss drv
Vd_mt7 dmt7 vss PWL(0 {vddl*(1-mat7)} {tcode} {vddl*(1-mat7)} {tcode+50p} {vddl*(1-mbt7)})
Xd_mt7 dmt7 mt7 vddl vss drv

Xtop vcc vddl vss vccr vssr refin outp outn div ref en_bias en_main en_rep en_mux sel en_pre en_out inj_en pw0 pw1
+ b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7 chetrack_analog
Clp outp vss 100f
Cln outn vss 100f

.option method=trap klu
.save v(outp) v(outn) v(vss) v(ref) v(xtop.oap_m) v(xtop.oan_m) i(vvcc) i(vvddl)
.tran {tmax} {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(outp) v(outn) v(vss) v(ref) v(xtop.oap_m) v(xtop.oan_m)
.endc
