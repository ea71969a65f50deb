* chetrack bias and DAC from en_bias low: the rings' input currents as the bias enable rises
.param ton=1u tstop=100u tmax=100n

* supplies through the package
Vvcc vcc_pad 0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup vcc_pad vddl_pad vcc vddl vss vccr vssr supply

* band 8, the main's word 4095 and the replica's 0
* Every fine sink then carries its current into the main's isig and the replica's ilat, so the
* two rings' difference is the fine part alone.
.subckt tie n vddl vss params: v=0
Rh n vddl {v > 0.5 ? 1k : 1T}
Rl n vss {v > 0.5 ? 1T : 1k}
.ends tie
Xt_b0 b0 vddl vss tie v=0
Xt_b1 b1 vddl vss tie v=0
Xt_b2 b2 vddl vss tie v=0
Xt_b3 b3 vddl vss tie v=1
Xt_m0 m0 vddl vss tie v=1
Xt_m1 m1 vddl vss tie v=1
Xt_m2 m2 vddl vss tie v=1
Xt_m3 m3 vddl vss tie v=1
Xt_m4 m4 vddl vss tie v=1
Xt_m5 m5 vddl vss tie v=1
Xt_m6 m6 vddl vss tie v=1
Xt_m7 m7 vddl vss tie v=1
Xt_m8 m8 vddl vss tie v=1
Xt_mt1 mt1 vddl vss tie v=1
Xt_mt2 mt2 vddl vss tie v=1
Xt_mt3 mt3 vddl vss tie v=1
Xt_mt4 mt4 vddl vss tie v=1
Xt_mt5 mt5 vddl vss tie v=1
Xt_mt6 mt6 vddl vss tie v=1
Xt_mt7 mt7 vddl vss tie v=1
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

* en_bias from a logic output: an lv inverter on the chip's rails and its wire
.subckt drv a y vddl vss
XMp y a vddl vddl sg13_lv_pmos w=2u l=0.13u
XMn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends drv
Ven en_in vss PWL(0 {vddl} {ton} {vddl} {ton+50p} 0)
Xen en_in en_bias vddl vss drv
Cwen en_bias vss 10f

Xbias vcc vddl vss en_bias iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg bias
Xdac vcc vddl vss iref b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7 isig_m ilat_m isig_r ilat_r dac

* each port into the ring's own input: its diode, filter gate and the twenty tail mirrors
.subckt ringport p vss
XMd p p d vss sg13_hv_nmos w=72u l=4u
XRd d vss vss rppd w=4u l=14.4u
XCd vss p vss vss sg13_hv_nmos w=10u l=5u
XMt t p s vss sg13_hv_nmos w=20u l=1u m=20
XRt s vss vss rppd w=4u l=14.4u m=20
Vt t vss 0.7
.ends ringport
Vsm isig_m psm 0
Vlm ilat_m plm 0
Vsr isig_r psr 0
Vlr ilat_r plr 0
Xpsm psm vss ringport
Xplm plm vss ringport
Xpsr psr vss ringport
Xplr plr vss ringport

* the other consumers of the bias
XMlm ib_rm ib_rm vss vss sg13_hv_nmos w=4u l=1u
XMlr ib_rr ib_rr vss vss sg13_hv_nmos w=4u l=1u
XMlx ib_mux ib_mux vss vss sg13_hv_nmos w=4u l=1u
XMlp ib_pre ib_pre vss vss sg13_hv_nmos w=4u l=1u
XMlb ib_buf ib_buf vss vss sg13_hv_nmos w=4u l=1u
Cvbg vbg vss 10f

* A fine LSB is 3e-5 of a port's current, so the tolerances are tight; with en low, nodes held
* only by leakage get a DC path from rshunt.
.option method=gear reltol=1e-5 abstol=1e-14 rshunt=1e12
.tran {tmax} {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
wrdata dac_powerup.dat v(en_bias) i(vsm) i(vlm) i(vsr) i(vlr)
.endc
