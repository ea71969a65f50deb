* dac: sg13_hv current steering, complementary outputs, one reference for both rings

* law: ilat = I_T (x_hi - band dxb - word dxf), isig = I_T - ilat, I_T = 8 iref
* The sinks are nMOS; a bit's current goes to the isig or the ilat diode and is mirrored out by
* pMOS. The switches take their gates straight from the logic's vddl levels and work as cascodes:
* an on switch's gate sits at vddl in either state, so its unit's drain does not move when a bit
* changes and no drain charge moves between the outputs.
* Matching needs gate area and overdrive, not current: each 512-LSB unit is 64 um by 140 um, and
* the fine part runs on its own gate line vfn at its own small scale.
.param x_hi = 0.62
.param dxb  = 0.018
* fine full scale 0.068 of I_T: the tuning budget's 14 % of frequency in the flattest band
.param dxf  = '0.068/4096'

* switch pair and the complement of its bit
* Every switch of the fine word carries its sink's current at one density, so every sink's drain
* sits at one voltage and a sink near the edge of saturation errs as much as the others.
.subckt dac_sw vddl vss bit tail ss sl params: w=8u l=0.5u
XS  ss bit  tail vss sg13_hv_nmos w={w} l={l}
XL  sl bitn tail vss sg13_hv_nmos w={w} l={l}
XIP bitn bit vddl vddl sg13_hv_pmos w=1u l=0.5u   ; complement, only the switch gate to drive
XIN bitn bit vss  vss  sg13_hv_nmos w=0.5u l=0.5u
.ends dac_sw

* one ring's part: fixed parts, band, 12-bit fine word, output mirrors
* the fine word arrives as nine binary bits f0..f8 and seven thermometer lines t1..t7
.subckt dac_ring vcc vddl vss iref vfn bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 t1 t2 t3 t4 t5 t6 t7 isig ilat

* fixed parts on the iref line (diode 80u/8u at 25 uA, Vov about 0.18 V at cold)
XNFL fl iref vss vss sg13_hv_nmos w={640u*(x_hi-15*dxb-4095*dxf)} l=8u ng=16 ; 56 uA to ilat
XNFS fs iref vss vss sg13_hv_nmos w={640u*(1-x_hi)} l=8u ng=24              ; 76 uA to isig
* cascodes at vddl, as the switches: the mirror diodes kick when a ring's port steps at its
* enable, and their wide drains on the iref line would carry that into the other ring
XKFL sl vddl fl vss sg13_hv_nmos w=256u l=0.5u ng=32 ; the fine switches' density
XKFS ss vddl fs vss sg13_hv_nmos w=352u l=0.5u ng=44 ; the same

* band: binary 1, 2, 4, 8 x dxb x I_T (3.6 uA unit)
* A step is about 1080 fine LSB, so a 0.2 % error of the 8-unit sink is 2 % of a step.
XNB0 nb0 iref vss vss sg13_hv_nmos w={640u*dxb*1} l=8u ng=2
XNB1 nb1 iref vss vss sg13_hv_nmos w={640u*dxb*2} l=8u ng=4
XNB2 nb2 iref vss vss sg13_hv_nmos w={640u*dxb*4} l=8u ng=8
XNB3 nb3 iref vss vss sg13_hv_nmos w={640u*dxb*8} l=8u ng=16
XSB0S ss bp0 nb0 vss sg13_hv_nmos w=4u  l=0.5u
XSB0L sl bn0 nb0 vss sg13_hv_nmos w=4u  l=0.5u
XSB1S ss bp1 nb1 vss sg13_hv_nmos w=8u  l=0.5u
XSB1L sl bn1 nb1 vss sg13_hv_nmos w=8u  l=0.5u
XSB2S ss bp2 nb2 vss sg13_hv_nmos w=16u l=0.5u
XSB2L sl bn2 nb2 vss sg13_hv_nmos w=16u l=0.5u
XSB3S ss bp3 nb3 vss sg13_hv_nmos w=32u l=0.5u
XSB3L sl bn3 nb3 vss sg13_hv_nmos w=32u l=0.5u

* fine unary units, 512 LSB each
XNU1 nu1 vfn vss vss sg13_hv_nmos w=64u l=140u ng=32 ; 1.7 uA, Vov about 0.2 V
XNU2 nu2 vfn vss vss sg13_hv_nmos w=64u l=140u ng=32
XNU3 nu3 vfn vss vss sg13_hv_nmos w=64u l=140u ng=32
XNU4 nu4 vfn vss vss sg13_hv_nmos w=64u l=140u ng=32
XNU5 nu5 vfn vss vss sg13_hv_nmos w=64u l=140u ng=32
XNU6 nu6 vfn vss vss sg13_hv_nmos w=64u l=140u ng=32
XNU7 nu7 vfn vss vss sg13_hv_nmos w=64u l=140u ng=32

* fine binary bits
* Every sink uses 2 um fingers, so the narrow-width excess is common to bits, units and diode.
* Below one finger L grows instead. Bits 1 and 0 use narrower fingers, whose larger excess their
* shorter L takes back.
XNF8 nf8 vfn vss vss sg13_hv_nmos w=32u  l=140u  ng=16
XNF7 nf7 vfn vss vss sg13_hv_nmos w=16u  l=140u  ng=8
XNF6 nf6 vfn vss vss sg13_hv_nmos w=8u   l=140u  ng=4
XNF5 nf5 vfn vss vss sg13_hv_nmos w=4u   l=140u  ng=2
XNF4 nf4 vfn vss vss sg13_hv_nmos w=2u   l=140u
XNF3 nf3 vfn vss vss sg13_hv_nmos w=2u   l=280u
XNF2 nf2 vfn vss vss sg13_hv_nmos w=2u   l=560u
XNF1 nf1 vfn vss vss sg13_hv_nmos w=1u   l=510u
XNF0 nf0 vfn vss vss sg13_hv_nmos w=0.5u l=440u

