* ring: chetrack's four-stage differential CML ring oscillator (main and replica are this cell)
*
* What it does
*   Four CML stages of npn13G2. Each stage has a signal pair (tail 5 x isig) and a cross-coupled
*   latch pair (tail 5 x ilat) on one pair of rppd loads. The DAC keeps isig + ilat = 200 uA and
*   moves current between them: the total (swing) stays constant while the latch fraction
*   x = ilat / (isig + ilat) sets the delay. Raising x lowers the frequency (design review R1).
*   Two identical emitter-follower isolation buffers, always on, take stage 3: oa to the mux, ob to
*   outbuf (main) or to a dummy load of the same size (replica) (R4).
*   Injection (R2): inj, a 0 / vddl pulse, gates an sg13_lv nMOS in the source of an sg13_hv copy
*   (8 units) whose gate node gi has its own diode, fed from vcc and lifted 0.65 V by a
*   degeneration resistor; nothing of the injection sits on the stage tails' lines isig and ilat.
*   The copy draws about 1.8 mA peaks (130 fC a pulse at tt) from stage 0's output o0p through an
*   npn13G2 common-base cascode. An identical dummy (switch gate at vss) sits on o0n. The replica is
*   this cell with inj tied to vss.
*
* Ports, in order
*   vcc   2.5 V +-5 % analog supply
*   vddl  1.2 V +-5 % logic supply (not used inside: en and inj arrive at vddl levels)
*   vss   ground
*   isig  signal-pair reference current, sourced into the port by the DAC (sunk here, mirrored x5)
*   ilat  latch-pair reference current, sourced into the port by the DAC (sunk here, mirrored x5)
*   ib    25 uA from the bias, sunk here; sets both isolation buffers
*   en    vddl CMOS, active high; low turns the core, the injection copy and its diode off. The
*         buffers and the bias chain stay on.
*   inj   vddl CMOS pulse, 60 to 130 ps; the gate of one sg13_lv nMOS, 8.5 to 9.4 fF over the
*         four corners (charge at a 0 to vddl step, over vddl)
*   oap oan  isolation buffer a (to the mux), CML, high level about vcc - Vbe
*   obp obn  isolation buffer b (to outbuf, or the replica's dummy load), same levels
*
* Electrical contract (the lead's, kept)
*   isig, ilat: port voltages 0.86 to 1.23 V over x = 0.29..0.62 at tt, slow, fast and cold
*   (contract 0.5 to 1.3 V). Stage tail = 5 x isig + 5 x ilat = 1.0 mA at 200 uA. ib port 0.92 to
*   1.02 V. Current from vcc with en high: 4.0 mA core, 1.0 mA buffers, 0.14 mA injection diode,
*   0.05 mA keep-alive, bias chain and level shifter (5.17 to 5.41 mA, largest over x, per corner).
*   With en low: 1.04 to 1.08 mA (buffers, bias chain).
*   Swing at oa: 254 to 325 mV single-ended peak-to-peak over x and the four corners.
*   No npn13G2 sees vce or vbe above 1.6 V, and no sg13_lv device sees more than 1.32 V across
*   any pair of terminals, with en high and low and the injection pulsing. Largest seen: vce 1.45 V
*   (injection cascode, ff models at 2.625 V and 125 C), vbe 1.00 V (injection cascode during a
*   pulse, tt models at 2.625 V and -40 C), sg13_lv 1.26 V (the switch's gate to source, = vddl).
*   Checked at x = 0.29 and 0.62 at fast, slow, cold, and 2.625 V with tt models at -40 and 125 C
*   and ff models at 125 C (development runs).
*
* Measured (ngspice 45, schematic with the wire estimates below)
*   benches/ring_split.sp, f at x = 0.29 / 0.44 / 0.62 [GHz]; ratio; largest / smallest
*   |d ln f / dx| between neighbouring points:
*     tt   4.339 / 3.131 / 1.698   2.56   2.31
*     slow 3.703 / 2.741 / 1.575   2.35   2.22
*     fast 4.893 / 3.456 / 1.775   2.76   2.41
*     cold 4.156 / 2.959 / 1.517   2.74   2.53
*   f falls at every step at all four corners. 3.2 GHz lies at x = 0.431 (tt), 0.369 (slow),
*   0.467 (fast) and 0.410 (cold). 2.0 GHz lies at x = 0.582, 0.554, 0.596 and 0.560.
*   Injection, development runs (not a committed deck): pulses from cells/pulsegen.sp at pw 01
*   (79 ps at tt, 113 slow, 55 fast), driven by an ideal 100 MHz 0 / vddl reference with 20 ps
*   edges, x at 3.2 GHz. Phase transfer function g: one pulse a run at 16 phases of the free
*   ring's edges, the edges' advance 1 to 3 ns after the pulse against the run without one:
*     tt   g from -2.90 to +3.00 rad; slope at the stable zero (beta) 0.78 (from three runs
*          0.19 rad apart there; 0.79 between the 16-point neighbours)
*     slow beta 0.69; fast beta 0.84 (same method). With pw 10: 0.85 tt, 0.80 slow, 0.87 fast;
*          with pw 11: 0.89 tt (16-point neighbours).
*   Lock transients at N = 32 (12 reference cycles): a free-running offset of +-0.6 % locks at tt,
*   slow and fast (the edge phase at each injection within 0.2 ps over the last 4 cycles). At tt
*   +1.2 % (ring fast) locks; -0.7 % (ring slow) converges with alternating, slowly decaying steps
*   (7.8 ps spread after 12 cycles); -0.8 % and -1.0 % settle into a two-cycle pattern, not lock:
*   on its advancing side g is steeper than 2 rad/rad beyond about +1.4 rad, so the ring-slow side
*   ends near 0.7 %, not at the +3.0 rad extreme.
*   Locked at zero offset (tt, 10 cycles): locks within 4 cycles; within a reference cycle the
*   first three periods after the pulse are +1.48, -1.28, -0.11 ps off 312.5 ps and the other 29
*   within 0.02 ps; the first harmonic of the edge-phase error over a cycle is 1.9 mrad, a spur
*   estimate of 20 log10(1.9e-3) = -54.5 dBc.
*   benches/blocks/ring_tb.sp (x = 0.45, one ideal 80 ps pulse on a running ring):
*     kick_mv (the isig line's mean move 0.5..1.5 ns after the pulse) under 0.06 mV and
*     ilat_kick_mv under 0.2 mV at all four corners (the copy on the lines moved them 1.35 mV
*     mean, 22 mV peak, tt); the copy's own gate dips 69 to 101 mV and recovers in about 1.5 ns.
*     restart 7.5 to 9.9 ns after en rises.
*   Known limit: after a start, the free-running period drifts (0.33 % at 3 ns, within 0.01 % only
*   from about 12 ns, tt; start_per_ppm 2900 to 3800 over corners). The cause is the latch tails,
*   not the injection: see the core's notes.
*
.subckt ring vcc vddl vss isig ilat ib en inj oap oan obp obn

* ---- reference inputs: sink isig / ilat in diode-connected hv nMOS, mirrored x5 into each stage
* unit 10u/0.5u: the port sits at 0.86..1.23 V for 58..142 uA over corners, under 1.3 V at ss.
* rppd 3.6u x 1u (about 1 k) degenerates every mirror by 0.08..0.14 V, for matching.
XMsi isig isig si  vss sg13_hv_nmos w=10u l=0.5u
XRsi si   vss  vss rppd w=1u l=3.6u
XMli ilat ilat li  vss sg13_hv_nmos w=10u l=0.5u
XRli li   vss  vss rppd w=1u l=3.6u
* line capacitors, hv nMOS 20u x 10u (about 0.9 pF each): filter the DAC's noise on the lines
* (corner about 60 MHz: 1.3 pF against the diode and its degeneration, estimate). Nothing on the
* lines switches any more: the injection has its own gate node (below). A pulse on a running ring
* still dips the lines 3..6 mV for under 0.5 ns through stage 0's own tails (tt).
XCsi vss isig vss vss sg13_hv_nmos w=20u l=10u
XCli vss ilat vss vss sg13_hv_nmos w=20u l=10u

* ---- en: vddl to vcc with a ratioed hv inverter (no static current to speak of: 2 to 4 uA while
* on). enb high pulls both mirror inputs to vss, and everything mirrored from them stops; it also
* opens the injection diode's feed (XMfp, below).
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
XCv  vb  vss cap_cmim w=8u l=8u        ; 96 fF: holds vb to a 13..20 mV dip at 1.8 mA pulses

* ---- core: stage k takes stage k-1; stage 0 takes stage 3 crossed (the ring's inversion)
* loads: rppd 2u x 2.05u = 300 ohm: 1 mA gives 300 mV a side.
* pairs and latches: npn13G2 Nx=1 at 0.3..0.7 mA, below peak fT, so the least capacitance.
* latch emitters: rppd 3u x 0.5u, 55 ohm each: makes the latch give way gradually. With 35 ohm
*   |d ln f / dx| rose to 5.2 near x = 0.62 (tt); with 55 ohm it stays at 4.4 or less.
* signal-tail cascode npn13G2 Nx=1 (base vcb): hides the 60 fF of the hv mirror's drain from the
*   pair's common emitter. That capacitance feeds the pair a current at every switching edge and
*   cuts the tuning range from 2.5:1 to 2.1:1 (tt).
* The latch tail goes uncascoded. The price: once the ring swings, el rises about 40 mV on
*   average, the latch mirrors' gate to drain capacitance lifts the ilat line 4 mV, and the line
*   takes about 3 ns to recover, so the free-running period drifts 0.7 % to 0 over the first
*   12 ns after a start (tt). A cascode there (npn13G2, base vcb) holds the period within 0.01 %
*   from 1.1 ns, but with 55 ohm latch emitters the ring stops at x = 0.62, cold, and with 77 ohm
*   (which restarts it) the range falls to 2.42:1 (tt) and the swing to 238 mV (fast, x = 0.29).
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

* ---- injection: a pulse-gated copy of a reference current drawn from o0p through a cascode
* The copy has its own gate node gi, set by its own diode, and shares no node with the stage
* tails: each pulse's kick (the copy's source falls about 0.45 V and its gate capacitance pulls gi
* down 70 to 100 mV) stays on gi. Before, the copy sat on the isig and ilat lines, and each pulse
* pulled them down 22 mV for about 3 ns (all tails and the frequency moved; spur at zero offset
* -19.5 dBc, inject bench, tt).
* diode: hv nMOS 10u/0.5u (the copy's unit) at about 135 uA from vcc through rppd, degenerated
*   by rppd 4.2 k: gi = Vgs + 0.65 V = 1.59..1.68 V over corners. The 0.65 V lift lets the copy
*   drive its source down through the switch: with gi on the lines (1.0 V) the copy gave at most
*   0.76 mA and beta 0.59 (tt); the lift gives 1.8 mA peaks and beta 0.78.
* feed: rppd 5.7 k from vcc; I = (vcc - gi) / R, +-8 % with vcc +-5 %, which moves gi by
*   +-0.06 V (tt). The hv pMOS switch (gate enb) stops it when en is low (no current in the replica
*   while it is off).
* gi capacitor: hv nMOS 10u x 10u, about 0.45 pF: takes the pulse's kick on gi (70..100 mV on a
*   running ring); gi recovers in about 1.5 ns through the diode, well before the next pulse.
* copy: 8 units on gi. The switch limits the current: 1.8 mA peak, about 130 fC a pulse (pw 01,
*   tt). Twelve units give no more (their source capacitance eats the pulse). The lv switch's
*   current tracks the pulse generator's speed, so the injected charge, not the pulse width,
*   stays about constant over corners (beta 0.69..0.84, above). beta stops near 0.8: a pulse on
*   one node resets the ring's phase only partly (an ideal 2 mA pulse gives 0.80, tt).
*   The copy's source is switched, not its drain. So the lv switch never sees more than the copy's
*   source voltage (0.79..0.89 V at rest), and the copy's drain may sit high.
* keep-alive: rppd 36 k from the copy's source to vss, about 23 uA through copy and cascode,
*   always on while en is high: the source rests 0.8 V up and returns within 0.3 ns of each
*   pulse (an off copy's source crawls back for nanoseconds, and its current keeps flowing into
*   o0p). The same 23 uA flow on the dummy side.
* switch: sg13_lv nMOS 5u/0.13u, 8.5..9.4 fF of gate charge at vddl (contract: at most 10 fF).
* cascode: npn13G2 Nx=1, base vb: the emitter sits at 1.05..1.28 V, so the cascode's vce stays
*   at 1.44 V or less with its collector at vcc (2.625 V, 125 C).
* dummy: the same copy, cascode, switch (gate at vss) and keep-alive on o0n, so both sides of
*   stage 0 carry the same capacitance and current.
XMfp vf  enb  vcc vcc sg13_hv_pmos w=10u l=0.45u  ; feed switch: about 0.7 k on, 90 mV at 135 uA
XRf  vf  gi   vss rppd w=1u l=22u                 ; 5.7 k: about 135 uA into the diode at tt
XMgd gi  gi   sgd vss sg13_hv_nmos w=10u l=0.5u   ; the copy's unit, diode-connected
XRd  sgd vss  vss rppd w=1u l=16u                 ; 4.2 k: lifts gi 0.65 V above the diode's Vgs
XCg  vss gi   vss vss sg13_hv_nmos w=10u l=10u    ; 0.45 pF: takes the pulse's kick on gi
XMis ie  gi   is  vss sg13_hv_nmos w=10u l=0.5u m=8 ; copy: 1.8 mA peaks, switch-limited
XMsw is  inj  vss vss sg13_lv_nmos w=5u l=0.13u   ; the switch, under 10 fF of gate
XRk1 is  vss  vss rppd w=0.5u l=70u               ; keep-alive, 36 k: about 23 uA
XQci o0p vb   ie  vss npn13G2 Nx=1                ; common-base cascode into o0p
XMds de  gi   ds  vss sg13_hv_nmos w=10u l=0.5u m=8 ; dummy copy
XMdw ds  vss  vss vss sg13_lv_nmos w=5u l=0.13u   ; dummy switch, gate at vss
XRk2 ds  vss  vss rppd w=0.5u l=70u               ; dummy keep-alive
XQcd o0n vb   de  vss npn13G2 Nx=1                ; dummy cascode on o0n

.ends ring
