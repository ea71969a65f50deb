* dac: sg13_hv current steering, complementary outputs, one reference for both rings

* law: ilat = I_T (x_hi - band dxb - word dxf), isig = I_T - ilat, I_T = 8 iref
* The fine word's matching needs gate area, not current: sigma(I)/I is about 2.3 % um / sqrt(WL)
* for these pMOS, and the unary carry (512 LSB against the nine binary bits) must stay under a
* quarter LSB of sigma. So each 512-LSB unit is 64 um by 70 um at about 1.5 uA, and the fine part
* runs on its own gate line vf at its own small scale rather than being steered at 8x and divided.
* Every fine source uses 2 um fingers, so the kit's narrow-width excess is common to all bits and
* the diode and cancels.
.param x_hi = 0.62
.param dxb  = 0.018
* fine full scale 0.068 of I_T: the tuning budget's 14 % of frequency in the flattest band
.param dxf  = '0.068/4096'

* level shifter, vddl to vcc, sg13_hv only, no static current:
* MA is gated by the input, MB is gated by vddl with its source on the input, so MB conducts
* when in = 0 and MA when in = vddl. q = in at VCC levels, qb = its complement.
* The input (a VDDL CMOS output) sinks MB's current only while the latch flips.
.subckt dac_ls vcc vddl vss in q qb
* nMOS 2u/0.5u at Vgs = 1.14 V (cold) give about 40 uA, 5x the fully-on 0.5u/2u pMOS (about
* 8 uA at Vsg = 2.625 V): the latch always flips and the low side sits below 50 mV.
XMA qb in   vss vss sg13_hv_nmos w=2u l=0.5u
XMB q  vddl in  vss sg13_hv_nmos w=2u l=0.5u
XPA qb q    vcc vcc sg13_hv_pmos w=0.5u l=2u
XPB q  qb   vcc vcc sg13_hv_pmos w=0.5u l=2u
.ends dac_ls

* one ring's part: fixed parts, band, 12-bit fine word, output and dump cascodes
.subckt dac_ring vcc vddl vss iref vc vf en bq0 bq1 bq2 bq3 bqb0 bqb1 bqb2 bqb3
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 isig ilat
* level shifters: enable and fine word
XLE  vcc vddl vss en  eq  eqb  dac_ls
XL0  vcc vddl vss f0  q0  qb0  dac_ls
XL1  vcc vddl vss f1  q1  qb1  dac_ls
XL2  vcc vddl vss f2  q2  qb2  dac_ls
XL3  vcc vddl vss f3  q3  qb3  dac_ls
XL4  vcc vddl vss f4  q4  qb4  dac_ls
XL5  vcc vddl vss f5  q5  qb5  dac_ls
XL6  vcc vddl vss f6  q6  qb6  dac_ls
XL7  vcc vddl vss f7  q7  qb7  dac_ls
XL8  vcc vddl vss f8  q8  qb8  dac_ls
XL9  vcc vddl vss f9  q9  qb9  dac_ls
XL10 vcc vddl vss f10 q10 qb10 dac_ls
XL11 vcc vddl vss f11 q11 qb11 dac_ls

* fixed parts, on the coarse line vc (diode 120u/8u at 25 uA: 4.8 um per uA, Vov ~0.35 V)
* L = 8 um: Early voltage ~300 V, 0.3 V of summing-node travel moves them < 0.1 %.
XPFL sl vc vcc vcc sg13_hv_pmos w={960u*(x_hi-15*dxb-4095*dxf)} l=8u ng=28 ; I_T(x_hi-15dxb-4095dxf) = 58 uA to ilat
XPFS ss vc vcc vcc sg13_hv_pmos w={960u*(1-x_hi)} l=8u ng=36               ; I_T(1-x_hi) = 76 uA to isig

