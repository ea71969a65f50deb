* ring: four-stage cml ring with differential injection

.subckt ring vcc vddl vss isig ilat ib en inj oap oan obp obn

* reference inputs, mirrored x5 into every stage
* Each diode sets the split of all four stages, so its error is not averaged as the tails' are:
* it gets about fifteen times a tail unit's gate area. Its 4 um length makes it stronger than the
* 1 um tails at one W/L, and 72 um puts each tail unit at 0.96 to 1.0 of the input over temperature.
XMsi isig isig si  vss sg13_hv_nmos w=72u l=4u
XRsi si   vss  vss rppd w=4u l=14.4u             ; about 1 k, wide: rppd's width error dominates
XMli ilat ilat li  vss sg13_hv_nmos w=72u l=4u
XRli li   vss  vss rppd w=4u l=14.4u
XCsi vss isig vss vss sg13_hv_nmos w=10u l=5u    ; with the mirror gates about 3.3 pF: filters the dac's noise
XCli vss ilat vss vss sg13_hv_nmos w=10u l=5u

* enable, vddl to vcc
XMep enb vss vcc vcc sg13_hv_pmos w=0.45u l=8u   ; weak pull-up: the nmos wins by 10x
XMen enb en  vss vss sg13_hv_nmos w=1u l=0.45u
XMes isig enb vss vss sg13_hv_nmos w=2u l=0.45u  ; shunts the dac's current when off
XMel ilat enb vss vss sg13_hv_nmos w=2u l=0.45u

* injection cascode bias
XRv1 vcc vb  vss rppd w=0.5u l=53u               ; about 27 k
XRv2 vb  vbm vss rppd w=0.5u l=31u               ; about 16 k: injection emitters near 0.8 to 1.2 V
XRv3 vbm vq  vss rppd w=0.5u l=12u               ; about 6.3 k
XQv1 vq  vq  vm  vss npn13G2 Nx=1
XQv2 vm  vm  vss vss npn13G2 Nx=1
XCv  vb  vss cap_cmim w=8u l=8u                  ; about 96 fF

* tail cascode bias
* vcb is a shunt's Vgs plus a copy of ib across 28 k of rppd, so the tail mirrors keep 0.55 to
* 0.8 V of drain at every corner and vcc does not reach them. A chain from vcc sagged 0.5 V under
* the cascodes' base current at slow and put the mirrors in triode.
XMcn pcb ib  vss vss sg13_hv_nmos w=4u l=1u      ; 25 uA copy of ib
XMcd pcb pcb vcc vcc sg13_hv_pmos w=10u l=2u
XMcs vcb pcb vcc vcc sg13_hv_pmos w=10u l=2u m=3 ; 75 uA: the bases' 10 to 40 uA and the shunt's
XRcb vcb qcb vss rppd w=0.5u l=56u               ; about 28 k
XMcb qcb ib  vss vss sg13_hv_nmos w=4u l=1u      ; 25 uA through XRcb
XMsh vcb qcb vss vss sg13_hv_nmos w=20u l=1u     ; shunt; an npn here would see 1.67 V at cold
XCcb vss vcb vss vss sg13_hv_nmos w=20u l=20u    ; about 1.8 pF

* capacitor channel line, 1.8 V below vcc
* The delay capacitors' channels sit on vlo and their gates on the outputs, so their bias does
* not move with vcc. Referred to vss it did, and the frequency followed.
XRlo vcc vlo vss rppd w=0.5u l=141u              ; about 72 k
XMlo vlo ib  vss vss sg13_hv_nmos w=4u l=1u      ; 25 uA copy of ib
XClo vcc vlo cap_cmim w=25u l=25u                ; about 0.94 pF: keeps vlo on vcc when it moves

* Stage k takes stage k-1, and stage 0 takes stage 3 crossed. Each stage is a signal pair and a
* cross-coupled latch on one pair of rppd loads; the dac moves current between their tails.
* Both tails are cascoded from vcb. el follows vcc, and an uncascoded latch mirror let the latch
* current, and with it the frequency, follow vcc.

