* chetrack dac: code law, drain headroom, complementary outputs
.include ../../cells/dac.sp
.option reltol=1e-7 abstol=1e-15 klu

Vcc  vcc  0 {vdd}
Vdl  vddl 0 {vddl}
Iref vcc iref 25u
* lines: Vc* at 0 or 1 V, E* scale them to vddl
Vcb0 cb0 0 0
Eb0 b0 0 cb0 0 {vddl}
Vcb1 cb1 0 0
Eb1 b1 0 cb1 0 {vddl}
Vcb2 cb2 0 0
Eb2 b2 0 cb2 0 {vddl}
Vcb3 cb3 0 0
Eb3 b3 0 cb3 0 {vddl}
Vcm0 cm0 0 0
Em0 m0 0 cm0 0 {vddl}
Vcm1 cm1 0 0
Em1 m1 0 cm1 0 {vddl}
Vcm2 cm2 0 0
Em2 m2 0 cm2 0 {vddl}
Vcm3 cm3 0 0
Em3 m3 0 cm3 0 {vddl}
Vcm4 cm4 0 0
Em4 m4 0 cm4 0 {vddl}
Vcm5 cm5 0 0
Em5 m5 0 cm5 0 {vddl}
Vcm6 cm6 0 0
Em6 m6 0 cm6 0 {vddl}
Vcm7 cm7 0 0
Em7 m7 0 cm7 0 {vddl}
Vcm8 cm8 0 0
Em8 m8 0 cm8 0 {vddl}
Vcmt1 cmt1 0 0
Emt1 mt1 0 cmt1 0 {vddl}
Vcmt2 cmt2 0 0
Emt2 mt2 0 cmt2 0 {vddl}
Vcmt3 cmt3 0 0
Emt3 mt3 0 cmt3 0 {vddl}
Vcmt4 cmt4 0 0
Emt4 mt4 0 cmt4 0 {vddl}
Vcmt5 cmt5 0 0
Emt5 mt5 0 cmt5 0 {vddl}
Vcmt6 cmt6 0 0
Emt6 mt6 0 cmt6 0 {vddl}
Vcmt7 cmt7 0 0
Emt7 mt7 0 cmt7 0 {vddl}
Vcr0 cr0 0 0
Er0 r0 0 cr0 0 {vddl}
Vcr1 cr1 0 0
Er1 r1 0 cr1 0 {vddl}
Vcr2 cr2 0 0
Er2 r2 0 cr2 0 {vddl}
Vcr3 cr3 0 0
Er3 r3 0 cr3 0 {vddl}
Vcr4 cr4 0 0
Er4 r4 0 cr4 0 {vddl}
Vcr5 cr5 0 0
Er5 r5 0 cr5 0 {vddl}
Vcr6 cr6 0 0
Er6 r6 0 cr6 0 {vddl}
Vcr7 cr7 0 0
Er7 r7 0 cr7 0 {vddl}
Vcr8 cr8 0 0
Er8 r8 0 cr8 0 {vddl}
Vcrt1 crt1 0 0
Ert1 rt1 0 crt1 0 {vddl}
Vcrt2 crt2 0 0
Ert2 rt2 0 crt2 0 {vddl}
Vcrt3 crt3 0 0
Ert3 rt3 0 crt3 0 {vddl}
Vcrt4 crt4 0 0
Ert4 rt4 0 crt4 0 {vddl}
Vcrt5 crt5 0 0
Ert5 rt5 0 crt5 0 {vddl}
Vcrt6 crt6 0 0
Ert6 rt6 0 crt6 0 {vddl}
Vcrt7 crt7 0 0
Ert7 rt7 0 crt7 0 {vddl}

* outputs at 1.0 V, mid the rings' port range
Vsm isig_m 0 1.0
Vlm ilat_m 0 1.0
Vsr isig_r 0 1.0
Vlr ilat_r 0 1.0

Xdac vcc vddl 0 iref b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7 r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7
+ isig_m ilat_m isig_r ilat_r dac

