* outbuf draft v1
.subckt outbuf vcc vddl vss ib en ip in op on
* core
XQ1 e1 ip t vss npn13G2 Nx=1
XQ2 e2 in t vss npn13G2 Nx=1
XQ3 lb vcc e1 vss npn13G2 Nx=1
XQ4 la vcc e2 vss npn13G2 Nx=1
XRL1 vcc lb vss rppd w=2u l=3.3u
XRL2 vcc la vss rppd w=2u l=3.3u
XQ5 vcc la op vss npn13G2 Nx=1
XQ6 vcc lb on vss npn13G2 Nx=1
XMT t vg vss vss sg13_hv_nmos w=1.25u l=0.45u m=36
XMF1 op vg vss vss sg13_hv_nmos w=1.25u l=0.45u m=28
XMF2 on vg vss vss sg13_hv_nmos w=1.25u l=0.45u m=28
* bias and enable
XM0 ib ib vss vss sg13_hv_nmos w=1.25u l=0.45u m=1
XRI ib vg vss rppd w=0.5u l=100u
XMD vg enb vss vss sg13_hv_nmos w=1u l=0.45u
XMN enb en vss vss sg13_hv_nmos w=1u l=0.45u
XMP enb vss vcc vcc sg13_hv_pmos w=0.5u l=10u
.ends
