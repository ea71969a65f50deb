* mux: cml 2:1, main ring (a) or replica (b) to the prescaler

.subckt mux vcc vddl vss ib en sel ap an bp bn op on

* ib diode and enable
* the diode keeps the gate line below vddl, so the lv pMOS pass below turns off with its gate at
* vddl; ib keeps flowing while en is low
XMD   ib   ib   sd   vss  sg13_hv_nmos w=4u l=0.5u
* source-switch replica, 3 units for the 75 uA of the diode and the two sinks: the same drop as a
* tail's switch, so the mirror ratio holds
XSD   sd   vddl vss  vss  sg13_lv_nmos w=0.42u l=0.13u m=3
* gate line decoupling
XCG   gen  vss  cap_cmim w=8u l=8u
* enb, selb
XIE1  enb  en   vddl vddl sg13_lv_pmos w=0.5u l=0.13u
XIE2  enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XIS1  selb sel  vddl vddl sg13_lv_pmos w=0.5u l=0.13u
XIS2  selb sel  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* gen to ib, or to ground
XPE   gen  enb  ib   vddl sg13_lv_pmos w=1u l=0.13u ; pass, no dc current
XNE   gen  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* input bias lines
* a line of its own for each input keeps a's common mode off b's base nodes; the base sits about
* 0.5 V below vcc, so the pair's collector stays above its base at the output low level and the
* tail keeps its headroom at cold
XRVA  vcc  vba  vss  rppd w=0.5u l=31u ; 16 kohm x 30 uA
XRVB  vcc  vbb  vss  rppd w=0.5u l=31u
XMVA  vba  gen  sd   vss  sg13_hv_nmos w=4u l=0.5u ; one diode unit, off with en
XMVB  vbb  gen  sd   vss  sg13_hv_nmos w=4u l=0.5u
XCVA  vcc  vba  cap_cmim w=6u l=6u ; 54 fF, against 10 kohm of base feeds
XCVB  vcc  vbb  cap_cmim w=6u l=6u

* input coupling
* ac coupling frees the pairs from the rings' dc level, which would leave a direct-coupled pair no
* tail headroom at cold, and the series capacitor shows the input only about a third of the base
* node's capacitance change with sel and en
XCA1  pap  ap   cap_cmim w=3u l=3u ; 13.5 fF, bottom plate at the input
XCA2  pan  an   cap_cmim w=3u l=3u
XCB1  pbp  bp   cap_cmim w=3u l=3u
XCB2  pbn  bn   cap_cmim w=3u l=3u
XRA1  pap  vba  vss  rppd w=0.5u l=40u ; 20 kohm: high-pass near 0.36 GHz
XRA2  pan  vba  vss  rppd w=0.5u l=40u
XRB1  pbp  vbb  vss  rppd w=0.5u l=40u
XRB2  pbn  vbb  vss  rppd w=0.5u l=40u
Cw1   pap  vss  2f ; wire estimate, 10 um of metal2
Cw2   pan  vss  2f ; wire estimate, 10 um of metal2
Cw3   pbp  vss  2f ; wire estimate, 10 um of metal2
Cw4   pbn  vss  2f ; wire estimate, 10 um of metal2

* switching pairs
XQA1  on   pap  ea   vss  npn13G2 Nx=1 ; smallest emitter, least capacitance change
XQA2  op   pan  ea   vss  npn13G2 Nx=1
XQB1  on   pbp  eb   vss  npn13G2 Nx=1
XQB2  op   pbn  eb   vss  npn13G2 Nx=1
* neutralisers
* each cancels the deselected pair's collector-base feedthrough and the selected pair's miller charge
XKA1  on   pan  pan  vss  npn13G2 Nx=1
XKA2  op   pap  pap  vss  npn13G2 Nx=1
XKB1  on   pbn  pbn  vss  npn13G2 Nx=1
XKB2  op   pbp  pbp  vss  npn13G2 Nx=1
* tails, 0.6 mA
XMTA  ea   gen  sa   vss  sg13_hv_nmos w=4u l=0.5u m=24 ; hv: an off emitter floats near vcc
XMTB  eb   gen  sb   vss  sg13_hv_nmos w=4u l=0.5u m=24
* select switches
* sel opens one tail's source and closes the other's instead of switching the gate line, so a
* select change moves no gate charge and the vddl logic drives only ground-referenced nodes
XSA   sa   selb vss  vss  sg13_lv_nmos w=0.42u l=0.13u m=24
XSB   sb   sel  vss  vss  sg13_lv_nmos w=0.42u l=0.13u m=24

* loads, 0.33 V a side
XRLP  vcc  op   vss  rppd w=2u l=3.6u ; 500 ohm: 25 ps into about 50 fF
XRLN  vcc  on   vss  rppd w=2u l=3.6u
Cw5   op   vss  4f ; wire estimate, 20 um of metal2
Cw6   on   vss  4f ; wire estimate, 20 um of metal2

.ends mux
