* refbuf: reference input buffer

.subckt refbuf vddl vss en refin ref

* stage 1, x1 = not(refin and en)
* sized for noise, not speed: a sine reference crosses vddl/2 at only 0.38 mV/ps, so the channel
* noise integrated on x1 before the next stage decides sets the added jitter
XN1 x1 refin s1  vss  sg13_lv_nmos w=4u l=0.13u m=16 ; 64 um for gm
XN2 s1 en    vss vss  sg13_lv_nmos w=4u l=0.13u m=32 ; en switch, twice XN1: little degeneration
XP1 x1 refin vddl vddl sg13_lv_pmos w=4u l=0.13u m=28 ; 112 um: switching point at vddl/2
XP2 x1 en    vddl vddl sg13_lv_pmos w=1u l=0.13u       ; en low holds x1 high
XC1 x1 vss   cap_cmim w=10u l=10u                      ; about 150 fF: longer integration on x1

* taper, fan-out about 3
XN3 x2 x1  vss  vss  sg13_lv_nmos w=3u l=0.13u m=4     ; 12 um
XP3 x2 x1  vddl vddl sg13_lv_pmos w=3u l=0.13u m=8     ; 24 um, pMOS 2x for mobility
XN4 x3 x2  vss  vss  sg13_lv_nmos w=3u l=0.13u m=3     ; 9 um
XP4 x3 x2  vddl vddl sg13_lv_pmos w=3u l=0.13u m=6     ; 18 um
XN5 ref x3 vss  vss  sg13_lv_nmos w=3u l=0.13u m=3     ; 9 um, 30 fF load
XP5 ref x3 vddl vddl sg13_lv_pmos w=3u l=0.13u m=6     ; 18 um

.ends refbuf
