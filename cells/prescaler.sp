* prescaler: CML divide-by-32 of the mux output, with a CMOS output at VDDL levels
*
* Five master-slave CML divide-by-2 stages of npn13G2 on rppd loads (300 mV a side), each latch a
* clock pair under a data pair and a cross-coupled hold pair; each stage is clocked through an
* emitter follower from the one before and runs at less current as the rate halves. Stage 1 is
* clocked from ip/in through coupling capacitors. The last stage's complementary outputs drive,
* through followers and a diode shift, an sg13_hv pMOS pair whose drain current into an rppd load
* to vss is a ground-referenced copy of the divider's state; two sg13_lv inverters at vddl square it
* into div. Both edges of div come from zero crossings of one differential signal, so the duty is
* the last stage's, near 50%. A static CML toggle loop has no stuck state: clocked, it toggles.
*
* Ports, in order: vcc vddl vss ib en ip in div
*   vcc   2.375 to 2.625 V, the analog supply (everything but the two output inverters)
*   vddl  1.14 to 1.26 V, the logic supply (the two output inverters only)
*   vss   0 V
*   ib    25 uA sourced into the port by the bias, sunk in a diode-connected sg13_hv nMOS that stays
*         on whatever en is: the port sits at 0.82 to 0.99 V (fast to slow), on or off. At power-up
*         the tail rail's charge is drawn from it: the port dips to 0.1 V and is back above 0.85 V
*         13 ns after en rises (tt, scratch deck). Every tail mirrors it (units of 25 uA, m = 1 to 12)
*   en    VDDL logic (0 / vddl), active high, level-shifted here by sg13_hv devices. Low: every
*         tail off (supply current under 1 uA, ib's 25 uA aside) and div held at 0; high: on,
*         counting right within 50 ns
*   ip in CML from the mux, AC-coupled (60 fF a side, biased through 10 kohm): the common mode may
*         lie anywhere from vcc - 1.2 V to vcc - 0.2 V; 200 mV a side or more, at most 400 mV
*         a side (both ends run); 1 to 6 GHz. Load about 13 to 15 fF a side (ngspice AC at tt,
*         differential drive, 1 to 6 GHz, scratch deck).
*   div   CMOS 0 / vddl, the input divided by 32, 50% duty (the logic counts both edges); drives
*         20 fF (15 fF of wire and the counter's clock pin)
*
* Budget: at most 8 mW while on at tt; on 10% of the time (tracking windows).
*
* Figures (deck benches/blocks/prescaler_tb.sp; sine input at mean vcc - 1.05 V, 200 mV a side;
* div edges at vddl/2; power with ib's 25 uA drawn from vcc):
*   corner  ratio at 1 / 3.2 / 6 GHz   duty % at 1 / 3.2 / 6 GHz   power mW   power-up ns   off uA
*   tt      32 / 32.00 / 32.00         49.8 / 49.5 / 49.1          5.72       27.2          0.0004
*   slow    32 / 32.00 / 31.97         50.0 / 50.1 / 50.2          5.32       28.5          0.009
*   fast    32 / 32.00 / 32.00         49.7 / 49.1 / 48.3          6.21       26.0          0.0005
*   cold    32 / 32.00 / 32.00         50.1 / 50.4 / 50.7          5.16       18.8          0.0002
*   tt with mismatch, seeds 1 to 3: ratio 32 at every frequency, duty 48.9 to 49.9%, 5.69 to 6.00 mW.
*   div with en low: under 2 uV at every corner. Power-up is en rising to the first div edge from
*   which every period is 32 input periods; at 1 GHz it is counted in whole 16 ns half periods.
* Other runs (scratch decks, same cell): input mean vcc - 1.2 V at cold and vcc - 0.2 V at fast,
* 100 mV a side at slow and 400 mV a side at fast: ratio 32 at 1, 3.2 and 6 GHz in each; 8 GHz
* at slow and cold: ratio 32; ngspice's safe-operating check (npn13G2 vbe, vbc, vce limits) silent
* through power-up, counting at 6 GHz and power-down at fast, slow and cold; the lv gate node da
* peaks at 1.11 V at most (cold: rppd at its high corner with the bench's ideal 25 uA; with the
* bias's Vbg/R current, I x R holds near 1.0 V).
*
* Devices: 136 (73 npn13G2, 33 sg13_hv MOS, 4 sg13_lv MOS, 24 rppd, 2 cap_cmim).
* Every npn13G2 carries selft=0: no device here dissipates more than 0.3 mW (under 4 K of
* self-heating at rth about 11 K/mW for Nx=1), and with self-heating on, ngspice stopped transients
* of an earlier cut of this cell (the model's temperature limiter received NaN) at steps of 11 ps
* and more. The deck runs 6 ps steps (10 ps at 1 GHz).

* ---------------------------------------------------------------------------------------------
* One CML D-latch: clock pair at the bottom, data pair and cross-coupled hold pair above it,
* rppd loads to vcc. The latch is transparent while cp > cn. Swing = tail x R = 300 mV a side.
.subckt prescaler_latch vcc vss nb dp dn cp cn qp qn lr=1.69u mt=1
XRp vcc qp vss rppd w=0.5u l={lr} ; load: 300 mV a side at the tail current (R = 140 + 508 ohm/um x l)
XRn vcc qn vss rppd w=0.5u l={lr} ; load: as its pair
XQD1 qn dp et vss npn13G2 Nx=1 selft=0 ; data pair: smallest emitter, least capacitance; fT far above need
XQD2 qp dn et vss npn13G2 Nx=1 selft=0 ; data pair
XQH1 qn qp eh vss npn13G2 Nx=1 selft=0 ; hold pair, cross-coupled: regenerates while cp < cn
XQH2 qp qn eh vss npn13G2 Nx=1 selft=0 ; hold pair
XQC1 et cp es vss npn13G2 Nx=1 selft=0 ; clock pair: base about Vbe below the loads (emitter-follower levels)
XQC2 eh cn es vss npn13G2 Nx=1 selft=0 ; clock pair
XMT es nb vss vss sg13_hv_nmos w=2u l=0.5u m={mt} ; tail: mt units of the 25 uA mirror unit
.ends prescaler_latch

* One divide-by-2: master-slave latches in a toggle loop (the slave's inverted output feeds the master).
.subckt prescaler_div2 vcc vss nb cp cn qp qn lr=1.69u mt=1
XM vcc vss nb qn qp cp cn mp mn prescaler_latch lr={lr} mt={mt}
XS vcc vss nb mp mn cn cp qp qn prescaler_latch lr={lr} mt={mt}
.ends prescaler_div2

* Emitter-follower pair: moves a stage's outputs one Vbe down onto the next stage's clock pair.
.subckt prescaler_ef vcc vss nb ip in op on mt=1
XQ1 vcc ip op vss npn13G2 Nx=1 selft=0
XQ2 vcc in on vss npn13G2 Nx=1 selft=0
XM1 op nb vss vss sg13_hv_nmos w=2u l=0.5u m={mt}
XM2 on nb vss vss sg13_hv_nmos w=2u l=0.5u m={mt}
.ends prescaler_ef

* ---------------------------------------------------------------------------------------------
.subckt prescaler vcc vddl vss ib en ip in div
* bias: ib (25 uA from the bias) into a diode that stays on, so the port holds its voltage (about
* 0.9 V) while the block is off; every tail is m units of this device on rail nb, which a pass
* switch joins to ib while en is high.
XMD ib ib vss vss sg13_hv_nmos w=2u l=0.5u m=1 ; mirror unit: 25 uA at Vgs about 0.9 V, Vdsat about 0.25 V
XMPS ib enh nb vss sg13_hv_nmos w=2u l=0.5u ; pass: gate at vcc, no DC current, so no drop
XMOFF nb enb vss vss sg13_hv_nmos w=1u l=0.5u ; grounds the rail while en is low: every tail off
* enable: en (VDDL logic) level-shifted by sg13_hv devices: a ratioed inverter gives enb at VCC
* levels (a few uA while on, nothing while off), a CMOS inverter gives enh from it
XMEN enb en vss vss sg13_hv_nmos w=1u l=0.5u ; gate at en (1.14 V at least) sinks far more than the pull-up
XMEP enb vss vcc vcc sg13_hv_pmos w=0.5u l=2u ; pull-up: about 10 uA, so enb rises in a few ns; ratioed against XMEN
XMHN enh enb vss vss sg13_hv_nmos w=1u l=0.5u ; enh = not enb, 0 / vcc, no static current
XMHP enh enb vcc vcc sg13_hv_pmos w=2u l=0.5u ; as its pair

* input: AC-coupled, so the mux may sit anywhere in its common-mode range; the first stage's clock
* pair is biased at vck, the same level the emitter followers give the later stages
XCCP ip c1p cap_cmim w=6.3u l=6.3u ; 60 fF: 0.85 of the input reaches the clock bases (about 10 fF)
XCCN in c1n cap_cmim w=6.3u l=6.3u ; as its pair
XRBP c1p vck vss rppd w=0.5u l=19.4u ; 10 kohm: corner 1/(2 pi R C) = 230 MHz, well below 1 GHz
XRBN c1n vck vss rppd w=0.5u l=19.4u ; as its pair
XRG vcc xg vss rppd w=0.5u l=2.68u ; 1.5 kohm x 100 uA = 150 mV: half the swing, as a CML output's mean
XQG xg xg vck vss npn13G2 Nx=1 selft=0 ; one Vbe down, as the emitter followers
XMG vck nb vss vss sg13_hv_nmos w=2u l=0.5u m=4 ; 100 uA: pulls vck and the coupling caps down at power-up
* before stage 1's tail is up, so its clock pair does not saturate

* five divide-by-2 stages; each runs at half the rate of the one before, so at less current
X1 vcc vss nb c1p c1n s1p s1n prescaler_div2 lr=1.69u mt=12 ; 6 GHz in: 300 uA a latch, 1 kohm loads
XE1 vcc vss nb s1p s1n k2p k2n prescaler_ef mt=4 ; 100 uA a side: drives stage 2's clock at 3 GHz
X2 vcc vss nb k2p k2n s2p s2n prescaler_div2 lr=3.66u mt=6 ; 3 GHz in: 150 uA a latch, 2 kohm
XE2 vcc vss nb s2p s2n k3p k3n prescaler_ef mt=2 ; 50 uA a side, 1.5 GHz
X3 vcc vss nb k3p k3n s3p s3n prescaler_div2 lr=5.63u mt=4 ; 1.5 GHz in: 100 uA a latch, 3 kohm
XE3 vcc vss nb s3p s3n k4p k4n prescaler_ef mt=1 ; 25 uA a side, 750 MHz
X4 vcc vss nb k4p k4n s4p s4n prescaler_div2 lr=11.5u mt=2 ; 750 MHz in: 50 uA a latch, 6 kohm
XE4 vcc vss nb s4p s4n k5p k5n prescaler_ef mt=1 ; 25 uA a side, 375 MHz
X5 vcc vss nb k5p k5n s5p s5n prescaler_div2 lr=11.5u mt=2 ; 375 MHz in: 50 uA a latch, 6 kohm

* CML to CMOS: followers and a diode move the last stage's complementary outputs two Vbe down onto
* an sg13_hv pMOS pair; its drain current into an rppd load to vss is a ground-referenced copy of
* the divider's state, 0 to 1.0 V (I x R, both from the bias), which lv inverters at vddl square up.
* Both edges of div come from zero crossings of one differential signal: the duty is the last stage's.
XQL1 vcc s5p e5p vss npn13G2 Nx=1 selft=0 ; follower
XQL2 vcc s5n e5n vss npn13G2 Nx=1 selft=0 ; follower
XQM1 e5p e5p g5p vss npn13G2 Nx=1 selft=0 ; diode: a second Vbe down (no Vce stress, unlike a second follower)
XQM2 e5n e5n g5n vss npn13G2 Nx=1 selft=0 ; as its pair
XML1 g5p nb vss vss sg13_hv_nmos w=2u l=0.5u m=4 ; 100 uA: drives the pMOS gates (about 40 fF) quickly
XML2 g5n nb vss vss sg13_hv_nmos w=2u l=0.5u m=4 ; as its pair
XMPA da g5p cs cs sg13_hv_pmos w=32u l=0.45u ng=4 ; pair: wide for low overdrive, so the 0.3 V a side
XMPB vss g5n cs cs sg13_hv_pmos w=32u l=0.45u ng=4 ; switches the tail fully; the other half dumps to vss
XMPT cs pg vcc vcc sg13_hv_pmos w=10u l=0.5u ; tail 100 uA, mirror of XMPD
XMPD pg pg vcc vcc sg13_hv_pmos w=10u l=0.5u ; diode
XMNF pg nb vss vss sg13_hv_nmos w=2u l=0.5u m=4 ; 100 uA into the pMOS diode; off with the rail
XRD da vss vss rppd w=0.5u l=19.4u ; 10 kohm x 100 uA = 1.0 V high: under 1.32 V for the lv gate
XMI1N x1 da vss vss sg13_lv_nmos w=1u l=0.13u ; first inverter at vddl: threshold near 0.5 V, mid-da;
XMI1P x1 da vddl vddl sg13_lv_pmos w=1.5u l=0.13u ; sized so its two edges take about the same time
XMI2N div x1 vss vss sg13_lv_nmos w=2u l=0.13u ; output inverter: 20 fF of wire and counter pin,
XMI2P div x1 vddl vddl sg13_lv_pmos w=4u l=0.13u ; edges about 50 ps, rise and fall matched
.ends prescaler
