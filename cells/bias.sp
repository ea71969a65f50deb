* bias: bandgap-referenced bias of chetrack (VCC domain)
*
* What it does
*   A current-mode bandgap of diode-connected npn13G2 (Banba type). An amplifier holds nodes a and
*   b equal; each is fed by one pMOS branch of the same current I:
*     a: Q1 (1 emitter) in parallel with R3A        b: R1 + Q2 (8 emitters) in parallel with R3B
*   so I = dVbe/R1 + Vbe/R3 = (Vbe + (R3/R1) dVbe)/R3 = Vbg/R3, with Vbg about 1.05 V flat over
*   temperature. I is a Vbg/R(rppd) current by construction, and so is every pMOS copy on the
*   gate line x: no separate V-to-I loop. Six cascoded sg13_hv pMOS copies are sourced from vcc
*   into the consumers; one copy into R4 (= R3) brings out vbg = I x R4. A consumer that multiplies
*   its bias onto its own rppd load keeps I x R(rppd) = Vbg x (Rload/R3): swing holds over process
*   and temperature, while the current itself follows the rppd sheet on purpose.
*   en (VDDL CMOS, active high) is shifted to VCC by a ratioed sg13_hv inverter pair; en low
*   turns all off.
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
* en low: every supply current under 0.1 uA. No PTAT trim yet: a copy of Q1's dVbe/R1 current
* into iref comes once the ring's drift at constant code is measured (an optional trim written
* with .if and m=0 broke the mismatch decks: ngspice built the device with mult=0 and -inf
* mismatch, so it is left out until it is sized).
*
* Why this topology: the DC operating point with en high must converge in ngspice inside every
* larger deck. ngspice starts each npn13G2 junction at its critical voltage (milliamperes of
* collector current) on the first Newton iteration. The previous cut, a Brokaw cell, had both
* collectors on high-impedance nodes, and its operating point ended in NaN from the npn13G2 at tt,
* slow and fast; the kit's VBIC model gives no solution once a collector is a few volts below the
* substrate (one npn13G2 with its collector forced to -10 V fails alone). The same Brokaw netlist
* with a Gummel-Poon npn in place of the kit's converged in all 8 cases tried. Here both npn are
* diode-connected, so each carries its own 1/gm, and the only high-impedance node (x) is MOS-only.
* With the kit's self-heating on, the npn thermal node also went to NaN in the first iterations
* (one npn13G2 on its own already raises the NaN warning); it is off (selft=0): Q1 dissipates
* 2.3 uW, 0.03 K of rise at rth 11 kK/W, so nothing is lost.
* Why npn13G2 and not pnpMPA: the kit's characterised HBT with corners (hbt_wcs/bcs), matched to the
* rings' devices.
*
* Measured (deck: benches/blocks/bias_tb.sp, run with the dev corner headers tt, slow, fast, cold)
*   corner  vbg_v   each output uA  power_mw  settle_us  compl_pct  ioff_ua  op_dev_pct  vbe_max_v
*   tt      1.0491  25.00           0.505     0.61       0.0025     0.0006   0.000       0.75
*   slow    1.0513  22.34           0.426     1.29       0.023      0.0032   0.000       0.63
*   fast    1.0483  28.00           0.596     0.26       0.0016     0.0006   0.000       0.83
*   cold    1.0469  22.89           0.439     0.25       0.0024     0.0006   0.000       0.82
*   settle: en rising to every output within 1 %; compl: iref's change from a 0.5 V to a 1.3 V port;
*   op_dev: the outputs straight from the en-high DC operating point against the same outputs after
*   a power cycle (the operating point is the settled state); vbe_max: both npn are diodes, so vce =
*   vbe, limit 1.6 V, and neither is ever reverse biased.
*   The output spread (-11 %..+12 %) is the rppd sheet corner (res_wcs / res_bcs) and its
*   170 ppm/K: it is the intended Vbg/R(rppd), so a consumer's I x R(rppd) holds.
*   vbg over temperature, tt process (scratch operating points of this cell, -40..125 C):
*   1.0469..1.0496 V (16 ppm/K box).
*   Mismatch, tt with mismatch, seeds 1..5 (same deck): vbg 1.010..1.074 V, outputs 24.0..25.7 uA,
*   the six outputs within 0.5 % of each other in every seed. Over temperature (scratch sweeps)
*   seed 4 (a-b offset 3.9 mV) stays flat, seed 3 falls 19 mV from -40 to 125 C (-115 ppm/K):
*   the mismatch moves the PTAT/CTAT balance; a PTAT trim (not built yet) is the lever.
*   Loop (AC, broken at x with 1 GH / 1 F in a scratch copy; tt, slow, fast, cold): gain 36..42 dB,
*   unity gain 0.8..1.6 MHz, phase margin 90..93 degrees.
*   Device count 46. CPU time of the deck at tt: 11 s.
*
* Simulation notes
*   The en-high and en-low DC operating points converge with .options rshunt=1e12 alone (no
*   .nodeset, no .ic): ngspice's dynamic gmin stepping (its first fallback) or direct Newton.
*   Checked with op decks in scratch: tt, slow, fast, cold; tt with mismatch, seeds 1..20; ports
*   loaded by diode-connected sg13_hv nMOS (4u/1u) instead of 0.9 V sources at the four corners and
*   seeds 1..3; and the deck grown by 100 extra ideal source-resistor loads at the four corners:
*   39 of 39 runs converged, none needing source stepping or the transient fallback.
*   The bench uses xmu=0.49 against step-to-step trapezoidal ringing of the output currents.

