# chetrack datasheet (first cut)

A 2.0 to 3.2 GHz dual-loop injection-locked ring PLL on IHP SG13G2: N x 100 MHz, N = 20 to 32.
Every figure names the run that made it. "ring bench", "inject bench" and "loop bench" are the
sign-off benches of signoff/chetrack.toml (run by `signoff run` at each corner, or one at a time by
`signoff sim signoff/chetrack.toml BENCH --corner CORNER`); "block deck" figures come from the plain
decks in benches/blocks/, run with the corner's models (not part of CI). This first cut is
schematics with estimated wire capacitances: no block is drawn, so nothing here includes
extraction (an extracted ring is expected to run at 0.45 to 0.8 of its schematic's speed).

## Conditions

| | min | typ | max |
|---|---|---|---|
| analog supply vcc | 2.375 V | 2.5 V | 2.625 V |
| logic supply vddl | 1.14 V | 1.2 V | 1.26 V |
| temperature | -40 C | 27 C | 125 C |
| reference | | 100 MHz | |
| N | 20 | | 32 |

Corners: tt (tt, 2.5 V, 1.2 V, 27 C); slow (ss, 2.375 V, 1.14 V, 125 C, passives and HBT wcs);
fast (ff, 2.625 V, 1.26 V, -40 C, bcs); cold (ss, 2.375 V, 1.14 V, -40 C, wcs). Supplies reach the
chip through the package network of top/chetrack_analog.sp (1 nH and 0.2 ohm in each supply and the
ground; 150 pF of MIM on vcc with a damped 60 pF branch, 40 pF on vddl).

## Loop figures

From the CI run of commit ebfc14f (`.ci/run` on a clean clone of commit ebfc14f; see doc/review.md), the sign-off
benches at each corner: tt / slow / fast / cold.

| bench | figure | tt | slow | fast | cold | limit |
|---|---|---|---|---|---|---|
| ring | lowest / highest frequency (GHz) | 1.7 / 4.405 | 1.599 / 3.708 | 1.737 / 5.029 | 1.544 / 4.181 | <= 2.0 / >= 3.2 |
| | f against the split, ratio over x = 0.28 to 0.62 | 2.591 | 2.319 | 2.895 | 2.709 | >= 2.5 at tt, monotonic |
| | least band overlap (%) | 10.52 | 9.491 | 11.54 | 10.73 | >= 0.5 |
| | largest / smallest fine step (%) | 0.007541 / 0.003083 | 0.006816 / 0.002693 | 0.009162 / 0.003083 | 0.00849 / 0.002807 | <= 0.02 / > 0 |
| | least fine range of a band (%) | 14.33 | 12.93 | 15.74 | 14.6 | plan >= 14 |
| | fine gain near 3.2 GHz (ppm/LSB) | 43.91 | 32.8 | 48.05 | 40.96 | |
| | main's f over mux off / on main / on replica (ppm) | 34.82 | 39.26 | 40.11 | 45.19 | plan <= 50 (R4) |
| | both rings' supply (mA) | 6.778 | 5.917 | 7.706 | 6.127 | |
| inject | lock range at N = 32 (%, transistor lock segments at 0.6 and 1.0) | 1 | 1 | 0.6 | 1 | >= 0.6 |
| | phase transfer: slope at the stable zero (beta) | 0.8656 | 0.8335 | 0.8758 | 0.8975 | plan 0.8 to 1.6 |
| | spur at 0 / 0.03 / 0.06 % offset (dBc) | -37.32 / -32.98 / -29.82 | -28.85 / -26.64 / -24.85 | -29.09 / -26.69 / -24.86 | -38.12 / -34.24 / -30.93 | plan -45 / stretch -38 / -32 |
| | replica pull through the mux (ppm) | 477.2 | 674.7 | 158.5 | 467 | <= 50 |
| loop | offset of the main / replica from presets (%) | 0.1531 / -3.904 | 0.1499 / -3.906 | 0.1695 / -3.885 | 0.1591 / -3.902 | 0.15 / 2 counts or more |
| | acquisition from presets, then settle after the quarter-period step (cycles) | 3 / 58 | 9 / 58 | 2 / 58 | 3 / 58 | settle <= 15 |
| | hold at the end (cycles) | 0 | 0 | 0 | 0 | >= 20 |
| | edge move while the window powers up, counts, powers down (ps) | 15.84 | 14.64 | 19.68 | 15.34 | <= 2 |
| | logic's count / ngspice's count in the 32-cycle window | 62 / 62 | 62 / 62 | 61 / 61 | 62 / 62 | equal |
| | tracking step toward N fref (1 = yes) | 1 | 1 | 1 | 1 | 1 |
| | output swing into 100 fF a side (mVpp) | 584.9 | 503.2 | 637.7 | 526.9 | >= 300 |
| | devices past the safe limits / least margin (V) | 14 / -0.03751 | 0 / 0.06087 | 28 / -0.1217 | 0 / 0.03004 | 0 |
| | power with the window on / off (mW) | 41.45 / 23.52 | 34.42 / 19.56 | 49.79 / 28.22 | 35.22 / 20.04 | |
| | power, 0.102 on + 0.898 off + logic estimate 0.33 mW | 25.67 | | | | <= 40 at tt |
| | Icarus time reversals (d_cosim), counted | 7 | 8 | 13 | 13 | |

Settle and hold above read the tracking window's power-down (reference cycle 73, four cycles before
the run ends), which moves the main's edge by 15 to 20 ps. Read against the mean of the five
injections before the window instead (the same runs' loop_phases.npz, read outside the bench), the
edge is within 2 ps from 2 to 3 injections after the quarter-period step at every corner (2 at tt,
slow and cold, 3 at fast). That is not a sign-off figure: only 8 injections lie between the step
and the window, so it could not show a settle of 8 or more.

The logic's power (0.33 mW) is an estimate, not a simulation: chetrack_ctrl synthesises to about
2,000 generic cells with 383 flip-flops; at 100 MHz and 1.2 V, 1.5 fF switched a cell at activity
0.5 gives 0.22 mW and the flip-flops' clock pins (2 fF each) 0.11 mW (benches/loop.py).


## Blocks

Each block's own deck (benches/blocks/NAME_tb.sp) at each corner, with the corner's models; the
deck and its header name what it measured. tt / slow / fast / cold.

| block | figure | tt | slow | fast | cold | budget |
|---|---|---|---|---|---|---|
| bias (bias_tb) | vbg (V) | 1.049 | 1.051 | 1.048 | 1.047 | |
| | each output (uA) | 25.00 | 22.34 | 28.00 | 22.89 | Vbg/R |
| | power (mW) | 0.505 | 0.426 | 0.596 | 0.439 | <= 1.0 |
| | settling from en (us) | 0.61 | 1.29 | 0.26 | 0.25 | <= 20 |
| dac (dac_tb, dxf = 0.06/4096 when run) | I_T (uA) | 200.38 | 200.20 | 200.71 | 199.77 | 200 |
| | DNL min / max (LSB), band 8 | -0.023 / +0.018 | -0.057 / +0.099 | -0.116 / +0.056 | -0.120 / +0.060 | no step back |
| | smallest step, mismatch seeds 1-5 at tt (LSB) | 0.81 | | | | > 0 |
| ring (ring_split, ideal 200 uA split) | f at x = 0.29 / 0.62 (GHz) | 4.339 / 1.697 | 3.703 / 1.574 | 4.892 / 1.775 | 4.156 / 1.517 | covers 2.0-3.2 |
| | split ratio, monotonic | 2.56, yes | 2.35, yes | 2.76, yes | 2.74, yes | >= 2.5:1 at tt (R1) |
| | supply (mA) | 5.16 | 5.08 | 5.24 | 5.08 | <= 6 |
| pulsegen (pulsegen_tb) | width pw = 00/01/10/11 (ps) | 60.5/79.0/109.3/120.5 | 85.6/113.6/159.3/176.5 | 43.3/55.2/75.2/82.4 | 79.4/107.1/151.5/168.1 | 60-130 |
| | power (mW) | 0.041 | 0.036 | 0.046 | 0.036 | <= 0.5 |
| refbuf (refbuf_tb) | delay square / sine (ps) | 124 / 258 | 165 / 329 | 95 / 211 | 167 / 438 | |
| | power, sine input (mW) | 0.259 | 0.187 | 0.443 | 0.092 | <= 0.5 |
| | jitter estimate, sine input (ps rms) | 0.10 | 0.13 (unmet) | | | <= 0.1 |
| mux (mux_tb) | swing out at 6 GHz (mV a side) | 263 | 231 | 279 | 274 | >= 200 |
| | a to b isolation (dB) | -92.1 | -89.5 | -94.9 | -90.1 | <= -80 (R9) |
| | input capacitance change with sel, en (fF) | 0.46 | 0.61 | 0.37 | 0.49 | about 1 (R4) |
| | power (mW) | 1.84 | 1.68 | 2.02 | 1.70 | |
| prescaler (prescaler_tb) | ratio at 1 / 3.2 / 6 GHz | 32 / 32 / 32 | 32 / 32 / 31.97 | 32 / 32 / 32 | 32 / 32 / 32 | 32 |
| | duty at 3.2 GHz (%) | 49.5 | 50.1 | 49.1 | 50.4 | 50 +- 5 |
| | power (mW) | 5.72 | 5.32 | 6.21 | 5.16 | <= 8 |
| | counts right after en (ns) | 27.2 | 28.5 | 26.0 | 18.8 | <= 50 |
| outbuf (outbuf_tb) | swing at 3.2 GHz into 100 fF (mVpp) | 419 | 448 | 392 | 429 | >= 300 |
| | power (mW) | 6.12 | 5.64 | 6.70 | 5.58 | <= 8 |

The refbuf's jitter and the pulse widths' spread (2.0 to 2.1 times from fast to slow) are
estimates from edge rates and charge kicks, not .noise; the jitter study comes with the model.

## Interfaces between blocks

- Logic controls (en, sel, band and fine bits, pw) are VDDL CMOS (0 / vddl); each VCC-domain block
  shifts them itself with sg13_hv devices, or (the mux's sel and en) uses them only on
  ground-referenced lv switches. inj is the one VDDL pulse that gates a device inside a VCC block
  (design review R2).
- The bias sources 25 uA at tt (Vbg/R on rppd: 22.3 to 28.0 uA over the corners, so that I x R on
  rppd holds) into each consumer's diode: iref (DAC), ib_rm and ib_rr (the rings' isolation
  buffers), ib_mux, ib_pre, ib_buf. It stays on while the replica, mux and prescaler cycle.
- The DAC sources isig and ilat into each ring (I_T = 8 x iref, about 200 uA at tt), constant
  over codes; raising the band or the fine word moves current from ilat to isig and raises the
  frequency: ilat = I_T (x_hi - b dxb - w dxf) with x_hi = 0.62, dxb = 0.018, dxf = 0.068/4096.
- The ring multiplies each input by 5 into each of its four stages (1 mA a stage); its oa outputs
  drive the mux, its ob outputs the output buffer (main) or a dummy (the replica).
- The logic's register map is in rtl/regs.sv; its power-on state enables only the bias.
