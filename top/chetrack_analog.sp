* chetrack analog top: the blocks wired as in the architecture's block diagram, and the supply network.
* .included by the benches (after the cells), never listed as a cell.
*
* Subcircuits:
*   supply           the package and the on-chip decoupling between the bench's ideal supplies
*                    (vcc_pad, vddl_pad, 0) and the chip's nets (vcc, vddl, vss)
*   chetrack_analog  every analog block, wired; its ports are the chip nets, the reference input,
*                    the clock output, the divided clock and reference clock to the logic, and the
*                    logic's controls (VDDL levels)
*
* Until the blocks are drawn, the wires between them carry estimated capacitances (Cw*), each with
* its reason; the cells carry their own.

* ---- supply network (the datasheet's: package 1 nH and 0.2 ohm in each supply and the ground) ----
* The package is the one ideal part here: it stands for bond wires and package traces. The on-chip
* decoupling is the kit's MIM: vcc 150 pF (about 100,000 um2 under the ring and the buffers),
* damped by a 60 pF branch through 4 ohm of rppd so that the package's 2 nH loop against it does
* not ring (Q about 1.3 instead of 9) when the replica, mux and prescaler switch 11 mA twice a
* millisecond (design review R4); vddl 40 pF beside the logic and the CMOS blocks.
.subckt supply vcc_pad vddl_pad vcc vddl vss
Rpa vcc_pad pa1 0.2
Lpa pa1 vcc 1n
Rpl vddl_pad pl1 0.2
Lpl pl1 vddl 1n
Rpg vss pg1 0.2
Lpg pg1 0 1n
* vcc decoupling: 150 pF = 6 x 25 pF MIM (129 um square each)
XCa vcc vss cap_cmim w=129u l=129u m=6
* damping branch: 60 pF in series with 4 ohm of rppd (w 20 um, 0.31 um long: 260 ohm/sq x 0.31/20)
XCd vcc cd1 cap_cmim w=129u l=129u m=2
XCd2 cd2 vss cap_cmim w=90u l=90u m=2
XRd cd1 cd2 vss rppd w=20u l=0.31u
* vddl decoupling: 40 pF = 2 x 20 pF MIM
XCl vddl vss cap_cmim w=115u l=115u m=2
.ends supply

* ---- the analog top ----
.subckt chetrack_analog vcc vddl vss refin outp outn div ref
+ en_bias en_main en_rep en_mux sel en_pre en_out inj_en pw0 pw1
+ b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11
* bias: one reference for the whole chip; it stays on while the replica, mux and prescaler cycle
Xbias vcc vddl vss en_bias iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg bias
* one DAC: shared band, a fine word a ring; en_m with the main ring, en_r with the replica
Xdac vcc vddl vss iref en_main en_rep b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 isig_m ilat_m isig_r ilat_r dac
* reference buffer: always on (en to vddl), since it clocks the logic that enables the rest
Xref vddl vss vddl refin ref refbuf
Cwref ref vss 20f ; wire estimate: 100 um of Metal2 to the pulse generator and the logic's clock root
* pulse generator and the main ring's injection
Xpg vddl vss ref inj_en pw0 pw1 inj pulsegen
Cwinj inj vss 3f ; wire estimate: 15 um of Metal2 from the pulse generator to the injection gate
* the main ring (injected) and its replica (inj tied to vss: same cell, same loads)
Xmain vcc vddl vss isig_m ilat_m ib_rm en_main inj oap_m oan_m obp_m obn_m ring
Xrep vcc vddl vss isig_r ilat_r ib_rr en_rep vss oap_r oan_r obp_r obn_r ring
Cwam1 oap_m vss 8f ; wire estimate: 40 um of Metal3 from the main ring to the mux
Cwam2 oan_m vss 8f ; wire estimate: as its pair
Cwar1 oap_r vss 8f ; wire estimate: 40 um of Metal3 from the replica to the mux, equal to the main's
Cwar2 oan_r vss 8f ; wire estimate: as its pair
Cwbm1 obp_m vss 6f ; wire estimate: 30 um of Metal3 from the main ring to the output buffer
Cwbm2 obn_m vss 6f ; wire estimate: as its pair
Cwbr1 obp_r vss 6f ; wire estimate: 30 um to the replica's dummy load, equal to the main's
Cwbr2 obn_r vss 6f ; wire estimate: as its pair
* mux and prescaler: behind the rings' oa isolation buffers; powered 10% of the time
Xmux vcc vddl vss ib_mux en_mux sel oap_m oan_m oap_r oan_r mp mn mux
Cwm1 mp vss 8f ; wire estimate: 40 um of Metal3 from the mux to the prescaler
Cwm2 mn vss 8f ; wire estimate: as its pair
Xpre vcc vddl vss ib_pre en_pre mp mn div prescaler
Cwdiv div vss 15f ; wire estimate: 80 um of Metal2 to the logic's counter
* output buffer of the main ring, and the replica's dummy: the same cell, never enabled
Xout vcc vddl vss ib_buf en_out obp_m obn_m outp outn outbuf
Xdum vcc vddl vss vss vss obp_r obn_r dump dumn outbuf
Cwdo1 dump vss 100f ; the dummy's outputs carry the same 100 fF as the main's, for symmetry of its input
Cwdo2 dumn vss 100f ; as its pair
.ends chetrack_analog
