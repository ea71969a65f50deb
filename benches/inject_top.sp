* chetrack injection: the main locked at N = 32 through a chain of fine codes, the replica path as the top holds it

.param fref=100e6 band=8 pw=2 tmax=12.5p tstop=100n t1=12n tref=1
.param m0=2048 m1=2048 m2=2048 m3=2048 m4=2048 m5=2048 m6=2048 m7=2048
.param r0=2048 r1=2048 r2=2048 r3=2048 r4=2048 r5=2048 r6=2048 r7=2048
.param ts1=10n ts2=20n ts3=30n ts4=40n ts5=50n ts6=60n ts7=70n
.param rep=0 inj=1 on0=1 on1=1 on2=1 on3=1 on4=1 on5=1 on6=1 on7=1

* supplies through the package
Vvcc vcc_pad 0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup vcc_pad vddl_pad vcc vddl vss vccr vssr supply

* reference from a 50 ohm source off chip
Vra ra 0 PULSE(0 {vddl*tref} {t1-50p} 100p 100p {0.5/fref-100p} {1/fref})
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
Xt_en_out en_out vddl vss tie v=1
Xt_inj_en inj_en vddl vss tie v={inj}
Xt_en_rep en_rep vddl vss tie v={rep}
Xt_en_mux en_mux vddl vss tie v={rep}
Xt_sel sel vddl vss tie v={rep}
Xt_en_pre en_pre vddl vss tie v={rep}
Xt_pw0 pw0 vddl vss tie v={pw0}
Xt_pw1 pw1 vddl vss tie v={pw1}
Xt_b0 b0 vddl vss tie v={b0}
Xt_b1 b1 vddl vss tie v={b1}
Xt_b2 b2 vddl vss tie v={b2}
Xt_b3 b3 vddl vss tie v={b3}

