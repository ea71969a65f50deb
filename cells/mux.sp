* chetrack mux: CML 2:1 multiplexer, main ring (a) or replica ring (b) to the prescaler
*
* Ports (order fixed): vcc vddl vss ib en sel ap an bp bn op on
*   vcc      analog supply, 2.5 V +-5%
*   vddl     logic supply, 1.2 V +-5%: the enable and select decoding runs on it
*   vss      ground and substrate
*   ib       25 uA sourced into the port by the bias, sunk in a diode-connected sg13_hv nMOS;
*            port at 0.83 to 0.98 V over the corners; it keeps flowing while en is low
*   en       VDDL logic, active high; low: tails and bias-line sinks off (under 2 nA in all)
*   sel      VDDL logic; 0 passes a (main ring), 1 passes b (replica ring)
*   ap an    CML from the main ring's oa isolation buffer (high level about vcc - Vbe)
*   bp bn    CML from the replica ring's oa isolation buffer
*   op on    CML to the prescaler's ip/in; op follows ap (or bp)
*
* How it works. Each input is AC coupled through a 13.5 fF MIM capacitor onto its pair's base
* node, biased about 0.5 V below vcc through 20 kohm of rppd from its own bias line (vba for a,
* vbb for b). Coupling capacitor and base node (9 to 12 fF) divide the input by 0.53 to 0.6, so
* the input sees the capacitor in series with the base node and only about 0.3 of any change of
* the pair's input capacitance: the capacitance at ap/an moves by 0.37 to 0.61 fF between sel = 0,
* sel = 1 and en = 0 (design review R4). AC coupling also frees the pair from the input's DC
* level: at the cold corner Vbe is 1.1 to 1.2 V, and a pair direct-coupled at vcc - Vbe would
* leave no room for its tail (design review R12). The two pairs share the rppd loads. Both tails
* hang from the same gate line gen; sel opens the source of one tail and closes the other's with
* an sg13_lv nMOS switch, so a select change moves no gate charge and settles within 2 ns; en
* connects gen to the diode or grounds it. sel and en are thus shifted to the vcc domain in
* current mode: the VDDL logic drives only ground-referenced nodes (tail sources at 0.05 V, gate
* line at 1.0 V at most), and the sg13_hv tails carry the switched currents up to the vcc-domain
* emitter nodes. A deselected pair's collector-base capacitance is cancelled by a cross-coupled
* neutralising npn13G2 of the same size, so the unselected input reaches the output at -90 dB and
* below (-51 dB worst of 5 mismatch samples, against the kit's 10% area sigma). The unselected
* input sees the selected one only through the output node, an off or quiet pair and its coupling
* capacitor into the 50 ohm of its ring's buffer, and through no shared bias line.
*
* Output levels (the prescaler takes these): the loads' level directly, no emitter followers.
*   high level vcc (2.375 to 2.625 V), low level vcc - 0.31 to 0.35 V (tail 0.62 to 0.69 mA on
*   500 ohm), common mode vcc - 0.16 V; at 6 GHz at least 230 mV a side single-ended pp.
*   Source impedance 500 ohm a side; sized for 20 fF plus an npn13G2 Nx = 2 pair a side.
*   A prescaler pair with its base at vcc has its emitter at vcc - 0.16 - Vbe: 1.0 V at cold.
*   With en low both outputs sit at vcc.
*
* Figures (benches/blocks/mux_tb.sp with the dev corner headers; 250 mV a side in for swing,
* 300 mV a side at 3.2 GHz for isolation and capacitance; prescaler load as above):
*   corner            tt      cold    slow    fast
*   swing 6 GHz mV    263     274     231     279     (a side, single-ended pp; b path equal)
*   swing 3.2 GHz mV  307     328     290     309
*   swing 1 GHz mV    317     345     308     312
*   a to b inputs dB  -92.1   -90.1   -89.5   -94.9   (ap alone driven, the stress case; with
*                                                      antiphase drive below -190 by symmetry)
*   a to output dB    -96.4   -93.7   -90.8   -102.5  (b selected)
*   Cin at ap fF      5.9-6.4 6.3-6.8 6.4-7.0 5.5-5.8
*   Cin change fF     0.46    0.49    0.61    0.37    (sel = 0, sel = 1, en = 0)
*   power mW          1.84    1.70    1.68    2.02    (en high, ib's 25 uA included)
*   off current uA    0.0003  0.0001  0.0016  0.0009
*   tt with mismatch (5 seeds): a to b -112 to -117 dB antiphase, -91 to -92 dB ap alone;
*   a to output -51 to -67 dB; Cin change 0.16 to 0.49 fF; swing 6 GHz 255 to 275 mV.
*   Timing (scratch transient decks): en rising to 0.2 V differential out in 19 to 21 ns (all
*   four corners); sel: old input gone in 0.8 ns, new one at 90% in 1.6 ns (cold, slow); en
*   edges kick ap by 0.13 mV at most (50 ohm source). Stress: vce <= 1.40 V (cold), reverse
*   vbe <= 0.89 V (fast, during an en edge); lv terminals under 1.1 V.
*
.subckt mux vcc vddl vss ib en sel ap an bp bn op on

* ---- bias and decoding ---------------------------------------------------------------------
* diode for ib: W/L = 8 puts the gate line at 0.83-0.98 V, inside the 0.5-1.3 V port range and
* below vddl (1.14 V at least), so the lv pMOS pass below turns off with its gate at vddl
XMD   ib   ib   sd   vss  sg13_hv_nmos w=4u l=0.5u
* replica of the tails' source switches (always on): 3 units for the 75 uA of the diode and the
* two bias-line sinks, 24 units for a 0.6 mA tail: equal drop (45-75 mV), so the mirror ratio holds
XSD   sd   vddl vss  vss  sg13_lv_nmos w=0.42u l=0.13u m=3
* gate-line decoupling: holds gen against the tails' gate-drain coupling of the input signal
XCG   gen  vss  cap_cmim w=8u l=8u
* enb, selb: minimum lv inverters at vddl
XIE1  enb  en   vddl vddl sg13_lv_pmos w=0.5u l=0.13u
XIE2  enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XIS1  selb sel  vddl vddl sg13_lv_pmos w=0.5u l=0.13u
XIS2  selb sel  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* gen = ib line when en, else ground; the pMOS pass carries no DC current: |Vgs| 0.8-1.0 V when
* on, Vgs >= +0.16 V when off
XPE   gen  enb  ib   vddl sg13_lv_pmos w=1u l=0.13u
XNE   gen  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* ---- input bias lines, one for each input so that a's common mode cannot reach b's base nodes
* 16 kohm x 30 uA (the sinks sit at 1.9 V drain against the diode's 0.9 V) = 0.46-0.55 V: base
* that far below vcc keeps the pair's collector 0.056 V or more above its base at the output low
* level with 350 mV a side in at 1 GHz (forward 0.11 V only during an en edge, fast), and leaves
* the tail 0.9 V at cold
XRVA  vcc  vba  vss  rppd w=0.5u l=31u
XRVB  vcc  vbb  vss  rppd w=0.5u l=31u
* sinks: one diode unit each, off with en (the base nodes then rest at vcc)
XMVA  vba  gen  sd   vss  sg13_hv_nmos w=4u l=0.5u
XMVB  vbb  gen  sd   vss  sg13_hv_nmos w=4u l=0.5u
* line decoupling to vcc: 54 fF, 0.9 kohm at 3.2 GHz against the 10 kohm of the two base feeds
XCVA  vcc  vba  cap_cmim w=6u l=6u
XCVB  vcc  vbb  cap_cmim w=6u l=6u

* ---- input coupling: 3 um x 3 um MIM (13.5 fF) against 9-12 fF on the base node: 0.53-0.6 of
* the input at the base (65-105 mV a side peak, the pair switches fully), about 0.3 of the base
* node's capacitance change seen at the input; bottom plate (MINUS) on the input side
XCA1  pap  ap   cap_cmim w=3u l=3u
XCA2  pan  an   cap_cmim w=3u l=3u
XCB1  pbp  bp   cap_cmim w=3u l=3u
XCB2  pbn  bn   cap_cmim w=3u l=3u
* base bias: 20 kohm (0.5 um x 40 um rppd): high-pass corner about 0.36 GHz with the base node
* and coupling capacitor, below the 1 GHz lowest input; base current drop under 40 mV
XRA1  pap  vba  vss  rppd w=0.5u l=40u
XRA2  pan  vba  vss  rppd w=0.5u l=40u
XRB1  pbp  vbb  vss  rppd w=0.5u l=40u
XRB2  pbn  vbb  vss  rppd w=0.5u l=40u
Cw1   pap  vss  2f ; wire estimate: 10 um of Metal2 at 0.2 fF/um
Cw2   pan  vss  2f ; wire estimate: 10 um of Metal2 at 0.2 fF/um
Cw3   pbp  vss  2f ; wire estimate: 10 um of Metal2 at 0.2 fF/um
Cw4   pbn  vss  2f ; wire estimate: 10 um of Metal2 at 0.2 fF/um

* ---- switching pairs: Nx = 1 at 0.65 mA (0.3 of ikf: no high injection), the smallest emitter
* for the least input capacitance change and the least capacitance on the output nodes
XQA1  on   pap  ea   vss  npn13G2 Nx=1
XQA2  op   pan  ea   vss  npn13G2 Nx=1
XQB1  on   pbp  eb   vss  npn13G2 Nx=1
XQB2  op   pbn  eb   vss  npn13G2 Nx=1
* neutralisers: same device, base-emitter shorted, collector on the opposite output: cancel the
* deselected pair's Cbc feedthrough (-41 dB without them) and the selected pair's Miller charge
XKA1  on   pan  pan  vss  npn13G2 Nx=1
XKA2  op   pap  pap  vss  npn13G2 Nx=1
XKB1  on   pbn  pbn  vss  npn13G2 Nx=1
XKB2  op   pbp  pbp  vss  npn13G2 Nx=1
* tails: 24 diode units = 0.6 mA nominal (0.62-0.69 mA with channel-length modulation); hv
* because a switched-off emitter node floats up to vcc - 0.4 V; drain headroom 0.9 V at cold
XMTA  ea   gen  sa   vss  sg13_hv_nmos w=4u l=0.5u m=24
XMTB  eb   gen  sb   vss  sg13_hv_nmos w=4u l=0.5u m=24
* select switches in the tail sources: 24 units, 45-75 mV drop at 0.65 mA with vddl on the gate;
* open, the source floats to 0.5-0.67 V (lv limits kept); off-tail leakage about 1 nA at 125 C
XSA   sa   selb vss  vss  sg13_lv_nmos w=0.42u l=0.13u m=24
XSB   sb   sel  vss  vss  sg13_lv_nmos w=0.42u l=0.13u m=24

* ---- loads: 500 ohm (2 um x 3.6 um rppd): 0.65 mA x 500 ohm = 0.33 V a side; with about 50 fF
* on each output (prescaler 20 fF + pair + wire + own) tau = 25 ps: 230 mV a side kept at 6 GHz
XRLP  vcc  op   vss  rppd w=2u l=3.6u
XRLN  vcc  on   vss  rppd w=2u l=3.6u
Cw5   op   vss  4f ; wire estimate: 20 um of Metal2 at 0.2 fF/um
Cw6   on   vss  4f ; wire estimate: 20 um of Metal2 at 0.2 fF/um

.ends mux