.subckt bias vcc vddl vss en iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg

* ---- en level shifter: a defined DC state for every input (no latch, no hysteresis)
XMI1 enb en vddl vddl sg13_lv_pmos w=1u l=0.13u    ; VDDL inverter, minimum, static load only
XMI2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XML1 en_hb en vss vss sg13_hv_nmos w=2u l=0.5u     ; en high: pulls en_hb to 2 mV against XML3 (1.14 V gate at cold ss)
XML3 en_hb vss vcc vcc sg13_hv_pmos w=0.3u l=20u   ; current-limited load: about 1 uA only while en is high, none when low
XML2 en_h en_hb vss vss sg13_hv_nmos w=1u l=0.5u   ; full-swing VCC inverter: en_h = vcc when enabled
XML4 en_h en_hb vcc vcc sg13_hv_pmos w=1u l=0.5u

* ---- core: I = dVbe/R1 + Vbe/R3 in each branch; Q2 = 8 x Q1, so dVbe = VT ln 8 = 54 mV at 27 C
XQ1 a a vss vss npn13G2 Nx=1 selft=0               ; diode: 3.3 uA at 27 C (PTAT); c = b, so vce = vbe (0.70 V)
XQ2 q2 q2 vss vss npn13G2 Nx=1 selft=0 m=8         ; diode, 8 unit emitters (to be drawn common-centroid with Q1)
XR1 b q2 vss rppd w=1u l=63.3u                     ; 16.5 kohm: dVbe/R1 = 3.3 uA at 27 C
XR3A a vss vss rppd w=1u l=406.5u                  ; 106 kohm: Vbe/R3 = 6.6 uA; R3/R1 = 6.42 puts I x R at its zero TC
XR3B b vss vss rppd w=1u l=406.5u                  ; equal to R3A (interdigitate): a = b makes both branches carry I
XM1 a x vccs vcc sg13_hv_pmos w=2.5u l=4u m=2      ; branch a, 10 uA: unit 2.5u/4u (5 uA) everywhere below; long for matching
XM2 b x vccs vcc sg13_hv_pmos w=2.5u l=4u m=2      ; branch b; the unit's 0.55 V overdrive keeps x near 1 V, leaving the amp 0.6 V at 125 C

* ---- amplifier: holds a = b; output x is the gate line of every mirror
XMT t x vccs vcc sg13_hv_pmos w=2.5u l=4u m=2      ; tail, 10 uA, a copy of I (self-biased, so the start-up below)
XPA na b t vcc sg13_hv_pmos w=20u l=2u             ; pMOS pair: input near Vbe (0.58..0.78 V); wide for gm and matching
XPB x a t vcc sg13_hv_pmos w=20u l=2u              ; b above a (current too high) -> x up -> I down
XNA na na vss vss sg13_hv_nmos w=2u l=4u           ; mirror load, long for low mismatch and low channel-length modulation
XNB x na vss vss sg13_hv_nmos w=2u l=4u
XRZ x xz vss rppd w=1u l=30u                       ; 7.8 kohm zero with XMCC
XMCC vccs xz vccs vcc sg13_hv_pmos w=20u l=20u     ; about 1.7 pF MOS capacitor on x: the dominant pole of the loop

