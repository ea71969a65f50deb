* refbuf: reference input buffer (sg13_lv CMOS at vddl)
*
* What it does: squares the 100 MHz reference refin (a square or a sine at VDDL levels) into a
* sharp CMOS clock ref for the pulse generator and the logic. Stage 1 is a large NAND of refin
* and en whose output node x1 is loaded by a MIM capacitor: with a slow (sine) input the jitter is
* set by the channel noise of stage 1 integrated on x1, so stage 1 is wide (gm) and x1 is slow
* (long integration) within the power budget. Three inverters taper up to the 30 fF load.
*
* Ports (order fixed): vddl vss en refin ref
*   vddl   logic supply 1.14 to 1.26 V       vss    ground
*   en     active high; low holds ref at 0, and stage 1 draws no current (its nMOS stack is open)
*   refin  100 MHz reference at VDDL levels: a square with 200 ps edges or a sine 0..vddl;
*          input load about 0.2 pF (the stage-1 gates)
*   ref    CMOS clock 0 / vddl, in phase with refin, into 30 fF (pulse generator and logic)
*
* Contract: ref edges under 30 ps (20-80 %) into 30 fF; at most 0.5 mW; added jitter under
* 0.1 ps rms.
*
* Measured (deck: refbuf bench, benches/blocks/refbuf_tb.sp, 30 fF load; sq = square with 200 ps
* 0-100 % edges, sine = 0..vddl; delay from refin at vddl/2 to ref at vddl/2, rising edges):
*   corner  delay sq/sine (ps)  rise/fall (ps)  duty sq/sine (%)  power sq/sine (mW)
*   tt      124 / 258           17.3 / 15.9     50.0 / 50.0       0.096 / 0.259
*   slow    165 / 329           24.0 / 22.8     50.0 / 50.2       0.087 / 0.187
*   fast     95 / 211           12.9 / 12.1     50.0 / 49.6       0.111 / 0.443
*   cold    167 / 438           21.0 / 19.9     50.0 / 50.2       0.085 / 0.092
*   ref with en low: under 0.1 mV; supply 17 to 23 uW with en low while refin still toggles
*   (coupling into x1 and s1 through the stage-1 gates).
* Added jitter, rising edge (estimate): stage 1 from its impulse sensitivity, found by 0.2 fC
*   kicks into x1 and s1 every 20 ps across the edge, weighted by each device's thermal noise
*   current density along the edge (the model's sid) and, for 10 kHz to 50 MHz, by its flicker
*   density (sfl / f); stages 2 to 4 from sqrt(gamma kT/C)/slew (about 0.03 ps together):
*     sine:   tt 0.10 ps rms (stage 1: 95 fs white, 27 fs flicker), slow 0.13 ps rms
*     square: tt 0.03 ps rms (stage 1: 11 fs), slow 0.04 ps rms
*   The sine at slow is over the 0.1 ps budget; only the part inside the injection bandwidth
*   reaches the output clock (a .noise study comes later).
* Devices: 11 (10 MOS, 1 cap_cmim).

.subckt refbuf vddl vss en refin ref

* stage 1: x1 = not(refin & en). Sized for noise, not speed: with a sine the input slope at
* vddl/2 is only 0.38 mV/ps, so 0.1 ps needs under 40 uV rms of input noise. Noise current
* 4kT*gamma*gm integrated on x1 until the next stage decides: sigma_t ~ sqrt(2kT*gamma/(gm*t))/slope.
* Crowbar current flows only while the sine crosses the middle (about a quarter of the period).
XN1 x1 refin s1  vss  sg13_lv_nmos w=4u l=0.13u m=16 ; 64 um: gm 15 mS (28 mS with XP1) at vddl/2, 1.5 mA peak
XN2 s1 en    vss vss  sg13_lv_nmos w=4u l=0.13u m=32 ; en switch, twice XN1: little degeneration
XP1 x1 refin vddl vddl sg13_lv_pmos w=4u l=0.13u m=28 ; 112 um: sets the switching point at
*                                                      ;   vddl/2 (sine duty 50 %) with the stack
XP2 x1 en    vddl vddl sg13_lv_pmos w=1u l=0.13u       ; en low holds x1 high: ref low, no crowbar
XC1 x1 vss   cap_cmim w=10u l=10u                      ; about 150 fF: lengthens the integration
*                                                      ;   on x1, jitter (sine) 108 -> 98 fs at tt

* taper to the load: fan-out about 3 a stage
XN3 x2 x1  vss  vss  sg13_lv_nmos w=3u l=0.13u m=4     ; 12 um
XP3 x2 x1  vddl vddl sg13_lv_pmos w=3u l=0.13u m=8     ; 24 um, pMOS 2x for mobility
XN4 x3 x2  vss  vss  sg13_lv_nmos w=3u l=0.13u m=3     ; 9 um
XP4 x3 x2  vddl vddl sg13_lv_pmos w=3u l=0.13u m=6     ; 18 um
XN5 ref x3 vss  vss  sg13_lv_nmos w=3u l=0.13u m=3     ; 9 um: 30 fF plus its drains, fall 16 ps at tt
XP5 ref x3 vddl vddl sg13_lv_pmos w=3u l=0.13u m=6     ; 18 um: rise 17 ps at tt

.ends refbuf