* stage 0 (inputs crossed)
* Each load is two chains of two 300 ohm units: four times the area for matching, and the
* 2 um width keeps the contacts' share of its temperature coefficient. A single 4 um wide load
* matched as well, but its smaller contact share raised the ring's drift.
XRLp0a vcc  pa0 vss rppd w=2u l=2.05u  ; 300 ohm a unit and a load: 300 mV a side at 1 mA
XRLp0b pa0 o0p  vss rppd w=2u l=2.05u
XRLp0c vcc  pc0 vss rppd w=2u l=2.05u
XRLp0d pc0 o0p  vss rppd w=2u l=2.05u
XRLn0a vcc  na0 vss rppd w=2u l=2.05u
XRLn0b na0 o0n  vss rppd w=2u l=2.05u
XRLn0c vcc  nc0 vss rppd w=2u l=2.05u
XRLn0d nc0 o0n  vss rppd w=2u l=2.05u
XQsp0 o0n o3n es0 vss npn13G2 Nx=1                        ; nx=1 below peak ft: least capacitance
XQsn0 o0p o3p es0 vss npn13G2 Nx=1
XQlp0 o0n o0p elp0 vss npn13G2 Nx=1
XQln0 o0p o0n eln0 vss npn13G2 Nx=1
XRep0 elp0 el0 vss rppd w=3u l=0.5u                       ; 55 ohm: the latch gives way gradually
XRen0 eln0 el0 vss rppd w=3u l=0.5u
XQts0 es0 vcb ds0 vss npn13G2 Nx=1                        ; hides the mirror drain from the pair
XMs0 ds0 isig ss0 vss sg13_hv_nmos w=20u l=1u m=5       ; x5 copies of isig, 20 um2 a unit for matching
XRs0 ss0 vss vss rppd w=4u l=14.4u m=5
XQtl0 el0 vcb dl0 vss npn13G2 Nx=1                        ; latch-tail cascode
XMl0 dl0 ilat sl0 vss sg13_hv_nmos w=20u l=1u m=5
XRl0 sl0 vss vss rppd w=4u l=14.4u m=5
XCp0 vlo o0p vlo vss sg13_hv_nmos w=6.35u l=2u            ; hv gate capacitor, about 58 fF: the four-unit loads add 1 fF
XCn0 vlo o0n vlo vss sg13_hv_nmos w=6.35u l=2u
Cwp0 o0p vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um
Cwn0 o0n vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um

* stage 1
XRLp1a vcc  pa1 vss rppd w=2u l=2.05u
XRLp1b pa1 o1p  vss rppd w=2u l=2.05u
XRLp1c vcc  pc1 vss rppd w=2u l=2.05u
XRLp1d pc1 o1p  vss rppd w=2u l=2.05u
XRLn1a vcc  na1 vss rppd w=2u l=2.05u
XRLn1b na1 o1n  vss rppd w=2u l=2.05u
XRLn1c vcc  nc1 vss rppd w=2u l=2.05u
XRLn1d nc1 o1n  vss rppd w=2u l=2.05u
XQsp1 o1n o0p es1 vss npn13G2 Nx=1
XQsn1 o1p o0n es1 vss npn13G2 Nx=1
XQlp1 o1n o1p elp1 vss npn13G2 Nx=1
XQln1 o1p o1n eln1 vss npn13G2 Nx=1
XRep1 elp1 el1 vss rppd w=3u l=0.5u
XRen1 eln1 el1 vss rppd w=3u l=0.5u
XQts1 es1 vcb ds1 vss npn13G2 Nx=1
XMs1 ds1 isig ss1 vss sg13_hv_nmos w=20u l=1u m=5
XRs1 ss1 vss vss rppd w=4u l=14.4u m=5
XQtl1 el1 vcb dl1 vss npn13G2 Nx=1
XMl1 dl1 ilat sl1 vss sg13_hv_nmos w=20u l=1u m=5
XRl1 sl1 vss vss rppd w=4u l=14.4u m=5
XCp1 vlo o1p vlo vss sg13_hv_nmos w=6.35u l=2u
XCn1 vlo o1n vlo vss sg13_hv_nmos w=6.35u l=2u
Cwp1 o1p vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um
Cwn1 o1n vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um

