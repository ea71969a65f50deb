* chetrack analog top and its supply network

* The package is the one ideal part here: 1 nH and 0.2 ohm stand for each bond wire and trace.
* The replica, mux and prescaler take vcc and ground through a branch of their own (vccr, vssr),
* joined to the main's only at the package, so their 7 mA step never crosses the main's supply
* impedance. Each decoupling bank has a damping branch of about sqrt(L/C) in series with an
* equal MIM, so that the package inductance against it does not ring.

.subckt supply vcc_pad vddl_pad vcc vddl vss vccr vssr
Rpa vcc_pad pa1 0.2
Lpa pa1 vcc 1n
Rpl vddl_pad pl1 0.2
Lpl pl1 vddl 1n
Rpg vss pg1 0.2
Lpg pg1 0 1n
Rpr vcc_pad pr1 0.2
Lpr pr1 vccr 1n
Rps vssr ps1 0.2
Lps ps1 0 1n
* vcc: 150 pF, and 150 pF through 3.8 ohm (rppd 40 um by 0.31 um with its contacts)
XCa vcc vss cap_cmim w=129u l=129u m=6
XCd vcc cd1 cap_cmim w=129u l=129u m=6
XRd cd1 vss vss rppd w=40u l=0.31u
* vccr: 75 pF, and 75 pF through 7.5 ohm
XCr vccr vssr cap_cmim w=129u l=129u m=3
XCrd vccr cr1 cap_cmim w=129u l=129u m=3
XRrd cr1 vssr vssr rppd w=20u l=0.31u
* vddl: 40 pF, and 40 pF through 7.5 ohm
XCl vddl vss cap_cmim w=115u l=115u m=2
XCld vddl cl1 cap_cmim w=115u l=115u m=2
XRld cl1 vss vss rppd w=20u l=0.31u
.ends supply

* ---- the analog top ----
.subckt chetrack_analog vcc vddl vss vccr vssr refin outp outn div ref
+ en_bias en_main en_rep en_mux sel en_pre en_out inj_en pw0 pw1
+ b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7
* bias: one reference for the whole chip; it stays on while the replica, mux and prescaler cycle
Xbias vcc vddl vss en_bias iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg bias
* one DAC: shared band, a fine word a ring
* It runs while a ring is off, and the ring's own shunts take its current.
Xdac vcc vddl vss iref b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 mt1 mt2 mt3 mt4 mt5 mt6 mt7
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 rt1 rt2 rt3 rt4 rt5 rt6 rt7 isig_m ilat_m isig_r ilat_r dac
* reference buffer: always on (en to vddl), since it clocks the logic that enables the rest
Xref vddl vss vddl refin ref refbuf
Cwref ref vss 20f ; wire estimate: 100 um of Metal2 to the pulse generator and the logic's clock root
* pulse generator and the main ring's injection
Xpg vddl vss ref inj_en pw0 pw1 inj pulsegen
Cwinj inj vss 3f ; wire estimate: 15 um of Metal2 from the pulse generator to the injection gate
* the main ring (injected) and its replica (inj tied to vss: same cell, same loads)
Xmain vcc vddl vss isig_m ilat_m ib_rm en_main inj oap_m oan_m obp_m obn_m ring
Xrep vccr vddl vssr isig_r ilat_r ib_rr en_rep vssr oap_r oan_r obp_r obn_r ring
Cwam1 oap_m vss 8f ; wire estimate: 40 um of Metal3 from the main ring to the mux
Cwam2 oan_m vss 8f ; wire estimate: as its pair
Cwar1 oap_r vssr 8f ; wire estimate: 40 um of Metal3 from the replica to the mux, equal to the main's
Cwar2 oan_r vssr 8f ; wire estimate: as its pair
Cwbm1 obp_m vss 6f ; wire estimate: 30 um of Metal3 from the main ring to the output buffer
Cwbm2 obn_m vss 6f ; wire estimate: as its pair
Cwbr1 obp_r vssr 6f ; wire estimate: 30 um to the replica's dummy load, equal to the main's
Cwbr2 obn_r vssr 6f ; wire estimate: as its pair
* mux and prescaler: behind the rings' oa isolation buffers; powered 10% of the time
Xmux vccr vddl vssr ib_mux en_mux sel oap_m oan_m oap_r oan_r mp mn mux
Cwm1 mp vssr 8f ; wire estimate: 40 um of Metal3 from the mux to the prescaler
Cwm2 mn vssr 8f ; wire estimate: as its pair
Xpre vccr vddl vssr ib_pre en_pre mp mn div prescaler
Cwdiv div vss 15f ; wire estimate: 80 um of Metal2 to the logic's counter
* output buffer of the main ring, and the replica's dummy: the same cell, never enabled
Xout vcc vddl vss ib_buf en_out obp_m obn_m outp outn outbuf
Xdum vccr vddl vssr vssr vssr obp_r obn_r dump dumn outbuf
XCdo1 dump vssr cap_cmim w=8.1u l=8.1u ; about 100 fF, the main's load, for symmetry of the dummy's input
XCdo2 dumn vssr cap_cmim w=8.1u l=8.1u
.ends chetrack_analog