* band: binary 1,2,4,8 x dxb x I_T (3.6 uA unit). A step is 1229 fine LSB; a 0.2 %
* mismatch of the 8-unit source is 0.06 uA, 2 % of a band step: binary is monotonic here.
XPB0 nb0 vc vcc vcc sg13_hv_pmos w={960u*dxb*1} l=8u         ; 3.6 uA
XPB1 nb1 vc vcc vcc sg13_hv_pmos w={960u*dxb*2} l=8u ng=2    ; 7.2 uA
XPB2 nb2 vc vcc vcc sg13_hv_pmos w={960u*dxb*4} l=8u ng=4    ; 14.4 uA
XPB3 nb3 vc vcc vcc sg13_hv_pmos w={960u*dxb*8} l=8u ng=8    ; 28.8 uA
* switch pairs: gate at 0 V = triode, < 10 mV drop; bit 1 sends the unit to isig
XSB0S ss bqb0 nb0 vcc sg13_hv_pmos w=2u l=0.5u
XSB0L sl bq0  nb0 vcc sg13_hv_pmos w=2u l=0.5u
XSB1S ss bqb1 nb1 vcc sg13_hv_pmos w=2u l=0.5u
XSB1L sl bq1  nb1 vcc sg13_hv_pmos w=2u l=0.5u
XSB2S ss bqb2 nb2 vcc sg13_hv_pmos w=4u l=0.5u
XSB2L sl bq2  nb2 vcc sg13_hv_pmos w=4u l=0.5u
XSB3S ss bqb3 nb3 vcc sg13_hv_pmos w=8u l=0.5u
XSB3L sl bq3  nb3 vcc sg13_hv_pmos w=8u l=0.5u

* fine word: 7 unary units of 512 LSB (1.5 uA) on the fine line vf (see header for sizes)
XPU1 nu1 vf vcc vcc sg13_hv_pmos w=64u l=70u ng=32 ; 512 LSB, sigma 0.034 %
XPU2 nu2 vf vcc vcc sg13_hv_pmos w=64u l=70u ng=32
XPU3 nu3 vf vcc vcc sg13_hv_pmos w=64u l=70u ng=32
XPU4 nu4 vf vcc vcc sg13_hv_pmos w=64u l=70u ng=32
XPU5 nu5 vf vcc vcc sg13_hv_pmos w=64u l=70u ng=32
XPU6 nu6 vf vcc vcc sg13_hv_pmos w=64u l=70u ng=32
XPU7 nu7 vf vcc vcc sg13_hv_pmos w=64u l=70u ng=32
* binary bits: one instance each, W scaled by weight in 2 um fingers at L = 70 um, so the
* narrow-width excess (3.7 % at 2 um, tt; 2.2 % at 125 C, 5.2 % at -40 C) is the same in
* every unit, bit and the diode and cancels; below one finger L grows instead. Bits 1 and 0
* use narrower fingers: their excess (8 %, 19 %) is 0.2 LSB at most, within their tolerance.
XPF8 nf8 vf vcc vcc sg13_hv_pmos w=32u  l=70u  ng=16 ; 256 LSB
XPF7 nf7 vf vcc vcc sg13_hv_pmos w=16u  l=70u  ng=8  ; 128 LSB
XPF6 nf6 vf vcc vcc sg13_hv_pmos w=8u   l=70u  ng=4  ; 64 LSB
XPF5 nf5 vf vcc vcc sg13_hv_pmos w=4u   l=70u  ng=2  ; 32 LSB
XPF4 nf4 vf vcc vcc sg13_hv_pmos w=2u   l=70u        ; 16 LSB
XPF3 nf3 vf vcc vcc sg13_hv_pmos w=2u   l=140u       ; 8 LSB
XPF2 nf2 vf vcc vcc sg13_hv_pmos w=2u   l=280u       ; 4 LSB
XPF1 nf1 vf vcc vcc sg13_hv_pmos w=1u   l=290u       ; 2 LSB
XPF0 nf0 vf vcc vcc sg13_hv_pmos w=0.5u l=320u       ; 1 LSB (2.9 nA)
* binary switch pairs (bit 1 -> isig), minimum hv pMOS: Ron x 1.5 uA < 1 mV
XS8S ss qb8 nf8 vcc sg13_hv_pmos w=1u l=0.5u
XS8L sl q8  nf8 vcc sg13_hv_pmos w=1u l=0.5u
XS7S ss qb7 nf7 vcc sg13_hv_pmos w=1u l=0.5u
XS7L sl q7  nf7 vcc sg13_hv_pmos w=1u l=0.5u
XS6S ss qb6 nf6 vcc sg13_hv_pmos w=1u l=0.5u
XS6L sl q6  nf6 vcc sg13_hv_pmos w=1u l=0.5u
XS5S ss qb5 nf5 vcc sg13_hv_pmos w=1u l=0.5u
XS5L sl q5  nf5 vcc sg13_hv_pmos w=1u l=0.5u
XS4S ss qb4 nf4 vcc sg13_hv_pmos w=1u l=0.5u
XS4L sl q4  nf4 vcc sg13_hv_pmos w=1u l=0.5u
XS3S ss qb3 nf3 vcc sg13_hv_pmos w=1u l=0.5u
XS3L sl q3  nf3 vcc sg13_hv_pmos w=1u l=0.5u
XS2S ss qb2 nf2 vcc sg13_hv_pmos w=1u l=0.5u
XS2L sl q2  nf2 vcc sg13_hv_pmos w=1u l=0.5u
XS1S ss qb1 nf1 vcc sg13_hv_pmos w=1u l=0.5u
XS1L sl q1  nf1 vcc sg13_hv_pmos w=1u l=0.5u
XS0S ss qb0 nf0 vcc sg13_hv_pmos w=1u l=0.5u
XS0L sl q0  nf0 vcc sg13_hv_pmos w=1u l=0.5u

