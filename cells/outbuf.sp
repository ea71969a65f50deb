* outbuf: clock output buffer

.subckt outbuf vcc vddl vss ib en ip in op on

* cascoded pair, rppd loads
XQ1 e1 ip t vss npn13G2 Nx=1    ; smallest emitter, least input capacitance
XQ2 e2 in t vss npn13G2 Nx=1
* with their bases at vcc the cascodes keep the pair's vce under the kit's 1.6 V, where the off
* side would otherwise see about two vbe, and they take the miller capacitance off the input
XQ3 lb vcc e1 vss npn13G2 Nx=1  ; cascode, base at vcc
XQ4 la vcc e2 vss npn13G2 Nx=1  ; on side slightly forward, too little to conduct
XRL1 vcc lb vss rppd w=3u l=5u   ; 460 ohm x 0.9 mA = 0.41 V a side
XRL2 vcc la vss rppd w=3u l=5u
Cw1 la vss 4f ; wire estimate, 20 um of metal2
Cw2 lb vss 4f ; wire estimate, 20 um of metal2

* followers into the pads' 100 fF
XQ5 vcc la op vss npn13G2 Nx=1  ; 0.7 mA, small own capacitance
XQ6 vcc lb on vss npn13G2 Nx=1

* sinks, unit 1.25u/0.45u at 25 uA
* the followers only source current, so the sinks make the fall: a 0.42 Vpp sine at 3.2 GHz slews
* 4.2 mV/ps, which into 125 fF needs 0.53 mA, and 0.7 mA leaves margin for ss and mismatch
XMT t vg vss vss sg13_hv_nmos w=1.25u l=0.45u m=36   ; tail 0.9 mA, w/l 100 for the cold tail node
XMF1 op vg vss vss sg13_hv_nmos w=1.25u l=0.45u m=28  ; follower sink 0.7 mA
XMF2 on vg vss vss sg13_hv_nmos w=1.25u l=0.45u m=28
XM0 ib ib vss vss sg13_hv_nmos w=1.25u l=0.45u m=1    ; ib diode, one unit

* bias line and enable
XRI ib vg vss rppd w=0.5u l=100u   ; 50 kohm: frees the diode when vg is low, about 15 ns filter
XMD vg enb vss vss sg13_hv_nmos w=1u l=0.45u   ; vg to vss, en low
XMN enb en vss vss sg13_hv_nmos w=1u l=0.45u   ; hv gate at en outdrives the load
XMP enb vss vcc vcc sg13_hv_pmos w=0.5u l=10u  ; weak load, enb to vcc with en low

.ends outbuf
