* ring: chetrack's four-stage differential CML ring oscillator (main and replica are this cell)
*
* What it does
*   Four CML stages of npn13G2. Each stage has a signal pair (tail 5 x isig) and a cross-coupled
*   latch pair (tail 5 x ilat) on one pair of rppd loads. The DAC keeps isig + ilat = 200 uA and
*   moves current between them: the total (swing) stays constant while the latch fraction
*   x = ilat / (isig + ilat) sets the delay. Raising x lowers the frequency (design review R1).
*   Two identical emitter-follower isolation buffers, always on, take stage 3: oa to the mux, ob to
*   outbuf (main) or to a dummy load of the same size (replica) (R4).
*   Injection (R2): inj, a 0 / vddl pulse, gates an sg13_lv nMOS in the source of an sg13_hv
*   mirror made of 6 units on each reference line (about 0.95 mA at tt). The copy is drawn
*   from stage 0's output o0p through an npn13G2 common-base cascode. An identical dummy
*   (switch gate at vss) sits on o0n. The replica is this cell with inj tied to vss.
*
* Ports, in order
*   vcc   2.5 V +-5 % analog supply
*   vddl  1.2 V +-5 % logic supply (not used inside: en and inj arrive at vddl levels)
*   vss   ground
*   isig  signal-pair reference current, sourced into the port by the DAC (sunk here, mirrored x5)
*   ilat  latch-pair reference current, sourced into the port by the DAC (sunk here, mirrored x5)
*   ib    25 uA from the bias, sunk here; sets both isolation buffers and the cascode bleed
*   en    vddl CMOS, active high; low turns the core and the injection copy off. The buffers,
*         the cascode bleed and the bias chain stay on.
*   inj   vddl CMOS pulse, 60 to 130 ps; the gate of one sg13_lv nMOS, about 9 fF
*   oap oan  isolation buffer a (to the mux), CML, high level about vcc - Vbe
*   obp obn  isolation buffer b (to outbuf, or the replica's dummy load), same levels
*
* Electrical contract (the lead's, kept)
*   isig, ilat: port voltages 0.86 to 1.23 V over x = 0.29..0.62 at tt, slow, fast and cold
*   (contract 0.5 to 1.3 V). Stage tail = 5 x isig + 5 x ilat = 1.0 mA at 200 uA. ib port 0.92 to
*   1.02 V. Current from vcc with en high: 4.0 mA core, 1.0 mA buffers, 0.1 mA for bleed, bias chain
*   and level shifter (5.0 to 5.24 mA). With en low: 1.1 mA (buffers, bleed, chain).
*   Swing at oa: 253 to 325 mV single-ended peak-to-peak over x and the four corners.
*   No npn13G2 sees vce or vbe above 1.6 V, and no sg13_lv device sees more than 1.32 V across
*   any pair of terminals, with en high and low and the injection pulsing. Largest seen: vce 1.44 V
*   (injection cascode, tt models at 2.625 V and 125 C), vbe 0.94 V (cold), sg13_lv 1.29 V
*   (the switch's gate to drain, fast). Checked at fast, slow, cold, and 2.625 V at 125 C with tt
*   and ff models.
*
* Measured (ngspice 45, schematic with the wire estimates below)
*   benches/ring_split.sp, f at x = 0.29 / 0.44 / 0.62 [GHz]; ratio; largest / smallest
*   |d ln f / dx| between neighbouring points:
*     tt   4.339 / 3.131 / 1.697   2.56   2.31
*     slow 3.703 / 2.741 / 1.574   2.35   2.21
*     fast 4.892 / 3.455 / 1.775   2.76   2.41
*     cold 4.156 / 2.959 / 1.517   2.74   2.54
*   f falls at every step at all four corners. 3.2 GHz lies at x = 0.43 (tt), 0.37 (slow),
*   0.47 (fast) and 0.41 (cold). 2.0 GHz lies at x = 0.58, 0.56, 0.60 and 0.56.
*   Injection at tt, 3.2 GHz: ideal 0 / 1.2 V pulses, 100 ps wide, 20 ps edges, 100 MHz. Locks to
*   32 x 100 MHz from a free-running ring 0.79 % slow (0.90 % marginal, 0.99 % not) and 1.24 % fast
*   (1.29 % not); 0.79 % at N = 32 is a correction of 1.59 rad a cycle. At 12 pulse timings, one
*   pulse moved the phase by between +1.37 and -2.5 rad. These injection figures come from
*   development runs, not a committed deck; the inject bench is to repeat them.
*   benches/blocks/ring_tb.sp at tt: restart 8.7 ns after en rises; one pulse dips the isig line
*   by 22 mV and vb by 8.5 mV.
*
.subckt ring vcc vddl vss isig ilat ib en inj oap oan obp obn

* ---- reference inputs: sink isig / ilat in diode-connected hv nMOS, mirrored x5 into each stage
* unit 10u/0.5u: the port sits at 0.86..1.23 V for 58..142 uA over corners, under 1.3 V at ss.
* rppd 3.6u x 1u (about 1 k) degenerates every mirror by 0.08..0.14 V, for matching.
XMsi isig isig si  vss sg13_hv_nmos w=10u l=0.5u
XRsi si   vss  vss rppd w=1u l=3.6u
XMli ilat ilat li  vss sg13_hv_nmos w=10u l=0.5u
XRli li   vss  vss rppd w=1u l=3.6u
* line capacitors, hv nMOS 20u x 10u (about 0.9 pF each): the injection copy's source falls
* 0.6 V at each pulse and its gate capacitance kicks both lines. This holds the kick to about
* 22 mV (47 mV with 4 units and no capacitor). They also filter the DAC's noise on the lines
* (time constant about 2.5 ns: 1.3 pF against the diode and its degeneration, estimate).
XCsi vss isig vss vss sg13_hv_nmos w=20u l=10u
XCli vss ilat vss vss sg13_hv_nmos w=20u l=10u

* ---- en: vddl to vcc with a ratioed hv inverter (no static current to speak of: 2 to 4 uA while
* on). enb high pulls both mirror inputs to vss, and everything mirrored from them stops.
XMep enb vss vcc vcc sg13_hv_pmos w=0.45u l=8u   ; weak pull-up, 2..4 uA: the nMOS wins by 10x
XMen enb en  vss vss sg13_hv_nmos w=1u l=0.45u   ; 20 uA or more at en = 1.14 V, ss -40 C
XMes isig enb vss vss sg13_hv_nmos w=2u l=0.45u  ; shunts the DAC's current, port under 0.2 V
XMel ilat enb vss vss sg13_hv_nmos w=2u l=0.45u

* ---- bias chain: vb for the injection cascodes and vcb for the signal-tail cascodes
* vcb = 2 Vbe + 20 uA x 6.3 k: 1.25 V at 125 C to 1.74 V at -40 C, which puts the signal mirrors'
* drains at 0.48 V or more. vb = vcb + 20 uA x 18 k: the injection emitter sits at 1.05..1.28 V,
* so the cascode never sees 1.6 V when its collector is at vcc.
XRv1 vcc vb  vss rppd w=0.5u l=53u     ; about 27 k
XRv2 vb  vcb vss rppd w=0.5u l=35u     ; about 18 k
XRv3 vcb vq  vss rppd w=0.5u l=12u     ; about 6.3 k
XQv1 vq  vq  vm  vss npn13G2 Nx=1
XQv2 vm  vm  vss vss npn13G2 Nx=1
XCv  vb  vss cap_cmim w=8u l=8u        ; 96 fF: holds vb through the injection's base-current step

* ---- core: stage k takes stage k-1; stage 0 takes stage 3 crossed (the ring's inversion)
* loads: rppd 2u x 2.05u = 300 ohm: 1 mA gives 300 mV a side.
* pairs and latches: npn13G2 Nx=1 at 0.3..0.7 mA, below peak fT, so the least capacitance.
* latch emitters: rppd 3u x 0.5u, 55 ohm each: makes the latch give way gradually. With 35 ohm
*   |d ln f / dx| rose to 5.2 near x = 0.62 (tt); with 55 ohm it stays at 4.4 or less.
* signal-tail cascode npn13G2 Nx=1 (base vcb): hides the 60 fF of the hv mirror's drain from the
*   pair's common emitter. That capacitance feeds the pair a current at every switching edge and
*   cuts the tuning range from 2.5:1 to 2.1:1 (tt). The latch tail goes uncascoded: it matters less,
*   and a cascode there leaves the operating point with .ic hard to converge.
* tails: hv nMOS 10u/0.5u m=5 with rppd m=5 (200 ohm): x5 copies of isig and ilat.
* node capacitance: hv nMOS gate capacitor 6.45u x 2u (about 59 fF at 2.2..2.5 V). Its oxide
*   capacitance rises at ff where rppd falls (and the reverse at ss). Frequency at the ends of
*   the range spreads 0.85..1.07 of tt over corners, against 0.79..1.19 with cap_cmim.
* wires: each output runs about 30 um of Metal2 to the next stage (6 fF); stage 3's run 20 um
*   further to the two buffers (10 fF).

* stage 0 (inputs o3n / o3p: the ring's one inversion)
XRLp0 vcc o0p vss rppd w=2u l=2.05u
XRLn0 vcc o0n vss rppd w=2u l=2.05u
XQsp0 o0n o3n es0 vss npn13G2 Nx=1
XQsn0 o0p o3p es0 vss npn13G2 Nx=1
XQlp0 o0n o0p elp0 vss npn13G2 Nx=1
XQln0 o0p o0n eln0 vss npn13G2 Nx=1
XRep0 elp0 el0 vss rppd w=3u l=0.5u
XRen0 eln0 el0 vss rppd w=3u l=0.5u
XQts0 es0 vcb ds0 vss npn13G2 Nx=1
XMs0 ds0 isig ss0 vss sg13_hv_nmos w=10u l=0.5u m=5
XRs0 ss0 vss vss rppd w=1u l=3.6u m=5
XMl0 el0 ilat sl0 vss sg13_hv_nmos w=10u l=0.5u m=5
XRl0 sl0 vss vss rppd w=1u l=3.6u m=5
XCp0 vss o0p vss vss sg13_hv_nmos w=6.45u l=2u
XCn0 vss o0n vss vss sg13_hv_nmos w=6.45u l=2u
Cwp0 o0p vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um
Cwn0 o0n vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um

* stage 1
XRLp1 vcc o1p vss rppd w=2u l=2.05u
XRLn1 vcc o1n vss rppd w=2u l=2.05u
XQsp1 o1n o0p es1 vss npn13G2 Nx=1
XQsn1 o1p o0n es1 vss npn13G2 Nx=1
XQlp1 o1n o1p elp1 vss npn13G2 Nx=1
XQln1 o1p o1n eln1 vss npn13G2 Nx=1
XRep1 elp1 el1 vss rppd w=3u l=0.5u
XRen1 eln1 el1 vss rppd w=3u l=0.5u
XQts1 es1 vcb ds1 vss npn13G2 Nx=1
XMs1 ds1 isig ss1 vss sg13_hv_nmos w=10u l=0.5u m=5
XRs1 ss1 vss vss rppd w=1u l=3.6u m=5
XMl1 el1 ilat sl1 vss sg13_hv_nmos w=10u l=0.5u m=5
XRl1 sl1 vss vss rppd w=1u l=3.6u m=5
XCp1 vss o1p vss vss sg13_hv_nmos w=6.45u l=2u
XCn1 vss o1n vss vss sg13_hv_nmos w=6.45u l=2u
Cwp1 o1p vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um
Cwn1 o1n vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um

* stage 2
XRLp2 vcc o2p vss rppd w=2u l=2.05u
XRLn2 vcc o2n vss rppd w=2u l=2.05u
XQsp2 o2n o1p es2 vss npn13G2 Nx=1
XQsn2 o2p o1n es2 vss npn13G2 Nx=1
XQlp2 o2n o2p elp2 vss npn13G2 Nx=1
XQln2 o2p o2n eln2 vss npn13G2 Nx=1
XRep2 elp2 el2 vss rppd w=3u l=0.5u
XRen2 eln2 el2 vss rppd w=3u l=0.5u
XQts2 es2 vcb ds2 vss npn13G2 Nx=1
XMs2 ds2 isig ss2 vss sg13_hv_nmos w=10u l=0.5u m=5
XRs2 ss2 vss vss rppd w=1u l=3.6u m=5
XMl2 el2 ilat sl2 vss sg13_hv_nmos w=10u l=0.5u m=5
XRl2 sl2 vss vss rppd w=1u l=3.6u m=5
XCp2 vss o2p vss vss sg13_hv_nmos w=6.45u l=2u
XCn2 vss o2n vss vss sg13_hv_nmos w=6.45u l=2u
Cwp2 o2p vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um
Cwn2 o2n vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um

* stage 3
XRLp3 vcc o3p vss rppd w=2u l=2.05u
XRLn3 vcc o3n vss rppd w=2u l=2.05u
XQsp3 o3n o2p es3 vss npn13G2 Nx=1
XQsn3 o3p o2n es3 vss npn13G2 Nx=1
XQlp3 o3n o3p elp3 vss npn13G2 Nx=1
XQln3 o3p o3n eln3 vss npn13G2 Nx=1
XRep3 elp3 el3 vss rppd w=3u l=0.5u
XRen3 eln3 el3 vss rppd w=3u l=0.5u
XQts3 es3 vcb ds3 vss npn13G2 Nx=1
XMs3 ds3 isig ss3 vss sg13_hv_nmos w=10u l=0.5u m=5
XRs3 ss3 vss vss rppd w=1u l=3.6u m=5
XMl3 el3 ilat sl3 vss sg13_hv_nmos w=10u l=0.5u m=5
XRl3 sl3 vss vss rppd w=1u l=3.6u m=5
XCp3 vss o3p vss vss sg13_hv_nmos w=6.45u l=2u
XCn3 vss o3n vss vss sg13_hv_nmos w=6.45u l=2u
Cwp3 o3p vss 10f ; wire estimate: 50 um of Metal2 at 0.2 fF/um (next stage and both buffers)
Cwn3 o3n vss 10f ; wire estimate: 50 um of Metal2 at 0.2 fF/um (next stage and both buffers)

* ---- isolation buffers a and b: identical emitter followers on stage 3, always on
* ib sinks in a 4u/1u hv diode (0.96 V at 25 uA, tt); each follower's sink is 10 units = 250 uA,
* enough to slew 300 mV into 20 fF plus its own capacitance in 35 ps. 1.0 mA for both buffers.
* The follower sinks are not degenerated: nothing downstream needs their currents to match better.
XMbi ib  ib vss vss sg13_hv_nmos w=4u l=1u
XQap vcc o3p oap vss npn13G2 Nx=1
XQan vcc o3n oan vss npn13G2 Nx=1
XMap oap ib vss vss sg13_hv_nmos w=4u l=1u m=10
XMan oan ib vss vss sg13_hv_nmos w=4u l=1u m=10
XQbp vcc o3p obp vss npn13G2 Nx=1
XQbn vcc o3n obn vss npn13G2 Nx=1
XMbp obp ib vss vss sg13_hv_nmos w=4u l=1u m=10
XMbn obn ib vss vss sg13_hv_nmos w=4u l=1u m=10

* ---- injection: a pulse-gated copy of the tail reference drawn from o0p through a cascode
* copy: hv nMOS 10u/0.5u m=6 on each reference line (the stage tails' unit): 0.93..0.97 mA over
*   the split at tt (0.83..1.01 mA over corners) with the switch held on. Sized for the weaker,
*   advancing side of the phase response: 4 units gave at most +0.92 rad a pulse at 3.2 GHz, tt,
*   short of the 1.2 rad that 0.6 % at N = 32 needs; 6 units lock from 0.79 % slow.
*   The copy's source is switched, not its drain. So the lv switch never sees more than the copy's
*   source voltage (0.73 V when off), and the copy's drain may sit high.
* switch: sg13_lv nMOS 5u/0.13u, about 9 fF of gate; its 0.14 V drop stands in for the tails'
*   source degeneration.
* cascode: npn13G2 Nx=1, base vb: the emitter sits at 1.05..1.28 V, so the cascode's vce stays
*   at 1.44 V or less with its collector at vcc (2.625 V, 125 C).
* bleed: 1 x ib (25 uA) through each cascode, always on (from ib, so also when en is low): keeps the
*   emitter at a defined voltage and the cascode ready to conduct.
* dummy: the same parts on o0n, switch gate at vss, so both sides of stage 0 carry the same
*   capacitance and bleed.
XMis ie  isig is  vss sg13_hv_nmos w=10u l=0.5u m=6
XMil ie  ilat is  vss sg13_hv_nmos w=10u l=0.5u m=6
XMsw is  inj  vss vss sg13_lv_nmos w=5u l=0.13u
XQci o0p vb   ie  vss npn13G2 Nx=1
XMbl1 ie ib   vss vss sg13_hv_nmos w=4u l=1u
XMds de  isig ds  vss sg13_hv_nmos w=10u l=0.5u m=6
XMdl de  ilat ds  vss sg13_hv_nmos w=10u l=0.5u m=6
XMdw ds  vss  vss vss sg13_lv_nmos w=5u l=0.13u
XQcd o0n vb   de  vss npn13G2 Nx=1
XMbl2 de ib   vss vss sg13_hv_nmos w=4u l=1u

.ends ring
