* prescaler: cml divide by 32, cmos output at vddl

* cml latch, transparent while cp > cn
* every npn13G2 here carries selft=0: none dissipates more than 0.3 mW, and with self-heating on
* ngspice stopped an earlier cut's transients (its temperature limiter received NaN) at steps of
* 11 ps and more
.subckt prescaler_latch vcc vss nb dp dn cp cn qp qn lr=1.69u mt=1
XRp vcc qp vss rppd w=0.5u l={lr} ; 300 mV a side, r = 140 + 508 ohm/um x l
XRn vcc qn vss rppd w=0.5u l={lr}
XQD1 qn dp et vss npn13G2 Nx=1 selft=0 ; data pair, smallest emitter
XQD2 qp dn et vss npn13G2 Nx=1 selft=0
XQH1 qn qp eh vss npn13G2 Nx=1 selft=0 ; hold pair
XQH2 qp qn eh vss npn13G2 Nx=1 selft=0
XQC1 et cp es vss npn13G2 Nx=1 selft=0 ; clock pair, one vbe below the loads
XQC2 eh cn es vss npn13G2 Nx=1 selft=0
XMT es nb vss vss sg13_hv_nmos w=2u l=0.5u m={mt} ; mt units of 25 uA
.ends prescaler_latch

* divide by 2, slave's inverted output to the master
.subckt prescaler_div2 vcc vss nb cp cn qp qn lr=1.69u mt=1
XM vcc vss nb qn qp cp cn mp mn prescaler_latch lr={lr} mt={mt}
XS vcc vss nb mp mn cn cp qp qn prescaler_latch lr={lr} mt={mt}
.ends prescaler_div2

* emitter followers, one vbe down
.subckt prescaler_ef vcc vss nb ip in op on mt=1
XQ1 vcc ip op vss npn13G2 Nx=1 selft=0
XQ2 vcc in on vss npn13G2 Nx=1 selft=0
XM1 op nb vss vss sg13_hv_nmos w=2u l=0.5u m={mt}
XM2 on nb vss vss sg13_hv_nmos w=2u l=0.5u m={mt}
.ends prescaler_ef

.subckt prescaler vcc vddl vss ib en ip in div

* bias rail nb
* the ib diode stays on with en low, so the port holds its voltage while the block is off
XMD ib ib vss vss sg13_hv_nmos w=2u l=0.5u m=1 ; mirror unit, 25 uA
XMPS ib enh nb vss sg13_hv_nmos w=2u l=0.5u ; pass, gate at vcc
XMOFF nb enb vss vss sg13_hv_nmos w=1u l=0.5u ; rail to ground, en low

* enable level shift
XMEN enb en vss vss sg13_hv_nmos w=1u l=0.5u ; outdrives the pull-up
XMEP enb vss vcc vcc sg13_hv_pmos w=0.5u l=2u ; pull-up, about 10 uA
XMHN enh enb vss vss sg13_hv_nmos w=1u l=0.5u ; enh = not enb
XMHP enh enb vcc vcc sg13_hv_pmos w=2u l=0.5u

* ac-coupled input, clock bias vck
XCCP ip c1p cap_cmim w=6.3u l=6.3u ; 60 fF, 0.85 of the input at the bases
XCCN in c1n cap_cmim w=6.3u l=6.3u
XRBP c1p vck vss rppd w=0.5u l=19.4u ; 10 kohm: corner near 230 MHz
XRBN c1n vck vss rppd w=0.5u l=19.4u
XRG vcc xg vss rppd w=0.5u l=2.68u ; 1.5 kohm x 100 uA: a cml output's mean
XQG xg xg vck vss npn13G2 Nx=1 selft=0 ; one vbe, as the followers
* at power-up this sink pulls vck and the coupling capacitors down before stage 1's tail is up,
* so its clock pair does not saturate
XMG vck nb vss vss sg13_hv_nmos w=2u l=0.5u m=4 ; 100 uA

* five divide-by-2 stages, current halved with rate
X1 vcc vss nb c1p c1n s1p s1n prescaler_div2 lr=1.69u mt=12 ; 6 GHz: 300 uA a latch, 1 kohm
XE1 vcc vss nb s1p s1n k2p k2n prescaler_ef mt=4 ; 100 uA a side
X2 vcc vss nb k2p k2n s2p s2n prescaler_div2 lr=3.66u mt=6 ; 3 GHz: 150 uA, 2 kohm
XE2 vcc vss nb s2p s2n k3p k3n prescaler_ef mt=2 ; 50 uA a side
X3 vcc vss nb k3p k3n s3p s3n prescaler_div2 lr=5.63u mt=4 ; 1.5 GHz: 100 uA, 3 kohm
XE3 vcc vss nb s3p s3n k4p k4n prescaler_ef mt=1 ; 25 uA a side
X4 vcc vss nb k4p k4n s4p s4n prescaler_div2 lr=11.5u mt=2 ; 750 MHz: 50 uA, 6 kohm
XE4 vcc vss nb s4p s4n k5p k5n prescaler_ef mt=1 ; 25 uA a side
X5 vcc vss nb k5p k5n s5p s5n prescaler_div2 lr=11.5u mt=2 ; 375 MHz: 50 uA, 6 kohm

* cml to cmos
* both edges of div come from zero crossings of one differential signal, so the duty is the last
* stage's
XQL1 vcc s5p e5p vss npn13G2 Nx=1 selft=0 ; follower
XQL2 vcc s5n e5n vss npn13G2 Nx=1 selft=0
XQM1 e5p e5p g5p vss npn13G2 Nx=1 selft=0 ; diode: second vbe, no vce stress
XQM2 e5n e5n g5n vss npn13G2 Nx=1 selft=0
XML1 g5p nb vss vss sg13_hv_nmos w=2u l=0.5u m=4 ; 100 uA, fast on 40 fF of gates
XML2 g5n nb vss vss sg13_hv_nmos w=2u l=0.5u m=4
XMPA da g5p cs cs sg13_hv_pmos w=32u l=0.45u ng=4 ; wide: 0.3 V switches the tail fully
XMPB vss g5n cs cs sg13_hv_pmos w=32u l=0.45u ng=4 ; other half to vss
XMPT cs pg vcc vcc sg13_hv_pmos w=10u l=0.5u ; tail 100 uA
XMPD pg pg vcc vcc sg13_hv_pmos w=10u l=0.5u
XMNF pg nb vss vss sg13_hv_nmos w=2u l=0.5u m=4 ; 100 uA, off with the rail
XRD da vss vss rppd w=0.5u l=19.4u ; 10 kohm x 100 uA = 1.0 V, under the lv limit
XMI1N x1 da vss vss sg13_lv_nmos w=1u l=0.13u ; threshold near mid-da
XMI1P x1 da vddl vddl sg13_lv_pmos w=1.5u l=0.13u ; matched edges
XMI2N div x1 vss vss sg13_lv_nmos w=2u l=0.13u ; 20 fF of wire and clock pin
XMI2P div x1 vddl vddl sg13_lv_pmos w=4u l=0.13u ; rise and fall matched

.ends prescaler