* stage 2
XRLp2a vcc  pa2 vss rppd w=2u l=2.05u
XRLp2b pa2 o2p  vss rppd w=2u l=2.05u
XRLp2c vcc  pc2 vss rppd w=2u l=2.05u
XRLp2d pc2 o2p  vss rppd w=2u l=2.05u
XRLn2a vcc  na2 vss rppd w=2u l=2.05u
XRLn2b na2 o2n  vss rppd w=2u l=2.05u
XRLn2c vcc  nc2 vss rppd w=2u l=2.05u
XRLn2d nc2 o2n  vss rppd w=2u l=2.05u
XQsp2 o2n o1p es2 vss npn13G2 Nx=1
XQsn2 o2p o1n es2 vss npn13G2 Nx=1
XQlp2 o2n o2p elp2 vss npn13G2 Nx=1
XQln2 o2p o2n eln2 vss npn13G2 Nx=1
XRep2 elp2 el2 vss rppd w=3u l=0.5u
XRen2 eln2 el2 vss rppd w=3u l=0.5u
XQts2 es2 vcb ds2 vss npn13G2 Nx=1
XMs2 ds2 isig ss2 vss sg13_hv_nmos w=20u l=1u m=5
XRs2 ss2 vss vss rppd w=4u l=14.4u m=5
XQtl2 el2 vcb dl2 vss npn13G2 Nx=1
XMl2 dl2 ilat sl2 vss sg13_hv_nmos w=20u l=1u m=5
XRl2 sl2 vss vss rppd w=4u l=14.4u m=5
XCp2 vlo o2p vlo vss sg13_hv_nmos w=6.35u l=2u
XCn2 vlo o2n vlo vss sg13_hv_nmos w=6.35u l=2u
Cwp2 o2p vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um
Cwn2 o2n vss 6f ; wire estimate: 30 um of Metal2 at 0.2 fF/um

* stage 3
XRLp3a vcc  pa3 vss rppd w=2u l=2.05u
XRLp3b pa3 o3p  vss rppd w=2u l=2.05u
XRLp3c vcc  pc3 vss rppd w=2u l=2.05u
XRLp3d pc3 o3p  vss rppd w=2u l=2.05u
XRLn3a vcc  na3 vss rppd w=2u l=2.05u
XRLn3b na3 o3n  vss rppd w=2u l=2.05u
XRLn3c vcc  nc3 vss rppd w=2u l=2.05u
XRLn3d nc3 o3n  vss rppd w=2u l=2.05u
XQsp3 o3n o2p es3 vss npn13G2 Nx=1
XQsn3 o3p o2n es3 vss npn13G2 Nx=1
XQlp3 o3n o3p elp3 vss npn13G2 Nx=1
XQln3 o3p o3n eln3 vss npn13G2 Nx=1
XRep3 elp3 el3 vss rppd w=3u l=0.5u
XRen3 eln3 el3 vss rppd w=3u l=0.5u
XQts3 es3 vcb ds3 vss npn13G2 Nx=1
XMs3 ds3 isig ss3 vss sg13_hv_nmos w=20u l=1u m=5
XRs3 ss3 vss vss rppd w=4u l=14.4u m=5
XQtl3 el3 vcb dl3 vss npn13G2 Nx=1
XMl3 dl3 ilat sl3 vss sg13_hv_nmos w=20u l=1u m=5
XRl3 sl3 vss vss rppd w=4u l=14.4u m=5
XCp3 vlo o3p vlo vss sg13_hv_nmos w=6.35u l=2u
XCn3 vlo o3n vlo vss sg13_hv_nmos w=6.35u l=2u
Cwp3 o3p vss 10f ; wire estimate: 50 um of Metal2 at 0.2 fF/um (next stage and both buffers)
Cwn3 o3n vss 10f ; wire estimate: 50 um of Metal2 at 0.2 fF/um (next stage and both buffers)

