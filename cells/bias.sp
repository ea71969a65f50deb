* bias: bandgap-referenced bias of chetrack (VCC domain)
*
* What it does
*   A Brokaw bandgap of npn13G2 makes vbg (about 1.04 V, flat over -40..125 C). The same loop
*   drives vbg across one rppd resistor R3, so the driver pMOS carries I = Vbg/R3(rppd); six
*   cascoded sg13_hv pMOS copies of it are sourced from vcc into the consumers. A consumer that
*   multiplies its bias onto its own rppd load keeps I x R(rppd) = Vbg x (Rload/R3): swing holds
*   over process and temperature, while the current itself follows the rppd sheet on purpose.
*   en (VDDL CMOS, active high) is shifted to VCC by an sg13_hv latch; en low turns all off.
*
* Ports (order fixed)
*   vcc vddl vss  supplies (2.5 V, 1.2 V, 0 V)
*   en            VDDL CMOS, active high
*   iref ib_rm ib_rr ib_mux ib_pre ib_buf
*                 25 uA (at tt) each, SOURCED from vcc by a cascoded sg13_hv pMOS into the
*                 consumer's diode-connected sink, port voltage 0.5 V to 1.3 V
*   vbg           bandgap voltage, monitor only (load at most 10 fF)
*
* Contract kept: Vbg/R on rppd; cascoded pMOS sources; bias stays on while consumers power down;
* en low: every supply current under 0.1 uA. Trim: .param bias_ptat_m adds bias_ptat_m x about
* 1 uA of PTAT current (the Brokaw branch current, copied) to iref only; default 0 until the
* ring's drift at constant code is measured.
*
* Why npn13G2 and not pnpMPA: the loop is a Brokaw cell, which needs two npn with free
* collectors; npn13G2 is the kit's characterised HBT with corners (hbt_wcs/bcs) and matches the
* rings' devices. Its vbe at 10 uA (0.73 V at 27 C) puts the zero-TC point at
* 1.04 V, not 1.2 V.
*
* Measured (deck: benches/blocks/bias_tb.sp, run with the dev corner headers tt, slow, fast, cold)
*   corner  vbg_v   each output uA  power_mw  settle_us  compliance 0.5..1.3 V  off (en low)
*   tt      1.040   25.08           0.518     0.16       0.017 %                0.0005 uA
*   slow    1.047   22.56           0.457     0.25       0.020 %                0.0038 uA
*   fast    1.036   27.98           0.595     0.14       0.016 %                0.0005 uA
*   cold    1.044   23.10           0.443     0.15       0.020 %                0.0005 uA
*   The output spread (-10 %..+12 %) is the rppd sheet corner (res_wcs / res_bcs) and its
*   170 ppm/K: it is the intended Vbg/R(rppd), so a consumer's I x R(rppd) holds.
*   vbg over temperature, tt process (scratch sweep of the same circuit): 1.0387..1.0404 V from
*   -40 to 125 C (10 ppm/K box).
*   Mismatch, tt with mismatch, seeds 1..5: vbg 1.003..1.040 V (XMB1/XMB2 and Q1/Q2 offset,
*   times 1 + 2 R2/R1); the six outputs within 0.6 % of each other.
*   Stress over the bench (en rising and falling): npn vce at most 1.39 V (fast, steady state),
*   vbe at most 1.00 V (start-up overshoot of vbg to 2.1 V for about 50 ns at fast).
*   Loop (AC, current injection at vbg, tt / fast / cold): gain 66..69 dB, unity gain 8..11 MHz,
*   phase margin 85..86 degrees; at slow the en-high operating point does not converge (below).
* Simulation notes
*   The en-high DC operating point often fails to converge in ngspice (VBIC with self-heating and
*   PSP); the en-low point converges with .options rshunt=1e12. Start a deck with en low and raise
*   it (settles in under 0.3 us), or give .nodeset v(vbg)=1.04 plus x, d and cp near 1.4, 1.4, 1.1 V.
*   Plain trapezoidal integration at 5..20 ns steps rings step to step on vbg and the outputs
*   (about 1 %, slowly decaying, absent with gear); the bench uses xmu=0.49. At 20 ns steps the
*   start-up sometimes stops with "timestep too small" in the npn; 5 ns steps run at every corner.

.param bias_ptat_m=0

.subckt bias vcc vddl vss en iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg

* ---- en level shifter: enb at VDDL (lv, it never sees more than vddl), then an hv latch
XMI1 enb en vddl vddl sg13_lv_pmos w=1u l=0.13u    ; VDDL inverter, minimum, static load only
XMI2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XML1 en_hb en vss vss sg13_hv_nmos w=4u l=0.5u     ; wide: must beat XML3 with 1.14 V on the gate at cold ss
XML2 en_h enb vss vss sg13_hv_nmos w=4u l=0.5u
XML3 en_hb en_h vcc vcc sg13_hv_pmos w=0.5u l=1u   ; weak cross-coupled load, zero static current
XML4 en_h en_hb vcc vcc sg13_hv_pmos w=0.5u l=1u