.control
set numdgt=10
* band 8, word 0
alter Vcb0 dc = 0
alter Vcb1 dc = 0
alter Vcb2 dc = 0
alter Vcb3 dc = 1
alter Vcm0 dc = 0
alter Vcm1 dc = 0
alter Vcm2 dc = 0
alter Vcm3 dc = 0
alter Vcm4 dc = 0
alter Vcm5 dc = 0
alter Vcm6 dc = 0
alter Vcm7 dc = 0
alter Vcm8 dc = 0
alter Vcmt1 dc = 0
alter Vcmt2 dc = 0
alter Vcmt3 dc = 0
alter Vcmt4 dc = 0
alter Vcmt5 dc = 0
alter Vcmt6 dc = 0
alter Vcmt7 dc = 0
alter Vcr0 dc = 0
alter Vcr1 dc = 0
alter Vcr2 dc = 0
alter Vcr3 dc = 0
alter Vcr4 dc = 0
alter Vcr5 dc = 0
alter Vcr6 dc = 0
alter Vcr7 dc = 0
alter Vcr8 dc = 0
alter Vcrt1 dc = 0
alter Vcrt2 dc = 0
alter Vcrt3 dc = 0
alter Vcrt4 dc = 0
alter Vcrt5 dc = 0
alter Vcrt6 dc = 0
alter Vcrt7 dc = 0
op
echo code 8 0
print i(vsm) i(vlm) i(vsr) i(vlr) v(xdac.xm.ss) v(xdac.xm.sl) v(xdac.xm.nu1) v(xdac.xm.nf0) v(xdac.xm.nb3)
* band 8, word 1
alter Vcb0 dc = 0
alter Vcb1 dc = 0
alter Vcb2 dc = 0
alter Vcb3 dc = 1
alter Vcm0 dc = 1
alter Vcm1 dc = 0
alter Vcm2 dc = 0
alter Vcm3 dc = 0
alter Vcm4 dc = 0
alter Vcm5 dc = 0
alter Vcm6 dc = 0
alter Vcm7 dc = 0
alter Vcm8 dc = 0
alter Vcmt1 dc = 0
alter Vcmt2 dc = 0
alter Vcmt3 dc = 0
alter Vcmt4 dc = 0
alter Vcmt5 dc = 0
alter Vcmt6 dc = 0
alter Vcmt7 dc = 0
alter Vcr0 dc = 1
alter Vcr1 dc = 0
alter Vcr2 dc = 0
alter Vcr3 dc = 0
alter Vcr4 dc = 0
alter Vcr5 dc = 0
alter Vcr6 dc = 0
alter Vcr7 dc = 0
alter Vcr8 dc = 0
alter Vcrt1 dc = 0
alter Vcrt2 dc = 0
alter Vcrt3 dc = 0
alter Vcrt4 dc = 0
alter Vcrt5 dc = 0
alter Vcrt6 dc = 0
alter Vcrt7 dc = 0
op
echo code 8 1
print i(vsm) i(vlm) i(vsr) i(vlr) v(xdac.xm.ss) v(xdac.xm.sl) v(xdac.xm.nu1) v(xdac.xm.nf0) v(xdac.xm.nb3)
* band 8, word 511
alter Vcb0 dc = 0
alter Vcb1 dc = 0
alter Vcb2 dc = 0
alter Vcb3 dc = 1
alter Vcm0 dc = 1
alter Vcm1 dc = 1
alter Vcm2 dc = 1
alter Vcm3 dc = 1
alter Vcm4 dc = 1
alter Vcm5 dc = 1
alter Vcm6 dc = 1
alter Vcm7 dc = 1
alter Vcm8 dc = 1
alter Vcmt1 dc = 0
alter Vcmt2 dc = 0
alter Vcmt3 dc = 0
alter Vcmt4 dc = 0
alter Vcmt5 dc = 0
alter Vcmt6 dc = 0
alter Vcmt7 dc = 0
alter Vcr0 dc = 1
alter Vcr1 dc = 1
alter Vcr2 dc = 1
alter Vcr3 dc = 1
alter Vcr4 dc = 1
alter Vcr5 dc = 1
alter Vcr6 dc = 1
alter Vcr7 dc = 1
alter Vcr8 dc = 1
alter Vcrt1 dc = 0
alter Vcrt2 dc = 0
alter Vcrt3 dc = 0
alter Vcrt4 dc = 0
alter Vcrt5 dc = 0
alter Vcrt6 dc = 0
alter Vcrt7 dc = 0
op
echo code 8 511
print i(vsm) i(vlm) i(vsr) i(vlr) v(xdac.xm.ss) v(xdac.xm.sl) v(xdac.xm.nu1) v(xdac.xm.nf0) v(xdac.xm.nb3)
* band 8, word 512
alter Vcb0 dc = 0
alter Vcb1 dc = 0
alter Vcb2 dc = 0
alter Vcb3 dc = 1
alter Vcm0 dc = 0
alter Vcm1 dc = 0
alter Vcm2 dc = 0
alter Vcm3 dc = 0
alter Vcm4 dc = 0
alter Vcm5 dc = 0
alter Vcm6 dc = 0
alter Vcm7 dc = 0
alter Vcm8 dc = 0
alter Vcmt1 dc = 1
alter Vcmt2 dc = 0
alter Vcmt3 dc = 0
alter Vcmt4 dc = 0
alter Vcmt5 dc = 0
alter Vcmt6 dc = 0
alter Vcmt7 dc = 0
alter Vcr0 dc = 0
alter Vcr1 dc = 0
alter Vcr2 dc = 0
alter Vcr3 dc = 0
alter Vcr4 dc = 0
alter Vcr5 dc = 0
alter Vcr6 dc = 0
alter Vcr7 dc = 0
alter Vcr8 dc = 0
alter Vcrt1 dc = 1
alter Vcrt2 dc = 0
alter Vcrt3 dc = 0
alter Vcrt4 dc = 0
alter Vcrt5 dc = 0
alter Vcrt6 dc = 0
alter Vcrt7 dc = 0
op
echo code 8 512
print i(vsm) i(vlm) i(vsr) i(vlr) v(xdac.xm.ss) v(xdac.xm.sl) v(xdac.xm.nu1) v(xdac.xm.nf0) v(xdac.xm.nb3)
* band 8, word 3071
alter Vcb0 dc = 0
alter Vcb1 dc = 0
alter Vcb2 dc = 0
alter Vcb3 dc = 1
alter Vcm0 dc = 1
alter Vcm1 dc = 1
alter Vcm2 dc = 1
alter Vcm3 dc = 1
alter Vcm4 dc = 1
alter Vcm5 dc = 1
alter Vcm6 dc = 1
alter Vcm7 dc = 1
alter Vcm8 dc = 1
alter Vcmt1 dc = 1
alter Vcmt2 dc = 1
alter Vcmt3 dc = 1
alter Vcmt4 dc = 1
alter Vcmt5 dc = 1
alter Vcmt6 dc = 0
alter Vcmt7 dc = 0
alter Vcr0 dc = 1
alter Vcr1 dc = 1
alter Vcr2 dc = 1
alter Vcr3 dc = 1
alter Vcr4 dc = 1
alter Vcr5 dc = 1
alter Vcr6 dc = 1
alter Vcr7 dc = 1
alter Vcr8 dc = 1
alter Vcrt1 dc = 1
alter Vcrt2 dc = 1
alter Vcrt3 dc = 1
alter Vcrt4 dc = 1
alter Vcrt5 dc = 1
alter Vcrt6 dc = 0
alter Vcrt7 dc = 0
op
echo code 8 3071
print i(vsm) i(vlm) i(vsr) i(vlr) v(xdac.xm.ss) v(xdac.xm.sl) v(xdac.xm.nu1) v(xdac.xm.nf0) v(xdac.xm.nb3)
* band 8, word 3072
alter Vcb0 dc = 0
alter Vcb1 dc = 0
alter Vcb2 dc = 0
alter Vcb3 dc = 1
alter Vcm0 dc = 0
alter Vcm1 dc = 0
alter Vcm2 dc = 0
alter Vcm3 dc = 0
alter Vcm4 dc = 0
alter Vcm5 dc = 0
alter Vcm6 dc = 0
alter Vcm7 dc = 0
alter Vcm8 dc = 0
alter Vcmt1 dc = 1
alter Vcmt2 dc = 1
alter Vcmt3 dc = 1
alter Vcmt4 dc = 1
alter Vcmt5 dc = 1
alter Vcmt6 dc = 1
alter Vcmt7 dc = 0
alter Vcr0 dc = 0
alter Vcr1 dc = 0
alter Vcr2 dc = 0
alter Vcr3 dc = 0
alter Vcr4 dc = 0
alter Vcr5 dc = 0
alter Vcr6 dc = 0
alter Vcr7 dc = 0
alter Vcr8 dc = 0
alter Vcrt1 dc = 1
alter Vcrt2 dc = 1
alter Vcrt3 dc = 1
alter Vcrt4 dc = 1
alter Vcrt5 dc = 1
alter Vcrt6 dc = 1
alter Vcrt7 dc = 0
op
echo code 8 3072
print i(vsm) i(vlm) i(vsr) i(vlr) v(xdac.xm.ss) v(xdac.xm.sl) v(xdac.xm.nu1) v(xdac.xm.nf0) v(xdac.xm.nb3)
* band 8, word 4095
alter Vcb0 dc = 0
alter Vcb1 dc = 0
alter Vcb2 dc = 0
alter Vcb3 dc = 1
alter Vcm0 dc = 1
alter Vcm1 dc = 1
alter Vcm2 dc = 1
alter Vcm3 dc = 1
alter Vcm4 dc = 1
alter Vcm5 dc = 1
alter Vcm6 dc = 1
alter Vcm7 dc = 1
alter Vcm8 dc = 1
alter Vcmt1 dc = 1
alter Vcmt2 dc = 1
alter Vcmt3 dc = 1
alter Vcmt4 dc = 1
alter Vcmt5 dc = 1
alter Vcmt6 dc = 1
alter Vcmt7 dc = 1
alter Vcr0 dc = 1
alter Vcr1 dc = 1
alter Vcr2 dc = 1
alter Vcr3 dc = 1
alter Vcr4 dc = 1
alter Vcr5 dc = 1
alter Vcr6 dc = 1
alter Vcr7 dc = 1
alter Vcr8 dc = 1
alter Vcrt1 dc = 1
alter Vcrt2 dc = 1
alter Vcrt3 dc = 1
alter Vcrt4 dc = 1
alter Vcrt5 dc = 1
alter Vcrt6 dc = 1
alter Vcrt7 dc = 1
op
echo code 8 4095
print i(vsm) i(vlm) i(vsr) i(vlr) v(xdac.xm.ss) v(xdac.xm.sl) v(xdac.xm.nu1) v(xdac.xm.nf0) v(xdac.xm.nb3)
* band 0, word 0
alter Vcb0 dc = 0
alter Vcb1 dc = 0
alter Vcb2 dc = 0
alter Vcb3 dc = 0
alter Vcm0 dc = 0
alter Vcm1 dc = 0
alter Vcm2 dc = 0
alter Vcm3 dc = 0
alter Vcm4 dc = 0
alter Vcm5 dc = 0
alter Vcm6 dc = 0
alter Vcm7 dc = 0
alter Vcm8 dc = 0
alter Vcmt1 dc = 0
alter Vcmt2 dc = 0
alter Vcmt3 dc = 0
alter Vcmt4 dc = 0
alter Vcmt5 dc = 0
alter Vcmt6 dc = 0
alter Vcmt7 dc = 0
alter Vcr0 dc = 0
alter Vcr1 dc = 0
alter Vcr2 dc = 0
alter Vcr3 dc = 0
alter Vcr4 dc = 0
alter Vcr5 dc = 0
alter Vcr6 dc = 0
alter Vcr7 dc = 0
alter Vcr8 dc = 0
alter Vcrt1 dc = 0
alter Vcrt2 dc = 0
alter Vcrt3 dc = 0
alter Vcrt4 dc = 0
alter Vcrt5 dc = 0
alter Vcrt6 dc = 0
alter Vcrt7 dc = 0
op
echo code 0 0
print i(vsm) i(vlm) i(vsr) i(vlr) v(xdac.xm.ss) v(xdac.xm.sl) v(xdac.xm.nu1) v(xdac.xm.nf0) v(xdac.xm.nb3)
* band 15, word 4095
alter Vcb0 dc = 1
alter Vcb1 dc = 1
alter Vcb2 dc = 1
alter Vcb3 dc = 1
alter Vcm0 dc = 1
alter Vcm1 dc = 1
alter Vcm2 dc = 1
alter Vcm3 dc = 1
alter Vcm4 dc = 1
alter Vcm5 dc = 1
alter Vcm6 dc = 1
alter Vcm7 dc = 1
alter Vcm8 dc = 1
alter Vcmt1 dc = 1
alter Vcmt2 dc = 1
alter Vcmt3 dc = 1
alter Vcmt4 dc = 1
alter Vcmt5 dc = 1
alter Vcmt6 dc = 1
alter Vcmt7 dc = 1
alter Vcr0 dc = 1
alter Vcr1 dc = 1
alter Vcr2 dc = 1
alter Vcr3 dc = 1
alter Vcr4 dc = 1
alter Vcr5 dc = 1
alter Vcr6 dc = 1
alter Vcr7 dc = 1
alter Vcr8 dc = 1
alter Vcrt1 dc = 1
alter Vcrt2 dc = 1
alter Vcrt3 dc = 1
alter Vcrt4 dc = 1
alter Vcrt5 dc = 1
alter Vcrt6 dc = 1
alter Vcrt7 dc = 1
op
echo code 15 4095
print i(vsm) i(vlm) i(vsr) i(vlr) v(xdac.xm.ss) v(xdac.xm.sl) v(xdac.xm.nu1) v(xdac.xm.nf0) v(xdac.xm.nb3)
.endc
