* pulsegen: injection pulse on each rising reference edge

.subckt pulsegen vddl vss ref en pw0 pw1 inj

* gate
XN1 rn  ref x1   vss  sg13_lv_nmos w=3u l=0.13u
XN2 x1  en  vss  vss  sg13_lv_nmos w=3u l=0.13u
XP1 rn  ref vddl vddl sg13_lv_pmos w=3u l=0.13u
XP2 rn  en  vddl vddl sg13_lv_pmos w=3u l=0.13u  ; en low holds rn high, so nothing inside toggles

* direct path
XN3 a   rn  vss  vss  sg13_lv_nmos w=3u l=0.13u
XP3 a   rn  vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2  ; leading edge, and drives the rc below

* delay path
* The width is set by an rppd resistor into MIM capacitance, so it follows the ring's own rppd
* loads over corners rather than the lv devices' speed. The inverters around it still set a
* large part of the width, and their share grows at ss and low vddl.
XR  a   m   vss  rppd w=0.5u l=3.3u                  ; about 1.8 k
XC  m   vss cap_cmim w=2.4u l=2.4u                   ; base width
XC0 m   b0  cap_cmim w=1.9u l=1.9u                   ; pw0 step
XS0 b0  pw0 vss  vss  sg13_lv_nmos w=1u l=0.13u
XC1 m   b1  cap_cmim w=2.8u l=2.8u                   ; pw1 step
XS1 b1  pw1 vss  vss  sg13_lv_nmos w=2u l=0.13u
XN5 db  m   vss  vss  sg13_lv_nmos w=3u l=0.13u      ; strong pull-down: the trailing edge
XP5 db  m   vddl vddl sg13_lv_pmos w=2u l=0.13u

* output and
XN7 pn  a   x2   vss  sg13_lv_nmos w=6u l=0.13u
XN8 x2  db  vss  vss  sg13_lv_nmos w=6u l=0.13u
XP7 pn  a   vddl vddl sg13_lv_pmos w=2u l=0.13u
XP8 pn  db  vddl vddl sg13_lv_pmos w=6u l=0.13u ng=2  ; trailing edge
XN9 inj pn  vss  vss  sg13_lv_nmos w=4u l=0.13u
XP9 inj pn  vddl vddl sg13_lv_pmos w=8u l=0.13u ng=2  ; full swing into the ring's switch pair

.ends pulsegen