* ---- Brokaw core: Q2 = 8 x Q1, so dVbe = VT ln 8 = 54 mV at 27 C
XQ1 d vbg e1 vss npn13G2 Nx=1                      ; 10 uA at 27 C (PTAT), collector at d
XQ2 x vbg e2 vss npn13G2 Nx=1 m=8                  ; 8 unit emitters: dVbe (to be drawn common-centroid with Q1)
XR1 e2 e1 vss rppd w=1u l=20.8u                    ; 5.4 kohm: I = dVbe/R1 = 10 uA a branch at 27 C
XR2 e1 vss vss rppd w=1u l=59.5u                   ; 15.5 kohm: PTAT gain 2 R2/R1 = 5.7 puts vbg at its zero TC (1.04 V)
XMB1 d d vccs vcc sg13_hv_pmos w=5u l=2u m=2        ; diode on Q1: copies I1 into Q2's collector
XMB2 x d vccs vcc sg13_hv_pmos w=5u l=2u m=2        ; same current density as XMD, so d = x and both npn see one vce
* x is the loop's high-impedance node: vbg up -> I1 > I2 -> x up -> less drive -> vbg down.

* ---- V-to-I: x drives the pMOS that feeds vbg into R3; the outputs copy that pMOS
XMD vcc2 x vccs vcc sg13_hv_pmos w=5u l=2u m=5      ; 25 uA at vsg about 1.0 V; l=2u for matching and ro
XMDC vbg cp vcc2 vcc sg13_hv_pmos w=25u l=1u       ; cascode: XMD sees the outputs' vsd, not vcc - vbg
XR3 vbg vss vss rppd w=1u l=161.4u                 ; 41.5 kohm: Vbg/R3 = 25 uA at tt (plus 0.1 % base current)
XRZ x xz vss rppd w=1u l=30u                       ; 7.8 kohm zero with XMCC: cancels the vbg-node pole (R3 x 150 fF)
XMCC vccs xz vccs vcc sg13_hv_pmos w=20u l=20u       ; about 1.7 pF MOS capacitor (inverted: x sits a vsg below vcc); PM 85 deg

* ---- cascode bias: a 5 uA copy sunk from a pMOS diode at 5x the mirror's current density
XMO7 n7 x vccs vcc sg13_hv_pmos w=5u l=2u           ; 5 uA copy (uncascoded: only sets a bias)
XMN7 n7 n7 vss vss sg13_hv_nmos w=2u l=4u          ; 1:1 nMOS mirror, long for low mismatch
XMN8 cp n7 vss vss sg13_hv_nmos w=2u l=4u
XMCB cp cp vccs vcc sg13_hv_pmos w=1.5u l=2u        ; cp = vcc - vsg(5 uA, W/L 0.75): mirrors keep 0.26..0.35 V vsd, ports reach 1.3 V

* ---- outputs: 25 uA each, cascoded (compliance 0.5..1.3 V under 0.02 %)
XMO1 s1 x vccs vcc sg13_hv_pmos w=5u l=2u m=5
XMC1 iref cp s1 vcc sg13_hv_pmos w=25u l=1u
XMO2 s2 x vccs vcc sg13_hv_pmos w=5u l=2u m=5
XMC2 ib_rm cp s2 vcc sg13_hv_pmos w=25u l=1u
XMO3 s3 x vccs vcc sg13_hv_pmos w=5u l=2u m=5
XMC3 ib_rr cp s3 vcc sg13_hv_pmos w=25u l=1u
XMO4 s4 x vccs vcc sg13_hv_pmos w=5u l=2u m=5
XMC4 ib_mux cp s4 vcc sg13_hv_pmos w=25u l=1u
XMO5 s5 x vccs vcc sg13_hv_pmos w=5u l=2u m=5
XMC5 ib_pre cp s5 vcc sg13_hv_pmos w=25u l=1u
XMO6 s6 x vccs vcc sg13_hv_pmos w=5u l=2u m=5
XMC6 ib_buf cp s6 vcc sg13_hv_pmos w=25u l=1u
.if (bias_ptat_m > 0)
XMPT iref d vccs vcc sg13_hv_pmos w=1u l=2u m={bias_ptat_m}  ; PTAT trim: 1/10 of a Brokaw branch a unit (1.1 uA at 27 C, 0.8 uA at -40 C, 1.3 uA at 125 C)
.endif

* ---- start-up and power-down share one node, su ("vbg is low"):
*   en low : XMS4 holds su at vcc; the header is open; d, x and cp are held at vss, so no npn
*            collector floats up toward vcc (vce stays under 1.6 V) and nothing draws current.
*   en high: su is the output of a ratioed inverter on vbg. While vbg is below an nMOS
*            threshold su stays high and holds d, x and cp low: every mirror and cascode is
*            fully on and drives vbg up. When vbg passes an nMOS threshold su falls, the collectors are
*            released from 0 V and the loop settles from below, so neither vce ever passes its
*            final value (1.39 V at fast). The all-zero state cannot hold: it keeps su high.
XMS1 su vbg vss vss sg13_hv_nmos w=2u l=1u         ; sense: at vbg = 1.04 V it holds su near 0 against XMS2 at every corner
XMS2 su en_hb vcc vcc sg13_hv_pmos w=0.5u l=20u    ; about 1 uA load, on only while en is high
XMS4 su en_h vcc vcc sg13_hv_pmos w=0.5u l=0.5u    ; en low: su at vcc (no static current: XMS1 is off with vbg at 0)
XMP1 d su vss vss sg13_hv_nmos w=2u l=0.5u         ; pulls d low fast at en falling, before vbg collapses
XMP2 x su vss vss sg13_hv_nmos w=2u l=0.5u         ; same for x (1.7 pF of XMCC plus the mirror gates)
XMS5 cp su vss vss sg13_hv_nmos w=0.5u l=0.5u      ; opens the cascodes at start-up (else XMDC stays off and vbg stays at 0)
XMH vccs en_hb vcc vcc sg13_hv_pmos w=50u l=0.5u   ; header for every mirror source: 30 mV at 200 uA, common to all, so no ratio error
.ends bias