* switches
XW8 vddl vss f8 nf8 ss sl dac_sw w=4u
XW7 vddl vss f7 nf7 ss sl dac_sw w=2u
XW6 vddl vss f6 nf6 ss sl dac_sw w=1u
XW5 vddl vss f5 nf5 ss sl dac_sw w=0.5u
XW4 vddl vss f4 nf4 ss sl dac_sw w=0.5u l=1u
XW3 vddl vss f3 nf3 ss sl dac_sw w=0.5u l=2u
XW2 vddl vss f2 nf2 ss sl dac_sw w=0.5u l=2u
XW1 vddl vss f1 nf1 ss sl dac_sw w=0.5u l=2u
XW0 vddl vss f0 nf0 ss sl dac_sw w=0.5u l=2u
XU1 vddl vss t1 nu1 ss sl dac_sw
XU2 vddl vss t2 nu2 ss sl dac_sw
XU3 vddl vss t3 nu3 ss sl dac_sw
XU4 vddl vss t4 nu4 ss sl dac_sw
XU5 vddl vss t5 nu5 ss sl dac_sw
XU6 vddl vss t6 nu6 ss sl dac_sw
XU7 vddl vss t7 nu7 ss sl dac_sw

* output mirrors, 1:1
* These four set each ring's split, so their matching sets most of the main/replica offset that
* the dac adds: 64u/3u runs at 1.3 times the overdrive of 80u/2u (Vsg about 1.35 V at 130 uA)
* on a longer L. 52u/4u matched better, but at slow it left the summing nodes so low that the
* codes' currents no longer added. A 160u/4u pair took 100 ns to settle, longer than the window
* bench's lead-in. The ports differ from the diodes by about the same in both mirrors, so the
* split x keeps it out.
XPDS ss ss   vcc vcc sg13_hv_pmos w=64u l=3u ng=6
XPOS isig ss vcc vcc sg13_hv_pmos w=64u l=3u ng=6
XPDL sl sl   vcc vcc sg13_hv_pmos w=64u l=3u ng=6
XPOL ilat sl vcc vcc sg13_hv_pmos w=64u l=3u ng=6
.ends dac_ring

.subckt dac vcc vddl vss iref b0 b1 b2 b3
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7
+ isig_m ilat_m isig_r ilat_r
* reference: iref into a diode nMOS
* L = 8 um, so the sinks err by < 0.3 % over their drain range.
XNR  iref iref vss vss sg13_hv_nmos w=80u l=8u ng=16
* fine line: a copy of iref folded into one unary unit (1.7 uA)
* The unit's drain is held by a follower on the gate line instead of being tied to its gate: the
* line's 0.6 nF of gate then settles in microseconds, where a diode's own gm took over 100 us.
* XCFD makes vfd the loop's dominant pole: at 50 um square the loop rang.
XNC  fc   iref vss vss sg13_hv_nmos w={80u*8*512*dxf} l=8u
XPC1 fc   fc   vcc vcc sg13_hv_pmos w=20u l=4u ng=2 ; 1:1 fold, L for matching
XPC2 vfd  fc   vcc vcc sg13_hv_pmos w=20u l=4u ng=2
XNFD vfd  vfn  vss vss sg13_hv_nmos w=64u l=140u ng=32 ; a unit, as the sinks
XNFF vcc  vfd  vfn vss sg13_hv_nmos w=40u l=0.5u       ; follower: 200 uA at low Vgs
XNFB vfn  iref vss vss sg13_hv_nmos w=640u l=8u ng=64  ; 200 uA: the follower's pole above the loop's
XNFL vfn  vfn  vss vss sg13_hv_nmos w=1u l=10u        ; a weak diode: vfn defined with the follower off
XCFD vss  vfd  vss vss sg13_hv_nmos w=70u l=70u      ; about 23 pF

* start-up boost
* A 16-fold copy of the feed charges vfd through XBD while vfn is low. Once vfn passes XKN's
* threshold, below its working level, XKN takes the copy to vss and XBD is cut off.
XBS  bs   fc   vcc vcc sg13_hv_pmos w=320u l=4u ng=32 ; 27 uA
XBD  bs   bs   vfd vss sg13_hv_nmos w=10u l=0.5u      ; diode: 27 uA at small drop
XKN  bs   vfn  vss vss sg13_hv_nmos w=8u l=0.5u       ; sinks the copy once vfn is up

* band complements, shared by both rings
XBP0 bn0 b0 vddl vddl sg13_hv_pmos w=1u l=0.5u  ; static: minimum devices
XBN0 bn0 b0 vss  vss  sg13_hv_nmos w=0.5u l=0.5u
XBP1 bn1 b1 vddl vddl sg13_hv_pmos w=1u l=0.5u
XBN1 bn1 b1 vss  vss  sg13_hv_nmos w=0.5u l=0.5u
XBP2 bn2 b2 vddl vddl sg13_hv_pmos w=1u l=0.5u
XBN2 bn2 b2 vss  vss  sg13_hv_nmos w=0.5u l=0.5u
XBP3 bn3 b3 vddl vddl sg13_hv_pmos w=1u l=0.5u
XBN3 bn3 b3 vss  vss  sg13_hv_nmos w=0.5u l=0.5u
* the two rings
XM vcc vddl vss iref vfn b0 b1 b2 b3 bn0 bn1 bn2 bn3
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7 isig_m ilat_m dac_ring
XR vcc vddl vss iref vfn b0 b1 b2 b3 bn0 bn1 bn2 bn3
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7 isig_r ilat_r dac_ring
.ends dac