* thermometer decoder of u = (w11 w10 w9), sg13_hv CMOS at VCC levels (static; speed is
* irrelevant: minimum devices). Unit k goes to isig when u >= k. tbk = NOT(u >= k), tk = u >= k.
* tb1 = NOR3(q11,q10,q9)
XD1P1 d1a q11 vcc  vcc sg13_hv_pmos w=1u l=0.5u
XD1P2 d1b q10 d1a  vcc sg13_hv_pmos w=1u l=0.5u
XD1P3 tb1 q9  d1b  vcc sg13_hv_pmos w=1u l=0.5u
XD1N1 tb1 q11 vss  vss sg13_hv_nmos w=0.5u l=0.5u
XD1N2 tb1 q10 vss  vss sg13_hv_nmos w=0.5u l=0.5u
XD1N3 tb1 q9  vss  vss sg13_hv_nmos w=0.5u l=0.5u
* tb2 = NOR2(q11,q10)
XD2P1 d2a q11 vcc  vcc sg13_hv_pmos w=1u l=0.5u
XD2P2 tb2 q10 d2a  vcc sg13_hv_pmos w=1u l=0.5u
XD2N1 tb2 q11 vss  vss sg13_hv_nmos w=0.5u l=0.5u
XD2N2 tb2 q10 vss  vss sg13_hv_nmos w=0.5u l=0.5u
* tb3 = NOT(q11 | q10 q9)
XD3P1 d3a q11 vcc  vcc sg13_hv_pmos w=1u l=0.5u
XD3P2 tb3 q10 d3a  vcc sg13_hv_pmos w=1u l=0.5u
XD3P3 tb3 q9  d3a  vcc sg13_hv_pmos w=1u l=0.5u
XD3N1 tb3 q11 vss  vss sg13_hv_nmos w=0.5u l=0.5u
XD3N2 tb3 q10 d3b  vss sg13_hv_nmos w=0.5u l=0.5u
XD3N3 d3b q9  vss  vss sg13_hv_nmos w=0.5u l=0.5u
* tb4 = qb11 (from the shifter)
* tb5 = NOT(q11 (q10 | q9))
XD5P1 tb5 q11 vcc  vcc sg13_hv_pmos w=1u l=0.5u
XD5P2 d5a q10 vcc  vcc sg13_hv_pmos w=1u l=0.5u
XD5P3 tb5 q9  d5a  vcc sg13_hv_pmos w=1u l=0.5u
XD5N1 tb5 q11 d5b  vss sg13_hv_nmos w=0.5u l=0.5u
XD5N2 d5b q10 vss  vss sg13_hv_nmos w=0.5u l=0.5u
XD5N3 d5b q9  vss  vss sg13_hv_nmos w=0.5u l=0.5u
* tb6 = NAND2(q11,q10)
XD6P1 tb6 q11 vcc  vcc sg13_hv_pmos w=1u l=0.5u
XD6P2 tb6 q10 vcc  vcc sg13_hv_pmos w=1u l=0.5u
XD6N1 tb6 q11 d6a  vss sg13_hv_nmos w=0.5u l=0.5u
XD6N2 d6a q10 vss  vss sg13_hv_nmos w=0.5u l=0.5u
* tb7 = NAND3(q11,q10,q9)
XD7P1 tb7 q11 vcc  vcc sg13_hv_pmos w=1u l=0.5u
XD7P2 tb7 q10 vcc  vcc sg13_hv_pmos w=1u l=0.5u
XD7P3 tb7 q9  vcc  vcc sg13_hv_pmos w=1u l=0.5u
XD7N1 tb7 q11 d7a  vss sg13_hv_nmos w=0.5u l=0.5u
XD7N2 d7a q10 d7b  vss sg13_hv_nmos w=0.5u l=0.5u
XD7N3 d7b q9  vss  vss sg13_hv_nmos w=0.5u l=0.5u
* inverters tk = NOT(tbk)
XI1P t1 tb1 vcc vcc sg13_hv_pmos w=1u l=0.5u
XI1N t1 tb1 vss vss sg13_hv_nmos w=0.5u l=0.5u
XI2P t2 tb2 vcc vcc sg13_hv_pmos w=1u l=0.5u
XI2N t2 tb2 vss vss sg13_hv_nmos w=0.5u l=0.5u
XI3P t3 tb3 vcc vcc sg13_hv_pmos w=1u l=0.5u
XI3N t3 tb3 vss vss sg13_hv_nmos w=0.5u l=0.5u
XI5P t5 tb5 vcc vcc sg13_hv_pmos w=1u l=0.5u
XI5N t5 tb5 vss vss sg13_hv_nmos w=0.5u l=0.5u
XI6P t6 tb6 vcc vcc sg13_hv_pmos w=1u l=0.5u
XI6N t6 tb6 vss vss sg13_hv_nmos w=0.5u l=0.5u
XI7P t7 tb7 vcc vcc sg13_hv_pmos w=1u l=0.5u
XI7N t7 tb7 vss vss sg13_hv_nmos w=0.5u l=0.5u
* unary switch pairs (unit k -> isig when tbk low)
XU1S ss tb1  nu1 vcc sg13_hv_pmos w=1u l=0.5u
XU1L sl t1   nu1 vcc sg13_hv_pmos w=1u l=0.5u
XU2S ss tb2  nu2 vcc sg13_hv_pmos w=1u l=0.5u
XU2L sl t2   nu2 vcc sg13_hv_pmos w=1u l=0.5u
XU3S ss tb3  nu3 vcc sg13_hv_pmos w=1u l=0.5u
XU3L sl t3   nu3 vcc sg13_hv_pmos w=1u l=0.5u
XU4S ss qb11 nu4 vcc sg13_hv_pmos w=1u l=0.5u
XU4L sl q11  nu4 vcc sg13_hv_pmos w=1u l=0.5u
XU5S ss tb5  nu5 vcc sg13_hv_pmos w=1u l=0.5u
XU5L sl t5   nu5 vcc sg13_hv_pmos w=1u l=0.5u
XU6S ss tb6  nu6 vcc sg13_hv_pmos w=1u l=0.5u
XU6L sl t6   nu6 vcc sg13_hv_pmos w=1u l=0.5u
XU7S ss tb7  nu7 vcc sg13_hv_pmos w=1u l=0.5u
XU7L sl t7   nu7 vcc sg13_hv_pmos w=1u l=0.5u

