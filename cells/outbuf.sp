* outbuf: chetrack clock output buffer
*
* What it does: takes the main ring's ob isolation-buffer output (CML) and drives the chip's
* clock output, 100 fF on each of op and on. One cascoded npn13G2 CML gain stage on rppd loads,
* then two emitter followers with nMOS current sinks. en low switches every current off.
*
* Ports (order fixed): vcc vddl vss ib en ip in op on
*   vcc   2.5 V +-5 %, analog supply
*   vddl  1.2 V +-5 %, logic supply (only the reference level of en; nothing here draws from it)
*   vss   0 V
*   ib    25 uA sourced into the port by the bias block (ib_buf); sunk here in a diode-connected
*         sg13_hv nMOS; port at 0.85 to 1.06 V when on, 0.73 to 0.89 V when off (range 0.5 to 1.3 V)
*   en    active high, 0 / vddl; level-shifted here with sg13_hv devices. Low: no tail or
*         follower current (the cell then draws 5 nA besides ib, slow), op and on float up to
*         0.35 to 0.5 V below vcc. After en rises the currents reach 90 % in 38 to 45 ns.
*   ip in CML input from the ring's ob buffer: high level about vcc - Vbe, 250 to 350 mV a side;
*         works for a common mode from vcc - 1.2 V to vcc - 0.6 V. Input capacitance 7.8 to
*         10.6 fF a side (small signal at the balanced point, 3.2 GHz: its largest).
*   op on CML output, in phase with ip / in; high level vcc - Vbe, swing about
*         0.42 V a side at tt.
*
* Electrical contract (architecture, blocks table): >= 300 mVpp single-ended at 3.2 GHz into
* 100 fF at every corner, <= 8 mW at tt.
*
* Measured with the block deck (benches/blocks/outbuf_tb.sp: sine input, 300 mV a side,
* high level vcc - Vbe(T); 100 fF a side), dev corner headers tt, slow, fast, cold:
*   corner  out_swing_mv (3.2 GHz)  out_swing_2g_mv  duty_pct  power_mw  cin_ff
*   tt          419                    415            50.0      6.12      8.8
*   slow        448                    450            50.0      5.64      9.9
*   fast        392                    383            50.0      6.70      7.9
*   cold        429                    426            50.0      5.58      9.1
* Same deck with its parameters moved: input common mode vcc - 1.2 V and vcc - 0.6 V at each
* corner, least 382 mV at 3.2 GHz and 373 mV at 2.0 GHz (fast, vcc - 1.2 V); 250 and 350 mV
* input a side, least 387 / 378 mV (fast, 250 mV). tt with mismatch, seeds 1 to 5: 381 to
* 432 mV, duty 49.2 to 50.3 %, 5.6 to 6.3 mW. duty_pct is the differential duty; each output
* alone, about its own mid level, is high 52 to 53 % of the time (the followers fall in about
* 41 ps, 80 to 20 %, and rise in 30 ps at tt). Highest npn13G2 vce 1.40 V (followers, cold),
* highest vbe 1.02 V (a follower on its rising edge, cold), least vbe +0.51 V (no reverse
* bias); only sg13_hv MOS devices, which take the full supply.
* Operating point: the npn13G2 self-heating node needs gmin or source stepping here, as it does
* for a single follower at 125 C; with rshunt = 1e12 in the deck every operating point tried
* (4 corners x 6 bench variants) converges, without it the unloaded cell at tt did not.
*
* Sizing arithmetic
*   swing:   tail 0.9 mA x RL 460 ohm = 0.41 V a side at the loads; the followers pass it to
*            the pads with a gain near 1 at 3.2 GHz.
*   pull-down current: the followers only source current; the fall is the sink's job.
*            0.42 Vpp as a sine at 3.2 GHz has a peak slope of pi x f x Vpp = 4.2 mV/ps;
*            with 100 fF load + about 25 fF of sink drain, follower and wire, the sink needs
*            C x dV/dt = 125 fF x 4.2 mV/ps = 0.53 mA. 0.7 mA (28 units) leaves 30 % for ss,
*            mirror error and mismatch (measured fall 80-20 % in 41 ps at tt).
*   power:   0.9 + 2 x 0.7 = 2.3 mA, plus mirror error about 5 %, plus ib: 2.45 mA x 2.5 V
*            = 6.1 mW at tt (limit 8).
*   headroom (cold, 2.375 V, -40 C, Vbe about 0.94 V): input high about 1.46 V, tail node
*            0.41 V (0.28 V at the vcc - 1.2 V input common mode) for the tail sink; follower
*            low level 1.0 V for its sink.
*   safe operating area: without the cascodes the pair's off-side vce would be the ring's Vbe
*            plus the pair's Vbe, about 1.85 V at fast; with the cascode bases at vcc the pair sees
*            at most 1.34 V and the cascodes 0.86 V. A follower sees Vbe + swing <= 1.40 V.
*
.subckt outbuf vcc vddl vss ib en ip in op on
* --- gain stage: differential pair under common-base cascodes, rppd loads
XQ1 e1 ip t vss npn13G2 Nx=1    ; smallest emitter: input capacitance about 9 fF a side; 0.45 to 0.9 mA
XQ2 e2 in t vss npn13G2 Nx=1    ; matches XQ1
XQ3 lb vcc e1 vss npn13G2 Nx=1  ; cascode, base at vcc: holds pair vce <= 1.34 V and removes the Miller Cbc at the input
XQ4 la vcc e2 vss npn13G2 Nx=1  ; matches XQ3; on-side vbc +0.42 V forward: too little to conduct, the swing holds at slow (125 C)
XRL1 vcc lb vss rppd w=3u l=5u   ; 460 ohm: 0.9 mA x 460 = 0.41 V swing; 0.3 mA/um of width
XRL2 vcc la vss rppd w=3u l=5u   ; matches XRL1
Cw1 la vss 4f ; wire estimate: 20 um of Metal2 at 0.2 fF/um, load to follower base
Cw2 lb vss 4f ; wire estimate: 20 um of Metal2 at 0.2 fF/um, load to follower base
* --- emitter followers into the pads' 100 fF
XQ5 vcc la op vss npn13G2 Nx=1  ; 0.7 mA: Nx=1 keeps its own capacitance small; vce = Vbe + swing <= 1.40 V
XQ6 vcc lb on vss npn13G2 Nx=1  ; matches XQ5
* --- current sinks: one unit is sg13_hv_nmos 1.25u/0.45u at 25 uA (vgs about 0.95 V at tt)
XMT t vg vss vss sg13_hv_nmos w=1.25u l=0.45u m=36   ; tail 0.9 mA; W/L 100: 93 % of its current at 0.3 V, for the cold tail node of 0.28 to 0.41 V
XMF1 op vg vss vss sg13_hv_nmos w=1.25u l=0.45u m=28  ; follower sink 0.7 mA (arithmetic above); 35 um of drain on the pad
XMF2 on vg vss vss sg13_hv_nmos w=1.25u l=0.45u m=28  ; matches XMF1
XM0 ib ib vss vss sg13_hv_nmos w=1.25u l=0.45u m=1    ; diode for ib: one unit, 25 uA
* --- bias line and enable
XRI ib vg vss rppd w=0.5u l=100u   ; 50 kohm: isolates the diode when vg is pulled low (ib port stays >= 0.73 V); with the 93 gate units a filter of about 15 ns on vg
XMD vg enb vss vss sg13_hv_nmos w=1u l=0.45u   ; power-down: holds vg at vss when en is low
XMN enb en vss vss sg13_hv_nmos w=1u l=0.45u   ; level shifter input: an hv gate at 1.14 V beats the weak load (enb 11 mV)
XMP enb vss vcc vcc sg13_hv_pmos w=0.5u l=10u  ; weak load: 1.5 to 3.6 uA while on; pulls enb to vcc when en is low
.ends outbuf