* changing controls: lv inverters from the chip's rails, their inputs stepping at each segment
.subckt drv a y vddl vss
XMp y a vddl vddl sg13_lv_pmos w=2u l=0.13u
XMn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends drv
Vd_m0 dm0 vss PWL(0 {vddl*(1-(floor(m0/1) - 2*floor(m0/2)))} {ts1} {vddl*(1-(floor(m0/1) - 2*floor(m0/2)))} {ts1+50p} {vddl*(1-(floor(m1/1) - 2*floor(m1/2)))} {ts2} {vddl*(1-(floor(m1/1) - 2*floor(m1/2)))} {ts2+50p} {vddl*(1-(floor(m2/1) - 2*floor(m2/2)))} {ts3} {vddl*(1-(floor(m2/1) - 2*floor(m2/2)))} {ts3+50p} {vddl*(1-(floor(m3/1) - 2*floor(m3/2)))} {ts4} {vddl*(1-(floor(m3/1) - 2*floor(m3/2)))} {ts4+50p} {vddl*(1-(floor(m4/1) - 2*floor(m4/2)))} {ts5} {vddl*(1-(floor(m4/1) - 2*floor(m4/2)))} {ts5+50p} {vddl*(1-(floor(m5/1) - 2*floor(m5/2)))} {ts6} {vddl*(1-(floor(m5/1) - 2*floor(m5/2)))} {ts6+50p} {vddl*(1-(floor(m6/1) - 2*floor(m6/2)))} {ts7} {vddl*(1-(floor(m6/1) - 2*floor(m6/2)))} {ts7+50p} {vddl*(1-(floor(m7/1) - 2*floor(m7/2)))})
Xd_m0 dm0 m0 vddl vss drv
Vd_m1 dm1 vss PWL(0 {vddl*(1-(floor(m0/2) - 2*floor(m0/4)))} {ts1} {vddl*(1-(floor(m0/2) - 2*floor(m0/4)))} {ts1+50p} {vddl*(1-(floor(m1/2) - 2*floor(m1/4)))} {ts2} {vddl*(1-(floor(m1/2) - 2*floor(m1/4)))} {ts2+50p} {vddl*(1-(floor(m2/2) - 2*floor(m2/4)))} {ts3} {vddl*(1-(floor(m2/2) - 2*floor(m2/4)))} {ts3+50p} {vddl*(1-(floor(m3/2) - 2*floor(m3/4)))} {ts4} {vddl*(1-(floor(m3/2) - 2*floor(m3/4)))} {ts4+50p} {vddl*(1-(floor(m4/2) - 2*floor(m4/4)))} {ts5} {vddl*(1-(floor(m4/2) - 2*floor(m4/4)))} {ts5+50p} {vddl*(1-(floor(m5/2) - 2*floor(m5/4)))} {ts6} {vddl*(1-(floor(m5/2) - 2*floor(m5/4)))} {ts6+50p} {vddl*(1-(floor(m6/2) - 2*floor(m6/4)))} {ts7} {vddl*(1-(floor(m6/2) - 2*floor(m6/4)))} {ts7+50p} {vddl*(1-(floor(m7/2) - 2*floor(m7/4)))})
Xd_m1 dm1 m1 vddl vss drv
Vd_m2 dm2 vss PWL(0 {vddl*(1-(floor(m0/4) - 2*floor(m0/8)))} {ts1} {vddl*(1-(floor(m0/4) - 2*floor(m0/8)))} {ts1+50p} {vddl*(1-(floor(m1/4) - 2*floor(m1/8)))} {ts2} {vddl*(1-(floor(m1/4) - 2*floor(m1/8)))} {ts2+50p} {vddl*(1-(floor(m2/4) - 2*floor(m2/8)))} {ts3} {vddl*(1-(floor(m2/4) - 2*floor(m2/8)))} {ts3+50p} {vddl*(1-(floor(m3/4) - 2*floor(m3/8)))} {ts4} {vddl*(1-(floor(m3/4) - 2*floor(m3/8)))} {ts4+50p} {vddl*(1-(floor(m4/4) - 2*floor(m4/8)))} {ts5} {vddl*(1-(floor(m4/4) - 2*floor(m4/8)))} {ts5+50p} {vddl*(1-(floor(m5/4) - 2*floor(m5/8)))} {ts6} {vddl*(1-(floor(m5/4) - 2*floor(m5/8)))} {ts6+50p} {vddl*(1-(floor(m6/4) - 2*floor(m6/8)))} {ts7} {vddl*(1-(floor(m6/4) - 2*floor(m6/8)))} {ts7+50p} {vddl*(1-(floor(m7/4) - 2*floor(m7/8)))})
Xd_m2 dm2 m2 vddl vss drv
Vd_m3 dm3 vss PWL(0 {vddl*(1-(floor(m0/8) - 2*floor(m0/16)))} {ts1} {vddl*(1-(floor(m0/8) - 2*floor(m0/16)))} {ts1+50p} {vddl*(1-(floor(m1/8) - 2*floor(m1/16)))} {ts2} {vddl*(1-(floor(m1/8) - 2*floor(m1/16)))} {ts2+50p} {vddl*(1-(floor(m2/8) - 2*floor(m2/16)))} {ts3} {vddl*(1-(floor(m2/8) - 2*floor(m2/16)))} {ts3+50p} {vddl*(1-(floor(m3/8) - 2*floor(m3/16)))} {ts4} {vddl*(1-(floor(m3/8) - 2*floor(m3/16)))} {ts4+50p} {vddl*(1-(floor(m4/8) - 2*floor(m4/16)))} {ts5} {vddl*(1-(floor(m4/8) - 2*floor(m4/16)))} {ts5+50p} {vddl*(1-(floor(m5/8) - 2*floor(m5/16)))} {ts6} {vddl*(1-(floor(m5/8) - 2*floor(m5/16)))} {ts6+50p} {vddl*(1-(floor(m6/8) - 2*floor(m6/16)))} {ts7} {vddl*(1-(floor(m6/8) - 2*floor(m6/16)))} {ts7+50p} {vddl*(1-(floor(m7/8) - 2*floor(m7/16)))})
Xd_m3 dm3 m3 vddl vss drv
Vd_m4 dm4 vss PWL(0 {vddl*(1-(floor(m0/16) - 2*floor(m0/32)))} {ts1} {vddl*(1-(floor(m0/16) - 2*floor(m0/32)))} {ts1+50p} {vddl*(1-(floor(m1/16) - 2*floor(m1/32)))} {ts2} {vddl*(1-(floor(m1/16) - 2*floor(m1/32)))} {ts2+50p} {vddl*(1-(floor(m2/16) - 2*floor(m2/32)))} {ts3} {vddl*(1-(floor(m2/16) - 2*floor(m2/32)))} {ts3+50p} {vddl*(1-(floor(m3/16) - 2*floor(m3/32)))} {ts4} {vddl*(1-(floor(m3/16) - 2*floor(m3/32)))} {ts4+50p} {vddl*(1-(floor(m4/16) - 2*floor(m4/32)))} {ts5} {vddl*(1-(floor(m4/16) - 2*floor(m4/32)))} {ts5+50p} {vddl*(1-(floor(m5/16) - 2*floor(m5/32)))} {ts6} {vddl*(1-(floor(m5/16) - 2*floor(m5/32)))} {ts6+50p} {vddl*(1-(floor(m6/16) - 2*floor(m6/32)))} {ts7} {vddl*(1-(floor(m6/16) - 2*floor(m6/32)))} {ts7+50p} {vddl*(1-(floor(m7/16) - 2*floor(m7/32)))})
Xd_m4 dm4 m4 vddl vss drv
Vd_m5 dm5 vss PWL(0 {vddl*(1-(floor(m0/32) - 2*floor(m0/64)))} {ts1} {vddl*(1-(floor(m0/32) - 2*floor(m0/64)))} {ts1+50p} {vddl*(1-(floor(m1/32) - 2*floor(m1/64)))} {ts2} {vddl*(1-(floor(m1/32) - 2*floor(m1/64)))} {ts2+50p} {vddl*(1-(floor(m2/32) - 2*floor(m2/64)))} {ts3} {vddl*(1-(floor(m2/32) - 2*floor(m2/64)))} {ts3+50p} {vddl*(1-(floor(m3/32) - 2*floor(m3/64)))} {ts4} {vddl*(1-(floor(m3/32) - 2*floor(m3/64)))} {ts4+50p} {vddl*(1-(floor(m4/32) - 2*floor(m4/64)))} {ts5} {vddl*(1-(floor(m4/32) - 2*floor(m4/64)))} {ts5+50p} {vddl*(1-(floor(m5/32) - 2*floor(m5/64)))} {ts6} {vddl*(1-(floor(m5/32) - 2*floor(m5/64)))} {ts6+50p} {vddl*(1-(floor(m6/32) - 2*floor(m6/64)))} {ts7} {vddl*(1-(floor(m6/32) - 2*floor(m6/64)))} {ts7+50p} {vddl*(1-(floor(m7/32) - 2*floor(m7/64)))})
Xd_m5 dm5 m5 vddl vss drv
Vd_m6 dm6 vss PWL(0 {vddl*(1-(floor(m0/64) - 2*floor(m0/128)))} {ts1} {vddl*(1-(floor(m0/64) - 2*floor(m0/128)))} {ts1+50p} {vddl*(1-(floor(m1/64) - 2*floor(m1/128)))} {ts2} {vddl*(1-(floor(m1/64) - 2*floor(m1/128)))} {ts2+50p} {vddl*(1-(floor(m2/64) - 2*floor(m2/128)))} {ts3} {vddl*(1-(floor(m2/64) - 2*floor(m2/128)))} {ts3+50p} {vddl*(1-(floor(m3/64) - 2*floor(m3/128)))} {ts4} {vddl*(1-(floor(m3/64) - 2*floor(m3/128)))} {ts4+50p} {vddl*(1-(floor(m4/64) - 2*floor(m4/128)))} {ts5} {vddl*(1-(floor(m4/64) - 2*floor(m4/128)))} {ts5+50p} {vddl*(1-(floor(m5/64) - 2*floor(m5/128)))} {ts6} {vddl*(1-(floor(m5/64) - 2*floor(m5/128)))} {ts6+50p} {vddl*(1-(floor(m6/64) - 2*floor(m6/128)))} {ts7} {vddl*(1-(floor(m6/64) - 2*floor(m6/128)))} {ts7+50p} {vddl*(1-(floor(m7/64) - 2*floor(m7/128)))})
Xd_m6 dm6 m6 vddl vss drv
Vd_m7 dm7 vss PWL(0 {vddl*(1-(floor(m0/128) - 2*floor(m0/256)))} {ts1} {vddl*(1-(floor(m0/128) - 2*floor(m0/256)))} {ts1+50p} {vddl*(1-(floor(m1/128) - 2*floor(m1/256)))} {ts2} {vddl*(1-(floor(m1/128) - 2*floor(m1/256)))} {ts2+50p} {vddl*(1-(floor(m2/128) - 2*floor(m2/256)))} {ts3} {vddl*(1-(floor(m2/128) - 2*floor(m2/256)))} {ts3+50p} {vddl*(1-(floor(m3/128) - 2*floor(m3/256)))} {ts4} {vddl*(1-(floor(m3/128) - 2*floor(m3/256)))} {ts4+50p} {vddl*(1-(floor(m4/128) - 2*floor(m4/256)))} {ts5} {vddl*(1-(floor(m4/128) - 2*floor(m4/256)))} {ts5+50p} {vddl*(1-(floor(m5/128) - 2*floor(m5/256)))} {ts6} {vddl*(1-(floor(m5/128) - 2*floor(m5/256)))} {ts6+50p} {vddl*(1-(floor(m6/128) - 2*floor(m6/256)))} {ts7} {vddl*(1-(floor(m6/128) - 2*floor(m6/256)))} {ts7+50p} {vddl*(1-(floor(m7/128) - 2*floor(m7/256)))})
Xd_m7 dm7 m7 vddl vss drv
Vd_m8 dm8 vss PWL(0 {vddl*(1-(floor(m0/256) - 2*floor(m0/512)))} {ts1} {vddl*(1-(floor(m0/256) - 2*floor(m0/512)))} {ts1+50p} {vddl*(1-(floor(m1/256) - 2*floor(m1/512)))} {ts2} {vddl*(1-(floor(m1/256) - 2*floor(m1/512)))} {ts2+50p} {vddl*(1-(floor(m2/256) - 2*floor(m2/512)))} {ts3} {vddl*(1-(floor(m2/256) - 2*floor(m2/512)))} {ts3+50p} {vddl*(1-(floor(m3/256) - 2*floor(m3/512)))} {ts4} {vddl*(1-(floor(m3/256) - 2*floor(m3/512)))} {ts4+50p} {vddl*(1-(floor(m4/256) - 2*floor(m4/512)))} {ts5} {vddl*(1-(floor(m4/256) - 2*floor(m4/512)))} {ts5+50p} {vddl*(1-(floor(m5/256) - 2*floor(m5/512)))} {ts6} {vddl*(1-(floor(m5/256) - 2*floor(m5/512)))} {ts6+50p} {vddl*(1-(floor(m6/256) - 2*floor(m6/512)))} {ts7} {vddl*(1-(floor(m6/256) - 2*floor(m6/512)))} {ts7+50p} {vddl*(1-(floor(m7/256) - 2*floor(m7/512)))})
Xd_m8 dm8 m8 vddl vss drv
Vd_m9 dm9 vss PWL(0 {vddl*(1-(floor(m0/512) - 2*floor(m0/1024)))} {ts1} {vddl*(1-(floor(m0/512) - 2*floor(m0/1024)))} {ts1+50p} {vddl*(1-(floor(m1/512) - 2*floor(m1/1024)))} {ts2} {vddl*(1-(floor(m1/512) - 2*floor(m1/1024)))} {ts2+50p} {vddl*(1-(floor(m2/512) - 2*floor(m2/1024)))} {ts3} {vddl*(1-(floor(m2/512) - 2*floor(m2/1024)))} {ts3+50p} {vddl*(1-(floor(m3/512) - 2*floor(m3/1024)))} {ts4} {vddl*(1-(floor(m3/512) - 2*floor(m3/1024)))} {ts4+50p} {vddl*(1-(floor(m4/512) - 2*floor(m4/1024)))} {ts5} {vddl*(1-(floor(m4/512) - 2*floor(m4/1024)))} {ts5+50p} {vddl*(1-(floor(m5/512) - 2*floor(m5/1024)))} {ts6} {vddl*(1-(floor(m5/512) - 2*floor(m5/1024)))} {ts6+50p} {vddl*(1-(floor(m6/512) - 2*floor(m6/1024)))} {ts7} {vddl*(1-(floor(m6/512) - 2*floor(m6/1024)))} {ts7+50p} {vddl*(1-(floor(m7/512) - 2*floor(m7/1024)))})
Xd_m9 dm9 m9 vddl vss drv
Vd_m10 dm10 vss PWL(0 {vddl*(1-(floor(m0/1024) - 2*floor(m0/2048)))} {ts1} {vddl*(1-(floor(m0/1024) - 2*floor(m0/2048)))} {ts1+50p} {vddl*(1-(floor(m1/1024) - 2*floor(m1/2048)))} {ts2} {vddl*(1-(floor(m1/1024) - 2*floor(m1/2048)))} {ts2+50p} {vddl*(1-(floor(m2/1024) - 2*floor(m2/2048)))} {ts3} {vddl*(1-(floor(m2/1024) - 2*floor(m2/2048)))} {ts3+50p} {vddl*(1-(floor(m3/1024) - 2*floor(m3/2048)))} {ts4} {vddl*(1-(floor(m3/1024) - 2*floor(m3/2048)))} {ts4+50p} {vddl*(1-(floor(m4/1024) - 2*floor(m4/2048)))} {ts5} {vddl*(1-(floor(m4/1024) - 2*floor(m4/2048)))} {ts5+50p} {vddl*(1-(floor(m5/1024) - 2*floor(m5/2048)))} {ts6} {vddl*(1-(floor(m5/1024) - 2*floor(m5/2048)))} {ts6+50p} {vddl*(1-(floor(m6/1024) - 2*floor(m6/2048)))} {ts7} {vddl*(1-(floor(m6/1024) - 2*floor(m6/2048)))} {ts7+50p} {vddl*(1-(floor(m7/1024) - 2*floor(m7/2048)))})
Xd_m10 dm10 m10 vddl vss drv
Vd_m11 dm11 vss PWL(0 {vddl*(1-(floor(m0/2048) - 2*floor(m0/4096)))} {ts1} {vddl*(1-(floor(m0/2048) - 2*floor(m0/4096)))} {ts1+50p} {vddl*(1-(floor(m1/2048) - 2*floor(m1/4096)))} {ts2} {vddl*(1-(floor(m1/2048) - 2*floor(m1/4096)))} {ts2+50p} {vddl*(1-(floor(m2/2048) - 2*floor(m2/4096)))} {ts3} {vddl*(1-(floor(m2/2048) - 2*floor(m2/4096)))} {ts3+50p} {vddl*(1-(floor(m3/2048) - 2*floor(m3/4096)))} {ts4} {vddl*(1-(floor(m3/2048) - 2*floor(m3/4096)))} {ts4+50p} {vddl*(1-(floor(m4/2048) - 2*floor(m4/4096)))} {ts5} {vddl*(1-(floor(m4/2048) - 2*floor(m4/4096)))} {ts5+50p} {vddl*(1-(floor(m5/2048) - 2*floor(m5/4096)))} {ts6} {vddl*(1-(floor(m5/2048) - 2*floor(m5/4096)))} {ts6+50p} {vddl*(1-(floor(m6/2048) - 2*floor(m6/4096)))} {ts7} {vddl*(1-(floor(m6/2048) - 2*floor(m6/4096)))} {ts7+50p} {vddl*(1-(floor(m7/2048) - 2*floor(m7/4096)))})
Xd_m11 dm11 m11 vddl vss drv
Vd_r0 dr0 vss PWL(0 {vddl*(1-(floor(r0/1) - 2*floor(r0/2)))} {ts1} {vddl*(1-(floor(r0/1) - 2*floor(r0/2)))} {ts1+50p} {vddl*(1-(floor(r1/1) - 2*floor(r1/2)))} {ts2} {vddl*(1-(floor(r1/1) - 2*floor(r1/2)))} {ts2+50p} {vddl*(1-(floor(r2/1) - 2*floor(r2/2)))} {ts3} {vddl*(1-(floor(r2/1) - 2*floor(r2/2)))} {ts3+50p} {vddl*(1-(floor(r3/1) - 2*floor(r3/2)))} {ts4} {vddl*(1-(floor(r3/1) - 2*floor(r3/2)))} {ts4+50p} {vddl*(1-(floor(r4/1) - 2*floor(r4/2)))} {ts5} {vddl*(1-(floor(r4/1) - 2*floor(r4/2)))} {ts5+50p} {vddl*(1-(floor(r5/1) - 2*floor(r5/2)))} {ts6} {vddl*(1-(floor(r5/1) - 2*floor(r5/2)))} {ts6+50p} {vddl*(1-(floor(r6/1) - 2*floor(r6/2)))} {ts7} {vddl*(1-(floor(r6/1) - 2*floor(r6/2)))} {ts7+50p} {vddl*(1-(floor(r7/1) - 2*floor(r7/2)))})
Xd_r0 dr0 r0 vddl vss drv
Vd_r1 dr1 vss PWL(0 {vddl*(1-(floor(r0/2) - 2*floor(r0/4)))} {ts1} {vddl*(1-(floor(r0/2) - 2*floor(r0/4)))} {ts1+50p} {vddl*(1-(floor(r1/2) - 2*floor(r1/4)))} {ts2} {vddl*(1-(floor(r1/2) - 2*floor(r1/4)))} {ts2+50p} {vddl*(1-(floor(r2/2) - 2*floor(r2/4)))} {ts3} {vddl*(1-(floor(r2/2) - 2*floor(r2/4)))} {ts3+50p} {vddl*(1-(floor(r3/2) - 2*floor(r3/4)))} {ts4} {vddl*(1-(floor(r3/2) - 2*floor(r3/4)))} {ts4+50p} {vddl*(1-(floor(r4/2) - 2*floor(r4/4)))} {ts5} {vddl*(1-(floor(r4/2) - 2*floor(r4/4)))} {ts5+50p} {vddl*(1-(floor(r5/2) - 2*floor(r5/4)))} {ts6} {vddl*(1-(floor(r5/2) - 2*floor(r5/4)))} {ts6+50p} {vddl*(1-(floor(r6/2) - 2*floor(r6/4)))} {ts7} {vddl*(1-(floor(r6/2) - 2*floor(r6/4)))} {ts7+50p} {vddl*(1-(floor(r7/2) - 2*floor(r7/4)))})
Xd_r1 dr1 r1 vddl vss drv
Vd_r2 dr2 vss PWL(0 {vddl*(1-(floor(r0/4) - 2*floor(r0/8)))} {ts1} {vddl*(1-(floor(r0/4) - 2*floor(r0/8)))} {ts1+50p} {vddl*(1-(floor(r1/4) - 2*floor(r1/8)))} {ts2} {vddl*(1-(floor(r1/4) - 2*floor(r1/8)))} {ts2+50p} {vddl*(1-(floor(r2/4) - 2*floor(r2/8)))} {ts3} {vddl*(1-(floor(r2/4) - 2*floor(r2/8)))} {ts3+50p} {vddl*(1-(floor(r3/4) - 2*floor(r3/8)))} {ts4} {vddl*(1-(floor(r3/4) - 2*floor(r3/8)))} {ts4+50p} {vddl*(1-(floor(r4/4) - 2*floor(r4/8)))} {ts5} {vddl*(1-(floor(r4/4) - 2*floor(r4/8)))} {ts5+50p} {vddl*(1-(floor(r5/4) - 2*floor(r5/8)))} {ts6} {vddl*(1-(floor(r5/4) - 2*floor(r5/8)))} {ts6+50p} {vddl*(1-(floor(r6/4) - 2*floor(r6/8)))} {ts7} {vddl*(1-(floor(r6/4) - 2*floor(r6/8)))} {ts7+50p} {vddl*(1-(floor(r7/4) - 2*floor(r7/8)))})
Xd_r2 dr2 r2 vddl vss drv
Vd_r3 dr3 vss PWL(0 {vddl*(1-(floor(r0/8) - 2*floor(r0/16)))} {ts1} {vddl*(1-(floor(r0/8) - 2*floor(r0/16)))} {ts1+50p} {vddl*(1-(floor(r1/8) - 2*floor(r1/16)))} {ts2} {vddl*(1-(floor(r1/8) - 2*floor(r1/16)))} {ts2+50p} {vddl*(1-(floor(r2/8) - 2*floor(r2/16)))} {ts3} {vddl*(1-(floor(r2/8) - 2*floor(r2/16)))} {ts3+50p} {vddl*(1-(floor(r3/8) - 2*floor(r3/16)))} {ts4} {vddl*(1-(floor(r3/8) - 2*floor(r3/16)))} {ts4+50p} {vddl*(1-(floor(r4/8) - 2*floor(r4/16)))} {ts5} {vddl*(1-(floor(r4/8) - 2*floor(r4/16)))} {ts5+50p} {vddl*(1-(floor(r5/8) - 2*floor(r5/16)))} {ts6} {vddl*(1-(floor(r5/8) - 2*floor(r5/16)))} {ts6+50p} {vddl*(1-(floor(r6/8) - 2*floor(r6/16)))} {ts7} {vddl*(1-(floor(r6/8) - 2*floor(r6/16)))} {ts7+50p} {vddl*(1-(floor(r7/8) - 2*floor(r7/16)))})
Xd_r3 dr3 r3 vddl vss drv
Vd_r4 dr4 vss PWL(0 {vddl*(1-(floor(r0/16) - 2*floor(r0/32)))} {ts1} {vddl*(1-(floor(r0/16) - 2*floor(r0/32)))} {ts1+50p} {vddl*(1-(floor(r1/16) - 2*floor(r1/32)))} {ts2} {vddl*(1-(floor(r1/16) - 2*floor(r1/32)))} {ts2+50p} {vddl*(1-(floor(r2/16) - 2*floor(r2/32)))} {ts3} {vddl*(1-(floor(r2/16) - 2*floor(r2/32)))} {ts3+50p} {vddl*(1-(floor(r3/16) - 2*floor(r3/32)))} {ts4} {vddl*(1-(floor(r3/16) - 2*floor(r3/32)))} {ts4+50p} {vddl*(1-(floor(r4/16) - 2*floor(r4/32)))} {ts5} {vddl*(1-(floor(r4/16) - 2*floor(r4/32)))} {ts5+50p} {vddl*(1-(floor(r5/16) - 2*floor(r5/32)))} {ts6} {vddl*(1-(floor(r5/16) - 2*floor(r5/32)))} {ts6+50p} {vddl*(1-(floor(r6/16) - 2*floor(r6/32)))} {ts7} {vddl*(1-(floor(r6/16) - 2*floor(r6/32)))} {ts7+50p} {vddl*(1-(floor(r7/16) - 2*floor(r7/32)))})
Xd_r4 dr4 r4 vddl vss drv
Vd_r5 dr5 vss PWL(0 {vddl*(1-(floor(r0/32) - 2*floor(r0/64)))} {ts1} {vddl*(1-(floor(r0/32) - 2*floor(r0/64)))} {ts1+50p} {vddl*(1-(floor(r1/32) - 2*floor(r1/64)))} {ts2} {vddl*(1-(floor(r1/32) - 2*floor(r1/64)))} {ts2+50p} {vddl*(1-(floor(r2/32) - 2*floor(r2/64)))} {ts3} {vddl*(1-(floor(r2/32) - 2*floor(r2/64)))} {ts3+50p} {vddl*(1-(floor(r3/32) - 2*floor(r3/64)))} {ts4} {vddl*(1-(floor(r3/32) - 2*floor(r3/64)))} {ts4+50p} {vddl*(1-(floor(r4/32) - 2*floor(r4/64)))} {ts5} {vddl*(1-(floor(r4/32) - 2*floor(r4/64)))} {ts5+50p} {vddl*(1-(floor(r5/32) - 2*floor(r5/64)))} {ts6} {vddl*(1-(floor(r5/32) - 2*floor(r5/64)))} {ts6+50p} {vddl*(1-(floor(r6/32) - 2*floor(r6/64)))} {ts7} {vddl*(1-(floor(r6/32) - 2*floor(r6/64)))} {ts7+50p} {vddl*(1-(floor(r7/32) - 2*floor(r7/64)))})
Xd_r5 dr5 r5 vddl vss drv
Vd_r6 dr6 vss PWL(0 {vddl*(1-(floor(r0/64) - 2*floor(r0/128)))} {ts1} {vddl*(1-(floor(r0/64) - 2*floor(r0/128)))} {ts1+50p} {vddl*(1-(floor(r1/64) - 2*floor(r1/128)))} {ts2} {vddl*(1-(floor(r1/64) - 2*floor(r1/128)))} {ts2+50p} {vddl*(1-(floor(r2/64) - 2*floor(r2/128)))} {ts3} {vddl*(1-(floor(r2/64) - 2*floor(r2/128)))} {ts3+50p} {vddl*(1-(floor(r3/64) - 2*floor(r3/128)))} {ts4} {vddl*(1-(floor(r3/64) - 2*floor(r3/128)))} {ts4+50p} {vddl*(1-(floor(r4/64) - 2*floor(r4/128)))} {ts5} {vddl*(1-(floor(r4/64) - 2*floor(r4/128)))} {ts5+50p} {vddl*(1-(floor(r5/64) - 2*floor(r5/128)))} {ts6} {vddl*(1-(floor(r5/64) - 2*floor(r5/128)))} {ts6+50p} {vddl*(1-(floor(r6/64) - 2*floor(r6/128)))} {ts7} {vddl*(1-(floor(r6/64) - 2*floor(r6/128)))} {ts7+50p} {vddl*(1-(floor(r7/64) - 2*floor(r7/128)))})
Xd_r6 dr6 r6 vddl vss drv
Vd_r7 dr7 vss PWL(0 {vddl*(1-(floor(r0/128) - 2*floor(r0/256)))} {ts1} {vddl*(1-(floor(r0/128) - 2*floor(r0/256)))} {ts1+50p} {vddl*(1-(floor(r1/128) - 2*floor(r1/256)))} {ts2} {vddl*(1-(floor(r1/128) - 2*floor(r1/256)))} {ts2+50p} {vddl*(1-(floor(r2/128) - 2*floor(r2/256)))} {ts3} {vddl*(1-(floor(r2/128) - 2*floor(r2/256)))} {ts3+50p} {vddl*(1-(floor(r3/128) - 2*floor(r3/256)))} {ts4} {vddl*(1-(floor(r3/128) - 2*floor(r3/256)))} {ts4+50p} {vddl*(1-(floor(r4/128) - 2*floor(r4/256)))} {ts5} {vddl*(1-(floor(r4/128) - 2*floor(r4/256)))} {ts5+50p} {vddl*(1-(floor(r5/128) - 2*floor(r5/256)))} {ts6} {vddl*(1-(floor(r5/128) - 2*floor(r5/256)))} {ts6+50p} {vddl*(1-(floor(r6/128) - 2*floor(r6/256)))} {ts7} {vddl*(1-(floor(r6/128) - 2*floor(r6/256)))} {ts7+50p} {vddl*(1-(floor(r7/128) - 2*floor(r7/256)))})
Xd_r7 dr7 r7 vddl vss drv
Vd_r8 dr8 vss PWL(0 {vddl*(1-(floor(r0/256) - 2*floor(r0/512)))} {ts1} {vddl*(1-(floor(r0/256) - 2*floor(r0/512)))} {ts1+50p} {vddl*(1-(floor(r1/256) - 2*floor(r1/512)))} {ts2} {vddl*(1-(floor(r1/256) - 2*floor(r1/512)))} {ts2+50p} {vddl*(1-(floor(r2/256) - 2*floor(r2/512)))} {ts3} {vddl*(1-(floor(r2/256) - 2*floor(r2/512)))} {ts3+50p} {vddl*(1-(floor(r3/256) - 2*floor(r3/512)))} {ts4} {vddl*(1-(floor(r3/256) - 2*floor(r3/512)))} {ts4+50p} {vddl*(1-(floor(r4/256) - 2*floor(r4/512)))} {ts5} {vddl*(1-(floor(r4/256) - 2*floor(r4/512)))} {ts5+50p} {vddl*(1-(floor(r5/256) - 2*floor(r5/512)))} {ts6} {vddl*(1-(floor(r5/256) - 2*floor(r5/512)))} {ts6+50p} {vddl*(1-(floor(r6/256) - 2*floor(r6/512)))} {ts7} {vddl*(1-(floor(r6/256) - 2*floor(r6/512)))} {ts7+50p} {vddl*(1-(floor(r7/256) - 2*floor(r7/512)))})
Xd_r8 dr8 r8 vddl vss drv
Vd_r9 dr9 vss PWL(0 {vddl*(1-(floor(r0/512) - 2*floor(r0/1024)))} {ts1} {vddl*(1-(floor(r0/512) - 2*floor(r0/1024)))} {ts1+50p} {vddl*(1-(floor(r1/512) - 2*floor(r1/1024)))} {ts2} {vddl*(1-(floor(r1/512) - 2*floor(r1/1024)))} {ts2+50p} {vddl*(1-(floor(r2/512) - 2*floor(r2/1024)))} {ts3} {vddl*(1-(floor(r2/512) - 2*floor(r2/1024)))} {ts3+50p} {vddl*(1-(floor(r3/512) - 2*floor(r3/1024)))} {ts4} {vddl*(1-(floor(r3/512) - 2*floor(r3/1024)))} {ts4+50p} {vddl*(1-(floor(r4/512) - 2*floor(r4/1024)))} {ts5} {vddl*(1-(floor(r4/512) - 2*floor(r4/1024)))} {ts5+50p} {vddl*(1-(floor(r5/512) - 2*floor(r5/1024)))} {ts6} {vddl*(1-(floor(r5/512) - 2*floor(r5/1024)))} {ts6+50p} {vddl*(1-(floor(r6/512) - 2*floor(r6/1024)))} {ts7} {vddl*(1-(floor(r6/512) - 2*floor(r6/1024)))} {ts7+50p} {vddl*(1-(floor(r7/512) - 2*floor(r7/1024)))})
Xd_r9 dr9 r9 vddl vss drv
Vd_r10 dr10 vss PWL(0 {vddl*(1-(floor(r0/1024) - 2*floor(r0/2048)))} {ts1} {vddl*(1-(floor(r0/1024) - 2*floor(r0/2048)))} {ts1+50p} {vddl*(1-(floor(r1/1024) - 2*floor(r1/2048)))} {ts2} {vddl*(1-(floor(r1/1024) - 2*floor(r1/2048)))} {ts2+50p} {vddl*(1-(floor(r2/1024) - 2*floor(r2/2048)))} {ts3} {vddl*(1-(floor(r2/1024) - 2*floor(r2/2048)))} {ts3+50p} {vddl*(1-(floor(r3/1024) - 2*floor(r3/2048)))} {ts4} {vddl*(1-(floor(r3/1024) - 2*floor(r3/2048)))} {ts4+50p} {vddl*(1-(floor(r4/1024) - 2*floor(r4/2048)))} {ts5} {vddl*(1-(floor(r4/1024) - 2*floor(r4/2048)))} {ts5+50p} {vddl*(1-(floor(r5/1024) - 2*floor(r5/2048)))} {ts6} {vddl*(1-(floor(r5/1024) - 2*floor(r5/2048)))} {ts6+50p} {vddl*(1-(floor(r6/1024) - 2*floor(r6/2048)))} {ts7} {vddl*(1-(floor(r6/1024) - 2*floor(r6/2048)))} {ts7+50p} {vddl*(1-(floor(r7/1024) - 2*floor(r7/2048)))})
Xd_r10 dr10 r10 vddl vss drv
Vd_r11 dr11 vss PWL(0 {vddl*(1-(floor(r0/2048) - 2*floor(r0/4096)))} {ts1} {vddl*(1-(floor(r0/2048) - 2*floor(r0/4096)))} {ts1+50p} {vddl*(1-(floor(r1/2048) - 2*floor(r1/4096)))} {ts2} {vddl*(1-(floor(r1/2048) - 2*floor(r1/4096)))} {ts2+50p} {vddl*(1-(floor(r2/2048) - 2*floor(r2/4096)))} {ts3} {vddl*(1-(floor(r2/2048) - 2*floor(r2/4096)))} {ts3+50p} {vddl*(1-(floor(r3/2048) - 2*floor(r3/4096)))} {ts4} {vddl*(1-(floor(r3/2048) - 2*floor(r3/4096)))} {ts4+50p} {vddl*(1-(floor(r4/2048) - 2*floor(r4/4096)))} {ts5} {vddl*(1-(floor(r4/2048) - 2*floor(r4/4096)))} {ts5+50p} {vddl*(1-(floor(r5/2048) - 2*floor(r5/4096)))} {ts6} {vddl*(1-(floor(r5/2048) - 2*floor(r5/4096)))} {ts6+50p} {vddl*(1-(floor(r6/2048) - 2*floor(r6/4096)))} {ts7} {vddl*(1-(floor(r6/2048) - 2*floor(r6/4096)))} {ts7+50p} {vddl*(1-(floor(r7/2048) - 2*floor(r7/4096)))})
Xd_r11 dr11 r11 vddl vss drv
Vd_en den vss PWL(0 {vddl*(1-on0)} {ts1} {vddl*(1-on0)} {ts1+50p} {vddl*(1-on1)} {ts2} {vddl*(1-on1)} {ts2+50p} {vddl*(1-on2)} {ts3} {vddl*(1-on2)} {ts3+50p} {vddl*(1-on3)} {ts4} {vddl*(1-on3)} {ts4+50p} {vddl*(1-on4)} {ts5} {vddl*(1-on4)} {ts5+50p} {vddl*(1-on5)} {ts6} {vddl*(1-on5)} {ts6+50p} {vddl*(1-on6)} {ts7} {vddl*(1-on6)} {ts7+50p} {vddl*(1-on7)})
Xd_en den en_main vddl vss drv
Vd_m0 dm0 vss PWL(0 {vddl*(1-(floor(m0/1) - 2*floor(m0/2)))} {ts1} {vddl*(1-(floor(m0/1) - 2*floor(m0/2)))} {ts1+50p} {vddl*(1-(floor(m1/1) - 2*floor(m1/2)))} {ts2} {vddl*(1-(floor(m1/1) - 2*floor(m1/2)))} {ts2+50p} {vddl*(1-(floor(m2/1) - 2*floor(m2/2)))} {ts3} {vddl*(1-(floor(m2/1) - 2*floor(m2/2)))} {ts3+50p} {vddl*(1-(floor(m3/1) - 2*floor(m3/2)))} {ts4} {vddl*(1-(floor(m3/1) - 2*floor(m3/2)))} {ts4+50p} {vddl*(1-(floor(m4/1) - 2*floor(m4/2)))} {ts5} {vddl*(1-(floor(m4/1) - 2*floor(m4/2)))} {ts5+50p} {vddl*(1-(floor(m5/1) - 2*floor(m5/2)))} {ts6} {vddl*(1-(floor(m5/1) - 2*floor(m5/2)))} {ts6+50p} {vddl*(1-(floor(m6/1) - 2*floor(m6/2)))} {ts7} {vddl*(1-(floor(m6/1) - 2*floor(m6/2)))} {ts7+50p} {vddl*(1-(floor(m7/1) - 2*floor(m7/2)))})
Xd_m0 dm0 m0 vddl vss drv
Vd_m1 dm1 vss PWL(0 {vddl*(1-(floor(m0/2) - 2*floor(m0/4)))} {ts1} {vddl*(1-(floor(m0/2) - 2*floor(m0/4)))} {ts1+50p} {vddl*(1-(floor(m1/2) - 2*floor(m1/4)))} {ts2} {vddl*(1-(floor(m1/2) - 2*floor(m1/4)))} {ts2+50p} {vddl*(1-(floor(m2/2) - 2*floor(m2/4)))} {ts3} {vddl*(1-(floor(m2/2) - 2*floor(m2/4)))} {ts3+50p} {vddl*(1-(floor(m3/2) - 2*floor(m3/4)))} {ts4} {vddl*(1-(floor(m3/2) - 2*floor(m3/4)))} {ts4+50p} {vddl*(1-(floor(m4/2) - 2*floor(m4/4)))} {ts5} {vddl*(1-(floor(m4/2) - 2*floor(m4/4)))} {ts5+50p} {vddl*(1-(floor(m5/2) - 2*floor(m5/4)))} {ts6} {vddl*(1-(floor(m5/2) - 2*floor(m5/4)))} {ts6+50p} {vddl*(1-(floor(m6/2) - 2*floor(m6/4)))} {ts7} {vddl*(1-(floor(m6/2) - 2*floor(m6/4)))} {ts7+50p} {vddl*(1-(floor(m7/2) - 2*floor(m7/4)))})
Xd_m1 dm1 m1 vddl vss drv
Vd_m2 dm2 vss PWL(0 {vddl*(1-(floor(m0/4) - 2*floor(m0/8)))} {ts1} {vddl*(1-(floor(m0/4) - 2*floor(m0/8)))} {ts1+50p} {vddl*(1-(floor(m1/4) - 2*floor(m1/8)))} {ts2} {vddl*(1-(floor(m1/4) - 2*floor(m1/8)))} {ts2+50p} {vddl*(1-(floor(m2/4) - 2*floor(m2/8)))} {ts3} {vddl*(1-(floor(m2/4) - 2*floor(m2/8)))} {ts3+50p} {vddl*(1-(floor(m3/4) - 2*floor(m3/8)))} {ts4} {vddl*(1-(floor(m3/4) - 2*floor(m3/8)))} {ts4+50p} {vddl*(1-(floor(m4/4) - 2*floor(m4/8)))} {ts5} {vddl*(1-(floor(m4/4) - 2*floor(m4/8)))} {ts5+50p} {vddl*(1-(floor(m5/4) - 2*floor(m5/8)))} {ts6} {vddl*(1-(floor(m5/4) - 2*floor(m5/8)))} {ts6+50p} {vddl*(1-(floor(m6/4) - 2*floor(m6/8)))} {ts7} {vddl*(1-(floor(m6/4) - 2*floor(m6/8)))} {ts7+50p} {vddl*(1-(floor(m7/4) - 2*floor(m7/8)))})
Xd_m2 dm2 m2 vddl vss drv
Vd_m3 dm3 vss PWL(0 {vddl*(1-(floor(m0/8) - 2*floor(m0/16)))} {ts1} {vddl*(1-(floor(m0/8) - 2*floor(m0/16)))} {ts1+50p} {vddl*(1-(floor(m1/8) - 2*floor(m1/16)))} {ts2} {vddl*(1-(floor(m1/8) - 2*floor(m1/16)))} {ts2+50p} {vddl*(1-(floor(m2/8) - 2*floor(m2/16)))} {ts3} {vddl*(1-(floor(m2/8) - 2*floor(m2/16)))} {ts3+50p} {vddl*(1-(floor(m3/8) - 2*floor(m3/16)))} {ts4} {vddl*(1-(floor(m3/8) - 2*floor(m3/16)))} {ts4+50p} {vddl*(1-(floor(m4/8) - 2*floor(m4/16)))} {ts5} {vddl*(1-(floor(m4/8) - 2*floor(m4/16)))} {ts5+50p} {vddl*(1-(floor(m5/8) - 2*floor(m5/16)))} {ts6} {vddl*(1-(floor(m5/8) - 2*floor(m5/16)))} {ts6+50p} {vddl*(1-(floor(m6/8) - 2*floor(m6/16)))} {ts7} {vddl*(1-(floor(m6/8) - 2*floor(m6/16)))} {ts7+50p} {vddl*(1-(floor(m7/8) - 2*floor(m7/16)))})
Xd_m3 dm3 m3 vddl vss drv
Vd_m4 dm4 vss PWL(0 {vddl*(1-(floor(m0/16) - 2*floor(m0/32)))} {ts1} {vddl*(1-(floor(m0/16) - 2*floor(m0/32)))} {ts1+50p} {vddl*(1-(floor(m1/16) - 2*floor(m1/32)))} {ts2} {vddl*(1-(floor(m1/16) - 2*floor(m1/32)))} {ts2+50p} {vddl*(1-(floor(m2/16) - 2*floor(m2/32)))} {ts3} {vddl*(1-(floor(m2/16) - 2*floor(m2/32)))} {ts3+50p} {vddl*(1-(floor(m3/16) - 2*floor(m3/32)))} {ts4} {vddl*(1-(floor(m3/16) - 2*floor(m3/32)))} {ts4+50p} {vddl*(1-(floor(m4/16) - 2*floor(m4/32)))} {ts5} {vddl*(1-(floor(m4/16) - 2*floor(m4/32)))} {ts5+50p} {vddl*(1-(floor(m5/16) - 2*floor(m5/32)))} {ts6} {vddl*(1-(floor(m5/16) - 2*floor(m5/32)))} {ts6+50p} {vddl*(1-(floor(m6/16) - 2*floor(m6/32)))} {ts7} {vddl*(1-(floor(m6/16) - 2*floor(m6/32)))} {ts7+50p} {vddl*(1-(floor(m7/16) - 2*floor(m7/32)))})
Xd_m4 dm4 m4 vddl vss drv
Vd_m5 dm5 vss PWL(0 {vddl*(1-(floor(m0/32) - 2*floor(m0/64)))} {ts1} {vddl*(1-(floor(m0/32) - 2*floor(m0/64)))} {ts1+50p} {vddl*(1-(floor(m1/32) - 2*floor(m1/64)))} {ts2} {vddl*(1-(floor(m1/32) - 2*floor(m1/64)))} {ts2+50p} {vddl*(1-(floor(m2/32) - 2*floor(m2/64)))} {ts3} {vddl*(1-(floor(m2/32) - 2*floor(m2/64)))} {ts3+50p} {vddl*(1-(floor(m3/32) - 2*floor(m3/64)))} {ts4} {vddl*(1-(floor(m3/32) - 2*floor(m3/64)))} {ts4+50p} {vddl*(1-(floor(m4/32) - 2*floor(m4/64)))} {ts5} {vddl*(1-(floor(m4/32) - 2*floor(m4/64)))} {ts5+50p} {vddl*(1-(floor(m5/32) - 2*floor(m5/64)))} {ts6} {vddl*(1-(floor(m5/32) - 2*floor(m5/64)))} {ts6+50p} {vddl*(1-(floor(m6/32) - 2*floor(m6/64)))} {ts7} {vddl*(1-(floor(m6/32) - 2*floor(m6/64)))} {ts7+50p} {vddl*(1-(floor(m7/32) - 2*floor(m7/64)))})
Xd_m5 dm5 m5 vddl vss drv
Vd_m6 dm6 vss PWL(0 {vddl*(1-(floor(m0/64) - 2*floor(m0/128)))} {ts1} {vddl*(1-(floor(m0/64) - 2*floor(m0/128)))} {ts1+50p} {vddl*(1-(floor(m1/64) - 2*floor(m1/128)))} {ts2} {vddl*(1-(floor(m1/64) - 2*floor(m1/128)))} {ts2+50p} {vddl*(1-(floor(m2/64) - 2*floor(m2/128)))} {ts3} {vddl*(1-(floor(m2/64) - 2*floor(m2/128)))} {ts3+50p} {vddl*(1-(floor(m3/64) - 2*floor(m3/128)))} {ts4} {vddl*(1-(floor(m3/64) - 2*floor(m3/128)))} {ts4+50p} {vddl*(1-(floor(m4/64) - 2*floor(m4/128)))} {ts5} {vddl*(1-(floor(m4/64) - 2*floor(m4/128)))} {ts5+50p} {vddl*(1-(floor(m5/64) - 2*floor(m5/128)))} {ts6} {vddl*(1-(floor(m5/64) - 2*floor(m5/128)))} {ts6+50p} {vddl*(1-(floor(m6/64) - 2*floor(m6/128)))} {ts7} {vddl*(1-(floor(m6/64) - 2*floor(m6/128)))} {ts7+50p} {vddl*(1-(floor(m7/64) - 2*floor(m7/128)))})
Xd_m6 dm6 m6 vddl vss drv
Vd_m7 dm7 vss PWL(0 {vddl*(1-(floor(m0/128) - 2*floor(m0/256)))} {ts1} {vddl*(1-(floor(m0/128) - 2*floor(m0/256)))} {ts1+50p} {vddl*(1-(floor(m1/128) - 2*floor(m1/256)))} {ts2} {vddl*(1-(floor(m1/128) - 2*floor(m1/256)))} {ts2+50p} {vddl*(1-(floor(m2/128) - 2*floor(m2/256)))} {ts3} {vddl*(1-(floor(m2/128) - 2*floor(m2/256)))} {ts3+50p} {vddl*(1-(floor(m3/128) - 2*floor(m3/256)))} {ts4} {vddl*(1-(floor(m3/128) - 2*floor(m3/256)))} {ts4+50p} {vddl*(1-(floor(m4/128) - 2*floor(m4/256)))} {ts5} {vddl*(1-(floor(m4/128) - 2*floor(m4/256)))} {ts5+50p} {vddl*(1-(floor(m5/128) - 2*floor(m5/256)))} {ts6} {vddl*(1-(floor(m5/128) - 2*floor(m5/256)))} {ts6+50p} {vddl*(1-(floor(m6/128) - 2*floor(m6/256)))} {ts7} {vddl*(1-(floor(m6/128) - 2*floor(m6/256)))} {ts7+50p} {vddl*(1-(floor(m7/128) - 2*floor(m7/256)))})
Xd_m7 dm7 m7 vddl vss drv
Vd_m8 dm8 vss PWL(0 {vddl*(1-(floor(m0/256) - 2*floor(m0/512)))} {ts1} {vddl*(1-(floor(m0/256) - 2*floor(m0/512)))} {ts1+50p} {vddl*(1-(floor(m1/256) - 2*floor(m1/512)))} {ts2} {vddl*(1-(floor(m1/256) - 2*floor(m1/512)))} {ts2+50p} {vddl*(1-(floor(m2/256) - 2*floor(m2/512)))} {ts3} {vddl*(1-(floor(m2/256) - 2*floor(m2/512)))} {ts3+50p} {vddl*(1-(floor(m3/256) - 2*floor(m3/512)))} {ts4} {vddl*(1-(floor(m3/256) - 2*floor(m3/512)))} {ts4+50p} {vddl*(1-(floor(m4/256) - 2*floor(m4/512)))} {ts5} {vddl*(1-(floor(m4/256) - 2*floor(m4/512)))} {ts5+50p} {vddl*(1-(floor(m5/256) - 2*floor(m5/512)))} {ts6} {vddl*(1-(floor(m5/256) - 2*floor(m5/512)))} {ts6+50p} {vddl*(1-(floor(m6/256) - 2*floor(m6/512)))} {ts7} {vddl*(1-(floor(m6/256) - 2*floor(m6/512)))} {ts7+50p} {vddl*(1-(floor(m7/256) - 2*floor(m7/512)))})
Xd_m8 dm8 m8 vddl vss drv
Vd_mt1 dmt1 vss PWL(0 {vddl*(1-(floor(m0/512) >= 1 ? 1 : 0))} {ts1} {vddl*(1-(floor(m0/512) >= 1 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(m1/512) >= 1 ? 1 : 0))} {ts2} {vddl*(1-(floor(m1/512) >= 1 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(m2/512) >= 1 ? 1 : 0))} {ts3} {vddl*(1-(floor(m2/512) >= 1 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(m3/512) >= 1 ? 1 : 0))} {ts4} {vddl*(1-(floor(m3/512) >= 1 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(m4/512) >= 1 ? 1 : 0))} {ts5} {vddl*(1-(floor(m4/512) >= 1 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(m5/512) >= 1 ? 1 : 0))} {ts6} {vddl*(1-(floor(m5/512) >= 1 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(m6/512) >= 1 ? 1 : 0))} {ts7} {vddl*(1-(floor(m6/512) >= 1 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(m7/512) >= 1 ? 1 : 0))})
Xd_mt1 dmt1 mt1 vddl vss drv
Vd_mt2 dmt2 vss PWL(0 {vddl*(1-(floor(m0/512) >= 2 ? 1 : 0))} {ts1} {vddl*(1-(floor(m0/512) >= 2 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(m1/512) >= 2 ? 1 : 0))} {ts2} {vddl*(1-(floor(m1/512) >= 2 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(m2/512) >= 2 ? 1 : 0))} {ts3} {vddl*(1-(floor(m2/512) >= 2 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(m3/512) >= 2 ? 1 : 0))} {ts4} {vddl*(1-(floor(m3/512) >= 2 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(m4/512) >= 2 ? 1 : 0))} {ts5} {vddl*(1-(floor(m4/512) >= 2 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(m5/512) >= 2 ? 1 : 0))} {ts6} {vddl*(1-(floor(m5/512) >= 2 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(m6/512) >= 2 ? 1 : 0))} {ts7} {vddl*(1-(floor(m6/512) >= 2 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(m7/512) >= 2 ? 1 : 0))})
Xd_mt2 dmt2 mt2 vddl vss drv
Vd_mt3 dmt3 vss PWL(0 {vddl*(1-(floor(m0/512) >= 3 ? 1 : 0))} {ts1} {vddl*(1-(floor(m0/512) >= 3 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(m1/512) >= 3 ? 1 : 0))} {ts2} {vddl*(1-(floor(m1/512) >= 3 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(m2/512) >= 3 ? 1 : 0))} {ts3} {vddl*(1-(floor(m2/512) >= 3 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(m3/512) >= 3 ? 1 : 0))} {ts4} {vddl*(1-(floor(m3/512) >= 3 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(m4/512) >= 3 ? 1 : 0))} {ts5} {vddl*(1-(floor(m4/512) >= 3 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(m5/512) >= 3 ? 1 : 0))} {ts6} {vddl*(1-(floor(m5/512) >= 3 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(m6/512) >= 3 ? 1 : 0))} {ts7} {vddl*(1-(floor(m6/512) >= 3 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(m7/512) >= 3 ? 1 : 0))})
Xd_mt3 dmt3 mt3 vddl vss drv
Vd_mt4 dmt4 vss PWL(0 {vddl*(1-(floor(m0/512) >= 4 ? 1 : 0))} {ts1} {vddl*(1-(floor(m0/512) >= 4 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(m1/512) >= 4 ? 1 : 0))} {ts2} {vddl*(1-(floor(m1/512) >= 4 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(m2/512) >= 4 ? 1 : 0))} {ts3} {vddl*(1-(floor(m2/512) >= 4 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(m3/512) >= 4 ? 1 : 0))} {ts4} {vddl*(1-(floor(m3/512) >= 4 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(m4/512) >= 4 ? 1 : 0))} {ts5} {vddl*(1-(floor(m4/512) >= 4 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(m5/512) >= 4 ? 1 : 0))} {ts6} {vddl*(1-(floor(m5/512) >= 4 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(m6/512) >= 4 ? 1 : 0))} {ts7} {vddl*(1-(floor(m6/512) >= 4 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(m7/512) >= 4 ? 1 : 0))})
Xd_mt4 dmt4 mt4 vddl vss drv
Vd_mt5 dmt5 vss PWL(0 {vddl*(1-(floor(m0/512) >= 5 ? 1 : 0))} {ts1} {vddl*(1-(floor(m0/512) >= 5 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(m1/512) >= 5 ? 1 : 0))} {ts2} {vddl*(1-(floor(m1/512) >= 5 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(m2/512) >= 5 ? 1 : 0))} {ts3} {vddl*(1-(floor(m2/512) >= 5 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(m3/512) >= 5 ? 1 : 0))} {ts4} {vddl*(1-(floor(m3/512) >= 5 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(m4/512) >= 5 ? 1 : 0))} {ts5} {vddl*(1-(floor(m4/512) >= 5 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(m5/512) >= 5 ? 1 : 0))} {ts6} {vddl*(1-(floor(m5/512) >= 5 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(m6/512) >= 5 ? 1 : 0))} {ts7} {vddl*(1-(floor(m6/512) >= 5 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(m7/512) >= 5 ? 1 : 0))})
Xd_mt5 dmt5 mt5 vddl vss drv
Vd_mt6 dmt6 vss PWL(0 {vddl*(1-(floor(m0/512) >= 6 ? 1 : 0))} {ts1} {vddl*(1-(floor(m0/512) >= 6 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(m1/512) >= 6 ? 1 : 0))} {ts2} {vddl*(1-(floor(m1/512) >= 6 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(m2/512) >= 6 ? 1 : 0))} {ts3} {vddl*(1-(floor(m2/512) >= 6 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(m3/512) >= 6 ? 1 : 0))} {ts4} {vddl*(1-(floor(m3/512) >= 6 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(m4/512) >= 6 ? 1 : 0))} {ts5} {vddl*(1-(floor(m4/512) >= 6 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(m5/512) >= 6 ? 1 : 0))} {ts6} {vddl*(1-(floor(m5/512) >= 6 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(m6/512) >= 6 ? 1 : 0))} {ts7} {vddl*(1-(floor(m6/512) >= 6 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(m7/512) >= 6 ? 1 : 0))})
Xd_mt6 dmt6 mt6 vddl vss drv
Vd_mt7 dmt7 vss PWL(0 {vddl*(1-(floor(m0/512) >= 7 ? 1 : 0))} {ts1} {vddl*(1-(floor(m0/512) >= 7 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(m1/512) >= 7 ? 1 : 0))} {ts2} {vddl*(1-(floor(m1/512) >= 7 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(m2/512) >= 7 ? 1 : 0))} {ts3} {vddl*(1-(floor(m2/512) >= 7 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(m3/512) >= 7 ? 1 : 0))} {ts4} {vddl*(1-(floor(m3/512) >= 7 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(m4/512) >= 7 ? 1 : 0))} {ts5} {vddl*(1-(floor(m4/512) >= 7 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(m5/512) >= 7 ? 1 : 0))} {ts6} {vddl*(1-(floor(m5/512) >= 7 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(m6/512) >= 7 ? 1 : 0))} {ts7} {vddl*(1-(floor(m6/512) >= 7 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(m7/512) >= 7 ? 1 : 0))})
Xd_mt7 dmt7 mt7 vddl vss drv
Vd_r0 dr0 vss PWL(0 {vddl*(1-(floor(r0/1) - 2*floor(r0/2)))} {ts1} {vddl*(1-(floor(r0/1) - 2*floor(r0/2)))} {ts1+50p} {vddl*(1-(floor(r1/1) - 2*floor(r1/2)))} {ts2} {vddl*(1-(floor(r1/1) - 2*floor(r1/2)))} {ts2+50p} {vddl*(1-(floor(r2/1) - 2*floor(r2/2)))} {ts3} {vddl*(1-(floor(r2/1) - 2*floor(r2/2)))} {ts3+50p} {vddl*(1-(floor(r3/1) - 2*floor(r3/2)))} {ts4} {vddl*(1-(floor(r3/1) - 2*floor(r3/2)))} {ts4+50p} {vddl*(1-(floor(r4/1) - 2*floor(r4/2)))} {ts5} {vddl*(1-(floor(r4/1) - 2*floor(r4/2)))} {ts5+50p} {vddl*(1-(floor(r5/1) - 2*floor(r5/2)))} {ts6} {vddl*(1-(floor(r5/1) - 2*floor(r5/2)))} {ts6+50p} {vddl*(1-(floor(r6/1) - 2*floor(r6/2)))} {ts7} {vddl*(1-(floor(r6/1) - 2*floor(r6/2)))} {ts7+50p} {vddl*(1-(floor(r7/1) - 2*floor(r7/2)))})
Xd_r0 dr0 r0 vddl vss drv
Vd_r1 dr1 vss PWL(0 {vddl*(1-(floor(r0/2) - 2*floor(r0/4)))} {ts1} {vddl*(1-(floor(r0/2) - 2*floor(r0/4)))} {ts1+50p} {vddl*(1-(floor(r1/2) - 2*floor(r1/4)))} {ts2} {vddl*(1-(floor(r1/2) - 2*floor(r1/4)))} {ts2+50p} {vddl*(1-(floor(r2/2) - 2*floor(r2/4)))} {ts3} {vddl*(1-(floor(r2/2) - 2*floor(r2/4)))} {ts3+50p} {vddl*(1-(floor(r3/2) - 2*floor(r3/4)))} {ts4} {vddl*(1-(floor(r3/2) - 2*floor(r3/4)))} {ts4+50p} {vddl*(1-(floor(r4/2) - 2*floor(r4/4)))} {ts5} {vddl*(1-(floor(r4/2) - 2*floor(r4/4)))} {ts5+50p} {vddl*(1-(floor(r5/2) - 2*floor(r5/4)))} {ts6} {vddl*(1-(floor(r5/2) - 2*floor(r5/4)))} {ts6+50p} {vddl*(1-(floor(r6/2) - 2*floor(r6/4)))} {ts7} {vddl*(1-(floor(r6/2) - 2*floor(r6/4)))} {ts7+50p} {vddl*(1-(floor(r7/2) - 2*floor(r7/4)))})
Xd_r1 dr1 r1 vddl vss drv
Vd_r2 dr2 vss PWL(0 {vddl*(1-(floor(r0/4) - 2*floor(r0/8)))} {ts1} {vddl*(1-(floor(r0/4) - 2*floor(r0/8)))} {ts1+50p} {vddl*(1-(floor(r1/4) - 2*floor(r1/8)))} {ts2} {vddl*(1-(floor(r1/4) - 2*floor(r1/8)))} {ts2+50p} {vddl*(1-(floor(r2/4) - 2*floor(r2/8)))} {ts3} {vddl*(1-(floor(r2/4) - 2*floor(r2/8)))} {ts3+50p} {vddl*(1-(floor(r3/4) - 2*floor(r3/8)))} {ts4} {vddl*(1-(floor(r3/4) - 2*floor(r3/8)))} {ts4+50p} {vddl*(1-(floor(r4/4) - 2*floor(r4/8)))} {ts5} {vddl*(1-(floor(r4/4) - 2*floor(r4/8)))} {ts5+50p} {vddl*(1-(floor(r5/4) - 2*floor(r5/8)))} {ts6} {vddl*(1-(floor(r5/4) - 2*floor(r5/8)))} {ts6+50p} {vddl*(1-(floor(r6/4) - 2*floor(r6/8)))} {ts7} {vddl*(1-(floor(r6/4) - 2*floor(r6/8)))} {ts7+50p} {vddl*(1-(floor(r7/4) - 2*floor(r7/8)))})
Xd_r2 dr2 r2 vddl vss drv
Vd_r3 dr3 vss PWL(0 {vddl*(1-(floor(r0/8) - 2*floor(r0/16)))} {ts1} {vddl*(1-(floor(r0/8) - 2*floor(r0/16)))} {ts1+50p} {vddl*(1-(floor(r1/8) - 2*floor(r1/16)))} {ts2} {vddl*(1-(floor(r1/8) - 2*floor(r1/16)))} {ts2+50p} {vddl*(1-(floor(r2/8) - 2*floor(r2/16)))} {ts3} {vddl*(1-(floor(r2/8) - 2*floor(r2/16)))} {ts3+50p} {vddl*(1-(floor(r3/8) - 2*floor(r3/16)))} {ts4} {vddl*(1-(floor(r3/8) - 2*floor(r3/16)))} {ts4+50p} {vddl*(1-(floor(r4/8) - 2*floor(r4/16)))} {ts5} {vddl*(1-(floor(r4/8) - 2*floor(r4/16)))} {ts5+50p} {vddl*(1-(floor(r5/8) - 2*floor(r5/16)))} {ts6} {vddl*(1-(floor(r5/8) - 2*floor(r5/16)))} {ts6+50p} {vddl*(1-(floor(r6/8) - 2*floor(r6/16)))} {ts7} {vddl*(1-(floor(r6/8) - 2*floor(r6/16)))} {ts7+50p} {vddl*(1-(floor(r7/8) - 2*floor(r7/16)))})
Xd_r3 dr3 r3 vddl vss drv
Vd_r4 dr4 vss PWL(0 {vddl*(1-(floor(r0/16) - 2*floor(r0/32)))} {ts1} {vddl*(1-(floor(r0/16) - 2*floor(r0/32)))} {ts1+50p} {vddl*(1-(floor(r1/16) - 2*floor(r1/32)))} {ts2} {vddl*(1-(floor(r1/16) - 2*floor(r1/32)))} {ts2+50p} {vddl*(1-(floor(r2/16) - 2*floor(r2/32)))} {ts3} {vddl*(1-(floor(r2/16) - 2*floor(r2/32)))} {ts3+50p} {vddl*(1-(floor(r3/16) - 2*floor(r3/32)))} {ts4} {vddl*(1-(floor(r3/16) - 2*floor(r3/32)))} {ts4+50p} {vddl*(1-(floor(r4/16) - 2*floor(r4/32)))} {ts5} {vddl*(1-(floor(r4/16) - 2*floor(r4/32)))} {ts5+50p} {vddl*(1-(floor(r5/16) - 2*floor(r5/32)))} {ts6} {vddl*(1-(floor(r5/16) - 2*floor(r5/32)))} {ts6+50p} {vddl*(1-(floor(r6/16) - 2*floor(r6/32)))} {ts7} {vddl*(1-(floor(r6/16) - 2*floor(r6/32)))} {ts7+50p} {vddl*(1-(floor(r7/16) - 2*floor(r7/32)))})
Xd_r4 dr4 r4 vddl vss drv
Vd_r5 dr5 vss PWL(0 {vddl*(1-(floor(r0/32) - 2*floor(r0/64)))} {ts1} {vddl*(1-(floor(r0/32) - 2*floor(r0/64)))} {ts1+50p} {vddl*(1-(floor(r1/32) - 2*floor(r1/64)))} {ts2} {vddl*(1-(floor(r1/32) - 2*floor(r1/64)))} {ts2+50p} {vddl*(1-(floor(r2/32) - 2*floor(r2/64)))} {ts3} {vddl*(1-(floor(r2/32) - 2*floor(r2/64)))} {ts3+50p} {vddl*(1-(floor(r3/32) - 2*floor(r3/64)))} {ts4} {vddl*(1-(floor(r3/32) - 2*floor(r3/64)))} {ts4+50p} {vddl*(1-(floor(r4/32) - 2*floor(r4/64)))} {ts5} {vddl*(1-(floor(r4/32) - 2*floor(r4/64)))} {ts5+50p} {vddl*(1-(floor(r5/32) - 2*floor(r5/64)))} {ts6} {vddl*(1-(floor(r5/32) - 2*floor(r5/64)))} {ts6+50p} {vddl*(1-(floor(r6/32) - 2*floor(r6/64)))} {ts7} {vddl*(1-(floor(r6/32) - 2*floor(r6/64)))} {ts7+50p} {vddl*(1-(floor(r7/32) - 2*floor(r7/64)))})
Xd_r5 dr5 r5 vddl vss drv
Vd_r6 dr6 vss PWL(0 {vddl*(1-(floor(r0/64) - 2*floor(r0/128)))} {ts1} {vddl*(1-(floor(r0/64) - 2*floor(r0/128)))} {ts1+50p} {vddl*(1-(floor(r1/64) - 2*floor(r1/128)))} {ts2} {vddl*(1-(floor(r1/64) - 2*floor(r1/128)))} {ts2+50p} {vddl*(1-(floor(r2/64) - 2*floor(r2/128)))} {ts3} {vddl*(1-(floor(r2/64) - 2*floor(r2/128)))} {ts3+50p} {vddl*(1-(floor(r3/64) - 2*floor(r3/128)))} {ts4} {vddl*(1-(floor(r3/64) - 2*floor(r3/128)))} {ts4+50p} {vddl*(1-(floor(r4/64) - 2*floor(r4/128)))} {ts5} {vddl*(1-(floor(r4/64) - 2*floor(r4/128)))} {ts5+50p} {vddl*(1-(floor(r5/64) - 2*floor(r5/128)))} {ts6} {vddl*(1-(floor(r5/64) - 2*floor(r5/128)))} {ts6+50p} {vddl*(1-(floor(r6/64) - 2*floor(r6/128)))} {ts7} {vddl*(1-(floor(r6/64) - 2*floor(r6/128)))} {ts7+50p} {vddl*(1-(floor(r7/64) - 2*floor(r7/128)))})
Xd_r6 dr6 r6 vddl vss drv
Vd_r7 dr7 vss PWL(0 {vddl*(1-(floor(r0/128) - 2*floor(r0/256)))} {ts1} {vddl*(1-(floor(r0/128) - 2*floor(r0/256)))} {ts1+50p} {vddl*(1-(floor(r1/128) - 2*floor(r1/256)))} {ts2} {vddl*(1-(floor(r1/128) - 2*floor(r1/256)))} {ts2+50p} {vddl*(1-(floor(r2/128) - 2*floor(r2/256)))} {ts3} {vddl*(1-(floor(r2/128) - 2*floor(r2/256)))} {ts3+50p} {vddl*(1-(floor(r3/128) - 2*floor(r3/256)))} {ts4} {vddl*(1-(floor(r3/128) - 2*floor(r3/256)))} {ts4+50p} {vddl*(1-(floor(r4/128) - 2*floor(r4/256)))} {ts5} {vddl*(1-(floor(r4/128) - 2*floor(r4/256)))} {ts5+50p} {vddl*(1-(floor(r5/128) - 2*floor(r5/256)))} {ts6} {vddl*(1-(floor(r5/128) - 2*floor(r5/256)))} {ts6+50p} {vddl*(1-(floor(r6/128) - 2*floor(r6/256)))} {ts7} {vddl*(1-(floor(r6/128) - 2*floor(r6/256)))} {ts7+50p} {vddl*(1-(floor(r7/128) - 2*floor(r7/256)))})
Xd_r7 dr7 r7 vddl vss drv
Vd_r8 dr8 vss PWL(0 {vddl*(1-(floor(r0/256) - 2*floor(r0/512)))} {ts1} {vddl*(1-(floor(r0/256) - 2*floor(r0/512)))} {ts1+50p} {vddl*(1-(floor(r1/256) - 2*floor(r1/512)))} {ts2} {vddl*(1-(floor(r1/256) - 2*floor(r1/512)))} {ts2+50p} {vddl*(1-(floor(r2/256) - 2*floor(r2/512)))} {ts3} {vddl*(1-(floor(r2/256) - 2*floor(r2/512)))} {ts3+50p} {vddl*(1-(floor(r3/256) - 2*floor(r3/512)))} {ts4} {vddl*(1-(floor(r3/256) - 2*floor(r3/512)))} {ts4+50p} {vddl*(1-(floor(r4/256) - 2*floor(r4/512)))} {ts5} {vddl*(1-(floor(r4/256) - 2*floor(r4/512)))} {ts5+50p} {vddl*(1-(floor(r5/256) - 2*floor(r5/512)))} {ts6} {vddl*(1-(floor(r5/256) - 2*floor(r5/512)))} {ts6+50p} {vddl*(1-(floor(r6/256) - 2*floor(r6/512)))} {ts7} {vddl*(1-(floor(r6/256) - 2*floor(r6/512)))} {ts7+50p} {vddl*(1-(floor(r7/256) - 2*floor(r7/512)))})
Xd_r8 dr8 r8 vddl vss drv
Vd_rt1 drt1 vss PWL(0 {vddl*(1-(floor(r0/512) >= 1 ? 1 : 0))} {ts1} {vddl*(1-(floor(r0/512) >= 1 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(r1/512) >= 1 ? 1 : 0))} {ts2} {vddl*(1-(floor(r1/512) >= 1 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(r2/512) >= 1 ? 1 : 0))} {ts3} {vddl*(1-(floor(r2/512) >= 1 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(r3/512) >= 1 ? 1 : 0))} {ts4} {vddl*(1-(floor(r3/512) >= 1 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(r4/512) >= 1 ? 1 : 0))} {ts5} {vddl*(1-(floor(r4/512) >= 1 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(r5/512) >= 1 ? 1 : 0))} {ts6} {vddl*(1-(floor(r5/512) >= 1 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(r6/512) >= 1 ? 1 : 0))} {ts7} {vddl*(1-(floor(r6/512) >= 1 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(r7/512) >= 1 ? 1 : 0))})
Xd_rt1 drt1 rt1 vddl vss drv
Vd_rt2 drt2 vss PWL(0 {vddl*(1-(floor(r0/512) >= 2 ? 1 : 0))} {ts1} {vddl*(1-(floor(r0/512) >= 2 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(r1/512) >= 2 ? 1 : 0))} {ts2} {vddl*(1-(floor(r1/512) >= 2 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(r2/512) >= 2 ? 1 : 0))} {ts3} {vddl*(1-(floor(r2/512) >= 2 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(r3/512) >= 2 ? 1 : 0))} {ts4} {vddl*(1-(floor(r3/512) >= 2 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(r4/512) >= 2 ? 1 : 0))} {ts5} {vddl*(1-(floor(r4/512) >= 2 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(r5/512) >= 2 ? 1 : 0))} {ts6} {vddl*(1-(floor(r5/512) >= 2 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(r6/512) >= 2 ? 1 : 0))} {ts7} {vddl*(1-(floor(r6/512) >= 2 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(r7/512) >= 2 ? 1 : 0))})
Xd_rt2 drt2 rt2 vddl vss drv
Vd_rt3 drt3 vss PWL(0 {vddl*(1-(floor(r0/512) >= 3 ? 1 : 0))} {ts1} {vddl*(1-(floor(r0/512) >= 3 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(r1/512) >= 3 ? 1 : 0))} {ts2} {vddl*(1-(floor(r1/512) >= 3 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(r2/512) >= 3 ? 1 : 0))} {ts3} {vddl*(1-(floor(r2/512) >= 3 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(r3/512) >= 3 ? 1 : 0))} {ts4} {vddl*(1-(floor(r3/512) >= 3 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(r4/512) >= 3 ? 1 : 0))} {ts5} {vddl*(1-(floor(r4/512) >= 3 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(r5/512) >= 3 ? 1 : 0))} {ts6} {vddl*(1-(floor(r5/512) >= 3 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(r6/512) >= 3 ? 1 : 0))} {ts7} {vddl*(1-(floor(r6/512) >= 3 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(r7/512) >= 3 ? 1 : 0))})
Xd_rt3 drt3 rt3 vddl vss drv
Vd_rt4 drt4 vss PWL(0 {vddl*(1-(floor(r0/512) >= 4 ? 1 : 0))} {ts1} {vddl*(1-(floor(r0/512) >= 4 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(r1/512) >= 4 ? 1 : 0))} {ts2} {vddl*(1-(floor(r1/512) >= 4 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(r2/512) >= 4 ? 1 : 0))} {ts3} {vddl*(1-(floor(r2/512) >= 4 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(r3/512) >= 4 ? 1 : 0))} {ts4} {vddl*(1-(floor(r3/512) >= 4 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(r4/512) >= 4 ? 1 : 0))} {ts5} {vddl*(1-(floor(r4/512) >= 4 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(r5/512) >= 4 ? 1 : 0))} {ts6} {vddl*(1-(floor(r5/512) >= 4 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(r6/512) >= 4 ? 1 : 0))} {ts7} {vddl*(1-(floor(r6/512) >= 4 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(r7/512) >= 4 ? 1 : 0))})
Xd_rt4 drt4 rt4 vddl vss drv
Vd_rt5 drt5 vss PWL(0 {vddl*(1-(floor(r0/512) >= 5 ? 1 : 0))} {ts1} {vddl*(1-(floor(r0/512) >= 5 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(r1/512) >= 5 ? 1 : 0))} {ts2} {vddl*(1-(floor(r1/512) >= 5 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(r2/512) >= 5 ? 1 : 0))} {ts3} {vddl*(1-(floor(r2/512) >= 5 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(r3/512) >= 5 ? 1 : 0))} {ts4} {vddl*(1-(floor(r3/512) >= 5 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(r4/512) >= 5 ? 1 : 0))} {ts5} {vddl*(1-(floor(r4/512) >= 5 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(r5/512) >= 5 ? 1 : 0))} {ts6} {vddl*(1-(floor(r5/512) >= 5 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(r6/512) >= 5 ? 1 : 0))} {ts7} {vddl*(1-(floor(r6/512) >= 5 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(r7/512) >= 5 ? 1 : 0))})
Xd_rt5 drt5 rt5 vddl vss drv
Vd_rt6 drt6 vss PWL(0 {vddl*(1-(floor(r0/512) >= 6 ? 1 : 0))} {ts1} {vddl*(1-(floor(r0/512) >= 6 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(r1/512) >= 6 ? 1 : 0))} {ts2} {vddl*(1-(floor(r1/512) >= 6 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(r2/512) >= 6 ? 1 : 0))} {ts3} {vddl*(1-(floor(r2/512) >= 6 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(r3/512) >= 6 ? 1 : 0))} {ts4} {vddl*(1-(floor(r3/512) >= 6 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(r4/512) >= 6 ? 1 : 0))} {ts5} {vddl*(1-(floor(r4/512) >= 6 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(r5/512) >= 6 ? 1 : 0))} {ts6} {vddl*(1-(floor(r5/512) >= 6 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(r6/512) >= 6 ? 1 : 0))} {ts7} {vddl*(1-(floor(r6/512) >= 6 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(r7/512) >= 6 ? 1 : 0))})
Xd_rt6 drt6 rt6 vddl vss drv
Vd_rt7 drt7 vss PWL(0 {vddl*(1-(floor(r0/512) >= 7 ? 1 : 0))} {ts1} {vddl*(1-(floor(r0/512) >= 7 ? 1 : 0))} {ts1+50p} {vddl*(1-(floor(r1/512) >= 7 ? 1 : 0))} {ts2} {vddl*(1-(floor(r1/512) >= 7 ? 1 : 0))} {ts2+50p} {vddl*(1-(floor(r2/512) >= 7 ? 1 : 0))} {ts3} {vddl*(1-(floor(r2/512) >= 7 ? 1 : 0))} {ts3+50p} {vddl*(1-(floor(r3/512) >= 7 ? 1 : 0))} {ts4} {vddl*(1-(floor(r3/512) >= 7 ? 1 : 0))} {ts4+50p} {vddl*(1-(floor(r4/512) >= 7 ? 1 : 0))} {ts5} {vddl*(1-(floor(r4/512) >= 7 ? 1 : 0))} {ts5+50p} {vddl*(1-(floor(r5/512) >= 7 ? 1 : 0))} {ts6} {vddl*(1-(floor(r5/512) >= 7 ? 1 : 0))} {ts6+50p} {vddl*(1-(floor(r6/512) >= 7 ? 1 : 0))} {ts7} {vddl*(1-(floor(r6/512) >= 7 ? 1 : 0))} {ts7+50p} {vddl*(1-(floor(r7/512) >= 7 ? 1 : 0))})
Xd_rt7 drt7 rt7 vddl vss drv

Xtop vcc vddl vss vccr vssr refin outp outn div ref en_bias en_main en_rep en_mux sel en_pre en_out inj_en pw0 pw1
+ b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7 chetrack_analog

.option method=trap klu
.save v(outp) v(outn) v(xtop.obp_m) v(xtop.obn_m) v(xtop.oap_r) v(xtop.oan_r) v(div)
.tran {tmax} {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
wrdata inject.dat v(xtop.obp_m) v(xtop.obn_m) v(xtop.oap_r) v(xtop.oan_r) v(div)
.endc
