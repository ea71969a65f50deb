* bias: bandgap and reference currents

.subckt bias vcc vddl vss en iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg

* en level shifter
XMI1 enb en vddl vddl sg13_lv_pmos w=1u l=0.13u    ; static load only
XMI2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XML1 en_hb en vss vss sg13_hv_nmos w=2u l=0.5u     ; beats XML3 at 1.14 V gate, ss -40 C
XML3 en_hb vss vcc vcc sg13_hv_pmos w=0.3u l=20u   ; about 1 uA, only while en is high
XML2 en_h en_hb vss vss sg13_hv_nmos w=1u l=0.5u
XML4 en_h en_hb vcc vcc sg13_hv_pmos w=1u l=0.5u

* core: each branch carries dVbe/R1 + Vbe/R3 = Vbg/R3
* Self-heating is off in every npn here: with it on, the thermal node went to NaN in the first
* Newton steps of the operating point. No unit dissipates 10 uW, so nothing is lost.
XQ1 a a vss vss npn13G2 Nx=1 selft=0               ; diode, vce = vbe
XQ2 q2 q2 vss vss npn13G2 Nx=1 selft=0 m=8         ; 8 units, common centroid with Q1
XR1 b q2 vss rppd w=1u l=63.3u                     ; 16.5 k: dVbe/R1 = 3.3 uA at 27 C
XR3A a vss vss rppd w=1u l=406.5u                  ; 106 k: R3/R1 = 6.42 sets the zero TC of I x R
XR3B b vss vss rppd w=1u l=406.5u
XM1 a x vccs vcc sg13_hv_pmos w=2.5u l=4u m=2      ; 10 uA; unit 2.5u/4u is 5 uA throughout
XM2 b x vccs vcc sg13_hv_pmos w=2.5u l=4u m=2

* amplifier
XMT t x vccs vcc sg13_hv_pmos w=2.5u l=4u m=2      ; tail, a copy of I
XPA na b t vcc sg13_hv_pmos w=20u l=2u             ; wide for gm and offset
XPB x a t vcc sg13_hv_pmos w=20u l=2u
XNA na na vss vss sg13_hv_nmos w=2u l=4u
XNB x na vss vss sg13_hv_nmos w=2u l=4u
XRZ x xz vss rppd w=1u l=30u                       ; 7.8 k zero
XMCC vccs xz vccs vcc sg13_hv_pmos w=20u l=20u     ; 1.7 pF, dominant pole

* vbg monitor
XMV vbg x vccs vcc sg13_hv_pmos w=2.5u l=4u m=2
XR4 vbg vss vss rppd w=1u l=406.5u                 ; R4 = R3

* cascode bias
XMO7 n7 x vccs vcc sg13_hv_pmos w=2.5u l=4u        ; 5 uA
XMN7 n7 n7 vss vss sg13_hv_nmos w=2u l=4u
XMN8 cp n7 vss vss sg13_hv_nmos w=2u l=4u
XMCB cp cp vccs vcc sg13_hv_pmos w=0.6u l=3u       ; cp = vccs - 2.0 V, ports reach 1.3 V

* iref: 1.4 x PTAT less 0.4 x Vbg/R, 25 uA at 27 C
* At a fixed code the ring slows with temperature, and its frequency follows its total current
* only weakly (d ln f / d ln I about 0.06 at tt), so iref rises faster than PTAT. The rings' swing
* follows iref. No part of this is trimmed with .if or m=0: such a device got -inf mismatch.
XQ5 p5 a vss vss npn13G2 Nx=1 selft=0 m=6          ; six copies of Q1: 20 uA of dVbe/R1
XMPD p5 p5 vccs vcc sg13_hv_pmos w=2.5u l=4u m=4   ; holds Q5's vce at 1.2 to 1.45 V
XMPC s1 p5 vccs vcc sg13_hv_pmos w=2.5u l=4u m=7   ; 35 uA PTAT
XMN9 s1 n7 vss vss sg13_hv_nmos w=3.9u l=4u        ; sinks 10 uA of Vbg/R
XMC1 iref cp s1 vcc sg13_hv_pmos w=25u l=1u        ; wide, so the port reaches 1.3 V

* the other outputs: 25 uA of Vbg/R each, cascoded
XMO2 s2 x vccs vcc sg13_hv_pmos w=2.5u l=4u m=5
XMC2 ib_rm cp s2 vcc sg13_hv_pmos w=25u l=1u
XMO3 s3 x vccs vcc sg13_hv_pmos w=2.5u l=4u m=5
XMC3 ib_rr cp s3 vcc sg13_hv_pmos w=25u l=1u
XMO4 s4 x vccs vcc sg13_hv_pmos w=2.5u l=4u m=5
XMC4 ib_mux cp s4 vcc sg13_hv_pmos w=25u l=1u
XMO5 s5 x vccs vcc sg13_hv_pmos w=2.5u l=4u m=5
XMC5 ib_pre cp s5 vcc sg13_hv_pmos w=25u l=1u
XMO6 s6 x vccs vcc sg13_hv_pmos w=2.5u l=4u m=5
XMC6 ib_buf cp s6 vcc sg13_hv_pmos w=25u l=1u

* start-up
* The all-off state also solves the self-biased loop. While vbg is below an nMOS threshold, su is
* high and XMST pulls x down a few uA; once vbg passes it, XMST is off and adds no offset.
XMS1 su vbg vss vss sg13_hv_nmos w=2u l=1u         ; holds su near 10 mV at vbg = 1.05 V
XMS2 su en_hb vcc vcc sg13_hv_pmos w=0.5u l=20u    ; about 1 uA, only while en is high
XMS4 su en_h vcc vcc sg13_hv_pmos w=0.5u l=0.5u
XMST x su vss vss sg13_hv_nmos w=0.5u l=2u         ; long: a kick, not a clamp

* power-down
XMP1 vbg en_hb vss vss sg13_hv_nmos w=1u l=0.5u
XMP2 x en_hb vss vss sg13_hv_nmos w=1u l=0.5u
XMS5 cp en_hb vss vss sg13_hv_nmos w=0.5u l=0.5u
XMH vccs en_hb vcc vcc sg13_hv_pmos w=50u l=0.5u   ; common header: 30 mV at 200 uA, no ratio error
.ends bias