* output and dump cascodes. Summing nodes ss, sl sit at vcas + Vsg (vcc - 0.45..0.61 V
* over corners), which leaves the sources >= 0.45 V and the cascode >= 0.47 V at 1.3 V out.
* 100u/0.5u: Vov ~0.25 V at 142 uA; gm x ro ~ 100 makes the output current move < 0.01 %
* over 0.5..1.3 V. The dump pair is an exact copy, so in DC ss and sl do not move when en
* toggles; during the swap both cascodes conduct for a moment (ss, sl dip about 40 mV).
XCS isig gs ss vcc sg13_hv_pmos w=100u l=0.5u ng=10
XCL ilat gs sl vcc sg13_hv_pmos w=100u l=0.5u ng=10
XKS vss  gk ss vcc sg13_hv_pmos w=100u l=0.5u ng=10
XKL vss  gk sl vcc sg13_hv_pmos w=100u l=0.5u ng=10
* cascode bias, one per ring so that the replica's cascode gates switching never kick the
* main's: Vsg ~1.55 V at 5 uA (Vov ~0.85 V), vcas = vcc - 1.55 V, so the summing nodes sit
* about 0.55 V below vcc and track the sources' Vov over corners.
XNB  vcas iref vss vss sg13_hv_nmos w=8u l=8u ng=2   ; 5 uA from the reference diode
XPB  vcas vcas vcc vcc sg13_hv_pmos w=1u l=2u        ; Vov ~0.85 V at 5 uA
* cascode gate drivers: inverters whose low rail is vcas (no DC current)
* gs = vcas when en = 1, vcc when en = 0; gk the opposite.
* Make before break: the pull-downs are strong and fast, the pull-ups weak (0.5u/10u, about
* 1 uA: the 0.4 pF cascode gates take ~0.5 us to rise), so the cascode that takes the current
* is on before the other lets go, and the summing nodes never float up and starve the sources.
XGSP gs eq  vcc  vcc sg13_hv_pmos w=0.5u l=10u
XGSN gs eq  vcas vss sg13_hv_nmos w=2u l=0.5u
XGKP gk eqb vcc  vcc sg13_hv_pmos w=0.5u l=10u
XGKN gk eqb vcas vss sg13_hv_nmos w=2u l=0.5u
* vcas decoupling: the 0.6 pC a cascode gate line brings when it falls dips vcas by < 0.15 V
XCV  vcc vcas cap_cmim w=58u l=58u   ; 5 pF
.ends dac_ring

