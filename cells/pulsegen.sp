* pulsegen: edge-to-pulse generator for the ring's injection (sg13_lv CMOS at vddl)
*
* What it does: on each rising edge of ref (and only the rising edge) it makes one positive
* pulse on inj, inj = (ref & en) & not(delayed (ref & en)). The delay is one inverter (m) whose
* load is trimmed by two binary-weighted MIM capacitors, each switched to vss by an lv nMOS
* under pw0 / pw1; a second inverter restores the edge. A NAND and one inverter drive the
* ring's injection gate.
*
* Ports (order fixed): vddl vss ref en pw0 pw1 inj
*   vddl  logic supply 1.14 to 1.26 V         vss  ground
*   ref   100 MHz CMOS clock from refbuf      en   active high; low holds inj at 0 and stops
*   pw0, pw1  width code, VDDL CMOS levels         every node inside (only ref's gate toggles)
*   inj   CMOS pulse 0 / vddl into the ring's injection nMOS gate plus wire (15 fF)
*
* Contract: width pw1 pw0 = 00, 01, 10, 11 about 60, 80, 105, 130 ps at tt at vddl/2 into 15 fF;
* edges under 25 ps 20-80 %; at most 0.5 mW at 100 MHz; added jitter under 0.1 ps rms.
* Input load on ref about 7 fF (XN1, XP1 gates).
*
* Measured (deck: pulsegen bench, benches/blocks/pulsegen_tb.sp, 15 fF load, ref with 20 ps edges):
*   corner  pw00   pw01   pw10   pw11  (ps)   edge (ps, worst 20-80 %)  power (mW)
*   tt      60.5   79.0  109.3  120.5          14.9                      0.041
*   slow    85.6  113.6  159.3  176.5          21.0                      0.036
*   fast    43.3   55.2   75.2   82.4          11.1                      0.046
*   cold    79.4  107.1  151.5  168.1          19.4                      0.036
*   inj with en low: under 0.3 mV at every corner.
* pw 11 is 120 ps, not 130, at tt: C0 adds less on top of C1 than alone (below).
* Width spread over corners 2.0x to 2.1x (slow/fast); the logic picks pw from the band.
* Added jitter (estimate, tt): sigma_t = sqrt(gamma kT/C)/slew at each node of a path, summed in
* power, gamma = 1.3: leading edge (rn, a, pn, inj) about 0.04 ps rms; trailing edge at pw 11
* (rn, m, db, pn, inj) about 0.07 ps rms; at slow about 1.5x more. Flicker and a .noise study
* come later.
* Wide devices are split in fingers of at most 5 um: single fingers over about 12 um leave the
* kit model's width range (the pMOS current falls tenfold at 32 um).
* Devices: 20 (18 MOS, 2 cap_cmim).

.subckt pulsegen vddl vss ref en pw0 pw1 inj

* gate: rn = not(ref & en). 3 um devices: the edge at rn sets the leading edge of inj, and
* ref sees only about 7 fF, a small part of refbuf's 30 fF load.
XN1 rn  ref x1   vss  sg13_lv_nmos w=3u l=0.13u  ; series pair, 3 um each: rn falls in 50 ps 20-80 % at tt
XN2 x1  en  vss  vss  sg13_lv_nmos w=3u l=0.13u  ; en low opens the stack: rn held high
XP1 rn  ref vddl vddl sg13_lv_pmos w=3u l=0.13u  ; parallel pull-up, restores rn on ref fall
XP2 rn  en  vddl vddl sg13_lv_pmos w=3u l=0.13u  ; en low holds rn at vddl, nothing inside toggles

* direct path: a = ref & en, into the output NAND (drives its 10 um + 10 um gates)
XN3 a   rn  vss  vss  sg13_lv_nmos w=6u  l=0.13u ng=2 ; fan-out about 3 into the NAND gates
XP3 a   rn  vddl vddl sg13_lv_pmos w=10u l=0.13u ng=2 ; a rises on ref rise: leading edge, kept sharp

* delay path: m = delayed a (rises when rn falls). The pMOS XP4 charging m and the switched
* capacitors set the pulse width; 3.4 um gives the 60 ps base width at tt over the residual
* load of the two off capacitors.
XN4 m   rn  vss  vss  sg13_lv_nmos w=1.9u l=0.13u ; resets m when ref falls (not width critical)
XP4 m   rn  vddl vddl sg13_lv_pmos w=3.4u l=0.13u ; width setter: I(XP4) against C(m)
* binary-weighted width trim on m: MIM caps (linear, 1.5 fF/um2, no voltage coefficient), bottom
* plates switched to vss. A switch off leaves its cap in series with the switch's drain junction
* (about 1 fF), which is part of the base load. Adding C0 on top of C1 adds less than C0 alone
* (XP4 is in saturation for longer), so C1 is less than twice C0.
XC0 m   b0  cap_cmim w=2.2u l=2.2u                ; about 7 fF: +18 ps at tt (pw0)
XS0 b0  pw0 vss  vss  sg13_lv_nmos w=1u l=0.13u   ; Ron about 2 kohm: RC 14 ps, off junction small
XC1 m   b1  cap_cmim w=4u   l=4u                  ; about 24 fF: +49 ps at tt (pw1)
XS1 b1  pw1 vss  vss  sg13_lv_nmos w=2u l=0.13u   ; twice XS0 for the same RC on the larger cap
* restoring inverter: db = not m, a sharp edge into the NAND
XN5 db  m   vss  vss  sg13_lv_nmos w=3u l=0.13u   ; db falls on m rise: trailing edge of inj
XP5 db  m   vddl vddl sg13_lv_pmos w=6u l=0.13u   ; re-arms db when ref falls

* output AND: pn = not(a & db), inj = not pn
XN7 pn  a   x2   vss  sg13_lv_nmos w=10u l=0.13u ng=2  ; series pair sized so pn swings fully in a
XN8 x2  db  vss  vss  sg13_lv_nmos w=10u l=0.13u ng=2  ;   60 ps pulse into the 24 um driver gate
XP7 pn  a   vddl vddl sg13_lv_pmos w=10u l=0.13u ng=2  ; pull-ups: pn rise sets inj fall (trailing)
XP8 pn  db  vddl vddl sg13_lv_pmos w=10u l=0.13u ng=2
XN9 inj pn  vss  vss  sg13_lv_nmos w=8u  l=0.13u ng=2  ; 15 fF load: fall 15 ps 20-80 % at tt
XP9 inj pn  vddl vddl sg13_lv_pmos w=16u l=0.13u ng=4  ; 2x for pMOS mobility: rise 15 ps at tt

.ends pulsegen
