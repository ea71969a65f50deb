* chetrack main ring on the bias and DAC: a fine-code step of the main's word at tcode
.param band=8 fine=2048 fine2=2048 tcode=14n tmax=12.5p tstop=54n

* code bits
.param b0={floor(band/1) - 2*floor(band/2)}
.param b1={floor(band/2) - 2*floor(band/4)}
.param b2={floor(band/4) - 2*floor(band/8)}
.param b3={floor(band/8) - 2*floor(band/16)}
.param fa0={floor(fine/1) - 2*floor(fine/2)} fb0={floor(fine2/1) - 2*floor(fine2/2)}
.param fa1={floor(fine/2) - 2*floor(fine/4)} fb1={floor(fine2/2) - 2*floor(fine2/4)}
.param fa2={floor(fine/4) - 2*floor(fine/8)} fb2={floor(fine2/4) - 2*floor(fine2/8)}
.param fa3={floor(fine/8) - 2*floor(fine/16)} fb3={floor(fine2/8) - 2*floor(fine2/16)}
.param fa4={floor(fine/16) - 2*floor(fine/32)} fb4={floor(fine2/16) - 2*floor(fine2/32)}
.param fa5={floor(fine/32) - 2*floor(fine/64)} fb5={floor(fine2/32) - 2*floor(fine2/64)}
.param fa6={floor(fine/64) - 2*floor(fine/128)} fb6={floor(fine2/64) - 2*floor(fine2/128)}
.param fa7={floor(fine/128) - 2*floor(fine/256)} fb7={floor(fine2/128) - 2*floor(fine2/256)}
.param fa8={floor(fine/256) - 2*floor(fine/512)} fb8={floor(fine2/256) - 2*floor(fine2/512)}
.param fat1={floor(fine/512) >= 1 ? 1 : 0} fbt1={floor(fine2/512) >= 1 ? 1 : 0}
.param fat2={floor(fine/512) >= 2 ? 1 : 0} fbt2={floor(fine2/512) >= 2 ? 1 : 0}
.param fat3={floor(fine/512) >= 3 ? 1 : 0} fbt3={floor(fine2/512) >= 3 ? 1 : 0}
.param fat4={floor(fine/512) >= 4 ? 1 : 0} fbt4={floor(fine2/512) >= 4 ? 1 : 0}
.param fat5={floor(fine/512) >= 5 ? 1 : 0} fbt5={floor(fine2/512) >= 5 ? 1 : 0}
.param fat6={floor(fine/512) >= 6 ? 1 : 0} fbt6={floor(fine2/512) >= 6 ? 1 : 0}
.param fat7={floor(fine/512) >= 7 ? 1 : 0} fbt7={floor(fine2/512) >= 7 ? 1 : 0}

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
Xt_en_r en_r vddl vss tie v=0
Xt_en_mux en_mux vddl vss tie v=0
Xt_sel sel vddl vss tie v=0
Xt_b0 b0 vddl vss tie v={b0}
Xt_b1 b1 vddl vss tie v={b1}
Xt_b2 b2 vddl vss tie v={b2}
Xt_b3 b3 vddl vss tie v={b3}
Xt_r0 r0 vddl vss tie v={fa0}
Xt_r1 r1 vddl vss tie v={fa1}
Xt_r2 r2 vddl vss tie v={fa2}
Xt_r3 r3 vddl vss tie v={fa3}
Xt_r4 r4 vddl vss tie v={fa4}
Xt_r5 r5 vddl vss tie v={fa5}
Xt_r6 r6 vddl vss tie v={fa6}
Xt_r7 r7 vddl vss tie v={fa7}
Xt_r8 r8 vddl vss tie v={fa8}
Xt_rt1 rt1 vddl vss tie v={fat1}
Xt_rt2 rt2 vddl vss tie v={fat2}
Xt_rt3 rt3 vddl vss tie v={fat3}
Xt_rt4 rt4 vddl vss tie v={fat4}
Xt_rt5 rt5 vddl vss tie v={fat5}
Xt_rt6 rt6 vddl vss tie v={fat6}
Xt_rt7 rt7 vddl vss tie v={fat7}