* isolation buffers a and b, always on
XMbi ib  ib vss vss sg13_hv_nmos w=4u l=1u
XQap vcc o3p oap vss npn13G2 Nx=1
XQan vcc o3n oan vss npn13G2 Nx=1
XMap oap ib vss vss sg13_hv_nmos w=4u l=1u m=10  ; 250 uA each follower
XMan oan ib vss vss sg13_hv_nmos w=4u l=1u m=10
XQbp vcc o3p obp vss npn13G2 Nx=1
XQbn vcc o3n obn vss npn13G2 Nx=1
XMbp obp ib vss vss sg13_hv_nmos w=4u l=1u m=10
XMbn obn ib vss vss sg13_hv_nmos w=4u l=1u m=10

* injection bias, on its own gate node
XMfi vf  pcb  vcc vcc sg13_hv_pmos w=10u l=2u m=5 ; 125 uA, a copy of ib: a feed from vcc moved the ring with vcc
XMfp gi  enb  vf  vcc sg13_hv_pmos w=10u l=0.45u ; opens the feed when en is low
XMgd gi  gi   sgd vss sg13_hv_nmos w=10u l=0.5u
XRd  sgd vss  vss rppd w=1u l=4u                 ; about 1.1 k
XCg  vss gi   vss vss sg13_hv_nmos w=10u l=10u   ; about 0.45 pF: takes the switching kick

* complement of inj
XNi  injb inj vss  vss  sg13_lv_nmos w=2u l=0.13u
XPi  injb inj vddl vddl sg13_lv_pmos w=4u l=0.13u

* Stages 0 and 1 are both injected, with the same polarity. Each gets a fixed half into its
* p side and a steered half that rests in its n side and moves to the p side during the pulse,
* so the stage's total current and common mode never move. The pulse's peak, both halves on the
* p side, stays at the stage tail of 1 mA. One stage at that peak corrects too little.
* The capacitors on the cascode emitters protect the lv pair. Without them the switch's
* gate-drain charge lifts eb past the lv limit when injb rises at the end of a pulse (ff, -40 C).

* injection into stage 0
XMic0 ea0 gi   sc0 vss sg13_hv_nmos w=10u l=0.5u m=3      ; fixed half, about 0.5 mA
XRc0  sc0 vss  vss rppd w=1u l=4u m=3
XMit0 it0 gi   st0 vss sg13_hv_nmos w=10u l=0.5u m=3      ; steered half, equal to it
XRt0  st0 vss  vss rppd w=1u l=4u m=3
XMa0  ea0 inj  it0 vss sg13_lv_nmos w=4u l=0.13u          ; steering pair at vddl levels
XMb0  eb0 injb it0 vss sg13_lv_nmos w=4u l=0.13u
XQa0  o0p vb   ea0 vss npn13G2 Nx=1                       ; cascodes keep vcc off the lv drains
XQb0  o0n vb   eb0 vss npn13G2 Nx=1
XRka0 ea0 vss  vss rppd w=0.5u l=35u                      ; keep-alive, about 60 uA
XCa0  ea0 vss  cap_cmim w=3.6u l=3.6u                     ; about 20 fF
XRkb0 eb0 vss  vss rppd w=0.5u l=35u
XCb0  eb0 vss  cap_cmim w=3.6u l=3.6u

* injection into stage 1
XMic1 ea1 gi   sc1 vss sg13_hv_nmos w=10u l=0.5u m=3      ; fixed half, about 0.5 mA
XRc1  sc1 vss  vss rppd w=1u l=4u m=3
XMit1 it1 gi   st1 vss sg13_hv_nmos w=10u l=0.5u m=3      ; steered half, equal to it
XRt1  st1 vss  vss rppd w=1u l=4u m=3
XMa1  ea1 inj  it1 vss sg13_lv_nmos w=4u l=0.13u          ; steering pair at vddl levels
XMb1  eb1 injb it1 vss sg13_lv_nmos w=4u l=0.13u
XQa1  o1p vb   ea1 vss npn13G2 Nx=1                       ; cascodes keep vcc off the lv drains
XQb1  o1n vb   eb1 vss npn13G2 Nx=1
XRka1 ea1 vss  vss rppd w=0.5u l=35u                      ; keep-alive, about 60 uA
XCa1  ea1 vss  cap_cmim w=3.6u l=3.6u                     ; about 20 fF
XRkb1 eb1 vss  vss rppd w=0.5u l=35u
XCb1  eb1 vss  cap_cmim w=3.6u l=3.6u

.ends ring