.subckt dac vcc vddl vss iref en_m en_r b0 b1 b2 b3
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11
+ isig_m ilat_m isig_r ilat_r
* reference: iref in a diode nMOS. L = 8 um: the mirror outputs sit 0.6 V above the
* diode and err by < 0.3 %; 40u/8u in 5 um fingers: port at 0.88 V (fast) to 0.99 V (cold).
XNR  iref iref vss vss sg13_hv_nmos w=40u l=8u ng=8
XNC  vc   iref vss vss sg13_hv_nmos w=40u l=8u ng=8           ; 25 uA into the coarse diode
XNF  vf   iref vss vss sg13_hv_nmos w={40u*32*512*dxf} l=8u ng=2 ; 4 x 512 x I_T x dxf = 6 uA
* coarse diode: 120u/8u at 25 uA, Vov ~0.35 V (the fixed and band sources copy its density)
XPC  vc vc vcc vcc sg13_hv_pmos w=120u l=8u ng=12
* fine diode: four unary units in the same 2 um fingers (6 uA): four times the gm of one unit
* for the large gate area on vf (16 units of 4480 um2 and the bits), same narrow-width excess
XPF  vf vf vcc vcc sg13_hv_pmos w=64u l=70u ng=32 m=4
* band shifters, shared by both rings
XLB0 vcc vddl vss b0 bq0 bqb0 dac_ls
XLB1 vcc vddl vss b1 bq1 bqb1 dac_ls
XLB2 vcc vddl vss b2 bq2 bqb2 dac_ls
XLB3 vcc vddl vss b3 bq3 bqb3 dac_ls
* the two rings
XM vcc vddl vss iref vc vf en_m bq0 bq1 bq2 bq3 bqb0 bqb1 bqb2 bqb3
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 isig_m ilat_m dac_ring
XR vcc vddl vss iref vc vf en_r bq0 bq1 bq2 bq3 bqb0 bqb1 bqb2 bqb3
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 isig_r ilat_r dac_ring
.ends dac