* main fine word: lv inverters from the chip's rails, stepping at tcode
.subckt drv a y vddl vss
XMp y a vddl vddl sg13_lv_pmos w=2u l=0.13u
XMn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends drv
Vd_m0 dm0 vss PWL(0 {vddl*(1-fa0)} {tcode} {vddl*(1-fa0)} {tcode+50p} {vddl*(1-fb0)})
Xd_m0 dm0 m0 vddl vss drv
Vd_m1 dm1 vss PWL(0 {vddl*(1-fa1)} {tcode} {vddl*(1-fa1)} {tcode+50p} {vddl*(1-fb1)})
Xd_m1 dm1 m1 vddl vss drv
Vd_m2 dm2 vss PWL(0 {vddl*(1-fa2)} {tcode} {vddl*(1-fa2)} {tcode+50p} {vddl*(1-fb2)})
Xd_m2 dm2 m2 vddl vss drv
Vd_m3 dm3 vss PWL(0 {vddl*(1-fa3)} {tcode} {vddl*(1-fa3)} {tcode+50p} {vddl*(1-fb3)})
Xd_m3 dm3 m3 vddl vss drv
Vd_m4 dm4 vss PWL(0 {vddl*(1-fa4)} {tcode} {vddl*(1-fa4)} {tcode+50p} {vddl*(1-fb4)})
Xd_m4 dm4 m4 vddl vss drv
Vd_m5 dm5 vss PWL(0 {vddl*(1-fa5)} {tcode} {vddl*(1-fa5)} {tcode+50p} {vddl*(1-fb5)})
Xd_m5 dm5 m5 vddl vss drv
Vd_m6 dm6 vss PWL(0 {vddl*(1-fa6)} {tcode} {vddl*(1-fa6)} {tcode+50p} {vddl*(1-fb6)})
Xd_m6 dm6 m6 vddl vss drv
Vd_m7 dm7 vss PWL(0 {vddl*(1-fa7)} {tcode} {vddl*(1-fa7)} {tcode+50p} {vddl*(1-fb7)})
Xd_m7 dm7 m7 vddl vss drv
Vd_m8 dm8 vss PWL(0 {vddl*(1-fa8)} {tcode} {vddl*(1-fa8)} {tcode+50p} {vddl*(1-fb8)})
Xd_m8 dm8 m8 vddl vss drv
Vd_mt1 dmt1 vss PWL(0 {vddl*(1-fat1)} {tcode} {vddl*(1-fat1)} {tcode+50p} {vddl*(1-fbt1)})
Xd_mt1 dmt1 mt1 vddl vss drv
Vd_mt2 dmt2 vss PWL(0 {vddl*(1-fat2)} {tcode} {vddl*(1-fat2)} {tcode+50p} {vddl*(1-fbt2)})
Xd_mt2 dmt2 mt2 vddl vss drv
Vd_mt3 dmt3 vss PWL(0 {vddl*(1-fat3)} {tcode} {vddl*(1-fat3)} {tcode+50p} {vddl*(1-fbt3)})
Xd_mt3 dmt3 mt3 vddl vss drv
Vd_mt4 dmt4 vss PWL(0 {vddl*(1-fat4)} {tcode} {vddl*(1-fat4)} {tcode+50p} {vddl*(1-fbt4)})
Xd_mt4 dmt4 mt4 vddl vss drv
Vd_mt5 dmt5 vss PWL(0 {vddl*(1-fat5)} {tcode} {vddl*(1-fat5)} {tcode+50p} {vddl*(1-fbt5)})
Xd_mt5 dmt5 mt5 vddl vss drv
Vd_mt6 dmt6 vss PWL(0 {vddl*(1-fat6)} {tcode} {vddl*(1-fat6)} {tcode+50p} {vddl*(1-fbt6)})
Xd_mt6 dmt6 mt6 vddl vss drv
Vd_mt7 dmt7 vss PWL(0 {vddl*(1-fat7)} {tcode} {vddl*(1-fat7)} {tcode+50p} {vddl*(1-fbt7)})
Xd_mt7 dmt7 mt7 vddl vss drv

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
.save v(oap_m) v(oan_m)
.tran {tmax} {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
wrdata ring_step.dat v(oap_m) v(oan_m)
.endc