* ---- vbg monitor: a copy of I into R4 = R3
XMV vbg x vccs vcc sg13_hv_pmos w=2.5u l=4u m=2    ; 10 uA
XR4 vbg vss vss rppd w=1u l=406.5u                 ; vbg = I x R3 = Vbe + (R3/R1) dVbe

* ---- cascode bias: a 5 uA copy sunk from a weak pMOS diode
XMO7 n7 x vccs vcc sg13_hv_pmos w=2.5u l=4u        ; 5 uA copy (uncascoded: only sets a bias)
XMN7 n7 n7 vss vss sg13_hv_nmos w=2u l=4u          ; 1:1 nMOS mirror, long for low mismatch
XMN8 cp n7 vss vss sg13_hv_nmos w=2u l=4u
XMCB cp cp vccs vcc sg13_hv_pmos w=0.6u l=3u       ; cp = vccs - 2.0 V: output units keep 0.65..0.88 V vsd, ports reach 1.3 V

* ---- outputs: 25 uA each (5 units), cascoded
XMO1 s1 x vccs vcc sg13_hv_pmos w=2.5u l=4u m=5
XMC1 iref cp s1 vcc sg13_hv_pmos w=25u l=1u        ; cascode: wide, so its vsg is about a threshold and the port reaches 1.3 V
XMO2 s2 x vccs vcc sg13_hv_pmos w=2.5u l=4u m=5
XMC2 ib_rm cp s2 vcc sg13_hv_pmos w=25u l=1u
XMO3 s3 x vccs vcc sg13_hv_pmos w=2.5u l=4u m=5
XMC3 ib_rr cp s3 vcc sg13_hv_pmos w=25u l=1u
XMO4 s4 x vccs vcc sg13_hv_pmos w=2.5u l=4u m=5
XMC4 ib_mux cp s4 vcc sg13_hv_pmos w=25u l=1u
XMO5 s5 x vccs vcc sg13_hv_pmos w=2.5u l=4u m=5
XMC5 ib_pre cp s5 vcc sg13_hv_pmos w=25u l=1u
XMO6 s6 x vccs vcc sg13_hv_pmos w=2.5u l=4u m=5
XMC6 ib_buf cp s6 vcc sg13_hv_pmos w=25u l=1u

* ---- start-up: the all-off state is also a solution of the self-biased loop
*   su ("vbg is low") is a ratioed inverter on vbg. While vbg is below an nMOS threshold, XMST
*   pulls x down with a few uA, so every mirror conducts; once vbg passes it, su falls and XMST is
*   off (no current, no offset at the operating point).
XMS1 su vbg vss vss sg13_hv_nmos w=2u l=1u         ; sense: at vbg = 1.05 V it holds su near 10 mV against XMS2 at every corner
XMS2 su en_hb vcc vcc sg13_hv_pmos w=0.5u l=20u    ; about 1 uA load, on only while en is high
XMS4 su en_h vcc vcc sg13_hv_pmos w=0.5u l=0.5u    ; en low: su at vcc (no static current: XMS1 is off with vbg at 0)
XMST x su vss vss sg13_hv_nmos w=0.5u l=2u         ; current-limited pull on x (long): a start-up kick, not a clamp

* ---- power-down (en low): the header opens, so nothing draws current; every node has a DC path
XMP1 vbg en_hb vss vss sg13_hv_nmos w=1u l=0.5u    ; vbg to 0
XMP2 x en_hb vss vss sg13_hv_nmos w=1u l=0.5u      ; mirror gate line to 0 (its sources float with the header open)
XMS5 cp en_hb vss vss sg13_hv_nmos w=0.5u l=0.5u   ; cascode gate to 0
XMH vccs en_hb vcc vcc sg13_hv_pmos w=50u l=0.5u   ; header for every mirror source: 30 mV at 200 uA, common to all, so no ratio error
.ends bias
