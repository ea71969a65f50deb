# chetrack datasheet

chetrack is a 2.0 to 3.2 GHz dual-loop injection-locked ring PLL on IHP SG13G2. It multiplies a
100 MHz reference by N = 20 to 32. Every figure below names its run and is schematic, with
estimated wire capacitances: no block is drawn yet, and an extracted ring is expected to run at
0.45 to 0.8 of its schematic's speed. "ci" is the closing CI run named in README.md; a block deck
is a plain deck in benches/blocks/ run by hand with the corner's models, outside sign-off.

## Conditions

| | min | typ | max |
|---|---|---|---|
| analog supply vcc | 2.375 V | 2.5 V | 2.625 V |
| logic supply vddl | 1.14 V | 1.2 V | 1.26 V |
| temperature | -40 C | 27 C | 125 C |
| reference | | 100 MHz | |
| N | 20 | | 32 |

Corners: tt (tt, 2.5 V, 1.2 V, 27 C), slow (ss, 2.375 V, 1.14 V, 125 C, passives and HBT wcs),
fast (ff, 2.625 V, 1.26 V, -40 C, bcs), cold (ss, 2.375 V, 1.14 V, -40 C, wcs). Supplies reach the
chip through the package network of top/chetrack_analog.sp: 1 nH and 0.2 ohm in each bond wire,
the replica, mux and prescaler on a vcc and ground branch of their own, and every decoupling bank
(vcc 150 pF, vccr 75 pF, vddl 40 pF) with an equal damped branch. Every simulation runs npn13G2
with its self-heating off (selft = 0), because with it the operating points of the ring and the
bias stop in the model's temperature limiting function at some codes and corners.

## Loop figures

From the CI run of commit eb15c1d, the sign-off benches at each corner (schematic blocks; the model's rows from the C++
model fitted from them). The lock run starts from preset codes 0.15 % off with the first reference
edge a quarter of an output period below the phase the main locks to, found by three probe
injections in a free run of the same deck. Power is the time integral of the supply currents over
the window's on and off parts, weighted 0.102 and 0.898, with the logic's share an estimate from
its netlist synthesised to the kit's typical cells (pin and wire capacitance at an activity of
0.02, the flip-flops' internal clock energy and leakage).

| row | limit | tt / slow / fast / cold |
|---|---|---|
| range_low: lowest frequency, real DAC (GHz) | <= 2.0 | 1.652 / 1.513 / 1.823 / 1.553 |
| range_high: highest frequency, real DAC (GHz) | >= 3.2 | 4.523 / 3.993 / 5.015 / 4.075 |
| band_overlap (%) | >= 0.5 | 11.47 / 11.03 / 11.7 / 11.05 |
| fine_lsb (%) | <= 0.02 | 0.008103 / 0.008581 / 0.008887 / 0.00834 |
| superposition: the map against the real DAC (LSB, own bound) | <= 1 | 1.855 / 3.119 / 1.966 / 3.129 |
| drift at a fixed code (ppm/C) | <= 150 | 127.1 / 405.9 / 52.89 / 109.4 |
| pushing at a fixed code (ppm/mV) | <= 10 | 1.741 / 2.873 / 6.116 / 1.197 |
| lock_range at N = 32, smaller measured offset of the last rung held (%) | >= 0.6 | 0.8094 / 0 / 0.8146 / 0.8196 |
| spur at +-0.06 %, moved to that offset by the sawtooth law (dBc) | <= -32 | -32.86 / -34.32 / -32.08 / -33.44 |
| spur as read, at the run's own offsets (dBc) | | -31.45 / -34.37 / -32.62 / -33.49 |
| zero-offset feedthrough (dBc) | budget -45 | -48.89 / -48.61 / -54.58 / -44.09 |
| spur_stretch_goal at 0.03 % (dBc, stretch) | <= -38 | not printed / -39.05 / -39.78 / -37.86 |
| replica_pull (ppm) | <= 50 | not given: readings scatter 90 / 13 / 160 / 85 ppm |
| preset offset of the lock run (%) | 0.15 | 0.1572 / 0.1546 / 0.1604 / 0.1493 |
| phase error at the first injection (output periods) | -0.25 | -0.250 / -0.251 / -0.253 / -0.250 |
| lock: settle_cycles from the first injection | <= 15 | 2 / 4 / 2 / 2 |
| lock_hold (cycles) | >= 20 | 33 / 31 / 33 / 33 |
| out_swing into 100 fF, single-ended, smallest cycle (mV) | >= 300 | 403.6 / 391.2 / 412.6 / 373.8 |
| stress, lock run (devices) | 0 | 0 / 0 / 9 / 0 |
| window_disturb (ps) | <= 2 | 7.554 / 3.995 / 12.97 / 8.604 |
| fll_count, 8-cycle TEST window (counts) | 0 | 0 / 0 / 0 / 0 |
| fll_sign | 1 | 1 / 1 / 1 / 1 |
| stress_window (devices) | 0 | 6 / 0 / 20 / 0 |
| power, 0.102 on / 0.898 off, logic estimated (mW) | <= 40 at tt | 36.09 / 35.06 / 37.9 / 27.28 |
| fine_lsb_mismatch, samples 1 to 5 at tt (%) | <= 0.02 | 0.01589, 0.008656, 0.008789, 0.00985, 0.009776 |
| fine_monotonic, samples 1 to 5 at tt (%) | > 0 | 0.002407, 0.001602, 0.001484, 0.001903, 0.002338 |
| stored offset D at 3.2 GHz, samples 1 to 5 at tt (LSB) | design 50 | -35.13, 47.38, -78.86, -151.3, 129.1 |
| model_phase_step: model against transistors (%) | <= 20 | 0.4377 / 1.346 / 4.868 / 1.329 |
| model_code_step: model against transistors (%) | <= 20 | 29.49 / 18.47 / 25.08 / 25.67 |
| residual at nominal, model (%) | <= 0.06 | 0.02215 / 0.07125 / 0.01662 (tt / slow / fast) |
| residual over samples 1 to 5, model (%) | <= 0.06 | 0.2078 to 0.7424 / 0.3051 to 0.5565 (2 gave none) / 0.4189 to 0.7263 (3 gave none) (tt / slow / fast) |
| no_lock_loss at nominal, model (events) | 0 | 0 / 0 / 0 (tt / slow / fast) |
| no_lock_loss over samples 1 to 5, model (events) | 0 | 9 to 48 / 14 to 31 (2 gave none) / 19 to 20 (3 gave none) (tt / slow / fast) |
| cal_time, worst N, model (us) | <= 600 | 573.9 / 573.9 / 573.9 / 573.9 |
| dac_settle: the DAC's outputs within one fine LSB after en_bias (us) | <= 30 | 13.28 / 15.06 / 11.07 / 21.6 |
| cal_reset: N of 20 to 32 that halt or do not lock from reset, model | 0 | 0 / 0 / 0 / 0 |
| jitter 10 kHz to 50 MHz, estimate (ps rms) | <= 5 | 1.598 / 1.315 / 2.265 / 1.881 |
| ripple_stretch, 20 mV at 1 MHz (ps pp, stretch) | <= 3 | 1.324 / 3.518 / 2.211 / 0.971 |
| logic_failures, logic bench (cases) | 0 | 0 of 99 |
| logic_cal_fail | 1 | 1 |
| logic_reset (unknown bits) | 0 | 0 |

## Register map

The logic's registers sit behind an APB slave clocked by ref_clk. Every transfer completes in its
access phase, so pready is always high and pslverr always low. Addresses are byte addresses of
32-bit words, and address bits 1:0 are not decoded. Addresses and bits not listed read 0 and
ignore writes. Access r is read only, rw read and write, w1c read and write 1 to clear, and w
write only (reads 0).

| offset | register | bits | field | access | reset | function |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | 5:0 | N | rw | 32 | output frequency N x fref, N from 20 to 32 |
| 0x00 | CTRL | 8 | ENABLE | rw | 0 | runs the sequence |
| 0x00 | CTRL | 13:12 | PW | rw | 0 | injection pulse width trim (pw lines) |
| 0x04 | STATUS | 0 | LOCK | r | 0 | main locked (lock line) |
| 0x04 | STATUS | 1 | FAULT | w1c | 0 | any cause below (fault line); writing 1 clears every cause |
| 0x04 | STATUS | 2 | LOL | w1c | 0 | loss of lock seen since the last clear |
| 0x04 | STATUS | 7:4 | PHASE | r | 0 | sequencer phase, as in the table of phases |
| 0x04 | STATUS | 8 | RANGE | w1c | 0 | a CTRL write with N outside 20 to 32 |
| 0x04 | STATUS | 9 | TARGET | w1c | 0 | a search ended off target by more than twice its last step, or the fit found no slope |
| 0x04 | STATUS | 10 | ZERO | w1c | 0 | a count of zero |
| 0x04 | STATUS | 11 | FULL | w1c | 0 | a count at full scale (65,535) |
| 0x04 | STATUS | 12 | END | w1c | 0 | a fine word reached its end a second time in the same direction |
| 0x04 | STATUS | 16 | BUSY | r | 0 | calibrating, or a tracking step under way |
| 0x08 | BAND | 3:0 | BAND | r | 8 | band on the DAC's lines |
| 0x0C | FINE_M | 11:0 | FINE_M | r | 2048 | main's fine word on the DAC's lines |
| 0x10 | FINE_R | 11:0 | FINE_R | r | 2048 | replica's fine word on the DAC's lines |
| 0x14 | OFFSET | 16:0 | OFFSET | rw | 0 | D = fine_m - fine_r in sixteenths of an LSB, signed, read sign-extended; writes are taken only while OVERRIDE is set |
| 0x18 | MANUAL | 0 | OVERRIDE | rw | 0 | preset codes: the sequence skips the search and the trim |
| 0x18 | MANUAL | 7:4 | BAND | rw | 8 | preset band |
| 0x18 | MANUAL | 19:8 | FINE_M | rw | 2048 | preset main word |
| 0x18 | MANUAL | 31:20 | FINE_R | rw | 2048 | preset replica word |
| 0x1C | TEST | 11:0 | WIN8 | rw | 1248 | replica window of a TRACK_NOW step in units of 8 cycles (0 acts as 1) |
| 0x1C | TEST | 23:12 | SETTLE | rw | 200 | cycles from the replica's power-up to its window, in tracking and trim (0 acts as 1) |
| 0x1C | TEST | 24 | ENTRY | rw | 0 | with OVERRIDE, straight into tracking from any phase |
| 0x1C | TEST | 25 | PERIODIC_OFF | rw | 0 | no periodic tracking steps |
| 0x1C | TEST | 26 | LOCK_COUNT_OFF | rw | 0 | tracking steps skip the lock detector's count |
| 0x1C | TEST | 31 | TRACK_NOW | w | 0 | requests one tracking step |
| 0x20 | TIMING | 13:0 | BIAS_SETTLE | rw | 3000 | cycles for the bias, DAC and rings to settle after the enable |
| 0x20 | TIMING | 31:14 | PERIOD | rw | 100000 | cycles between tracking steps (0 acts as 1) |

An accepted CTRL write that sets ENABLE restarts the sequence when ENABLE was clear or N
changes, and clearing ENABLE stops it and powers every block down except the injection cascode
bias of each ring, which has no enable and keeps drawing current from vcc through its keep-alive
resistors and the ring's loads. A MANUAL write while ENABLE is
set restarts it as well, and a MANUAL write with OVERRIDE set loads its band and words into the
code register at once. A write with N outside 20 to 32 is refused whole. A TRACK_NOW request is
kept only in tracking or on the way into it, and a request made while a step runs is served after
it. The sequence halts in phase 9 on a ZERO or FULL count or a TARGET cause during calibration.
In tracking a ZERO or FULL count leaves both words unchanged, and a word at its end (the main's
checked before clipping) is a loss of lock.

After each replica count the lock detector counts the main through the mux for 640 reference
cycles. A locked main reads exactly N x 640 / 16 (both edges of the divided clock are counted), and a
count more than one off is a loss of lock. One count is 16 output cycles and the window is
asynchronous to the ring, so a main that slips 48 or more output cycles in the 6.4 us window (7.5
a microsecond) is always flagged, and one that slips 16 or fewer never is. At N = 20 two counts are
0.25 % of frequency, under half the 0.6 % lock range.

| phase | name | step |
|---|---|---|
| 0 | OFF | off |
| 1 | SETTLE | bias, DAC and rings settle |
| 2 | BAND | band search |
| 3 | FINE | fine search |
| 4 | MAIN_FINAL | main's final count |
| 5 | REPLICA | replica search |
| 6 | REPLICA_FINAL | replica's final count |
| 7 | LOCK | lock, injection on |
| 8 | TRACK | tracking |
| 9 | HALT | halted on a fault |

## Blocks

Each block's own deck at each corner, tt / slow / fast / cold, schematic.

| block (deck) | figure | tt | slow | fast | cold | budget |
|---|---|---|---|---|---|---|
| bias (bias_tb) | vbg (V) | 1.0473 | 1.0445 | 1.0479 | 1.0456 | |
| | iref / each other output (uA) | 24.75 / 24.96 | 31.25 / 22.19 | 19.49 / 27.99 | 15.03 / 22.86 | Vbg/R for the others |
| | power (mW) | 0.579 | 0.521 | 0.650 | 0.475 | <= 1.0 |
| | settling from en (us) | 0.91 | 1.56 | 0.52 | 0.61 | <= 20 |
| dac (dac_tb, iref 25 uA) | I_T (uA) | 203.05 | 202.24 | 204.03 | 201.86 | 8 iref |
| | spread of I_T over codes (%) | 0.015 | 0.020 | 0.012 | 0.014 | |
| | bit 0 / unary carry step (LSB) | 1.03 / 0.94 | 1.14 / 0.72 | 0.94 / 1.10 | 0.96 / 1.01 | no step back |
| | unit sink / band sink drain (V) | 0.479 / 0.412 | 0.435 / 0.356 | 0.553 / 0.494 | 0.341 / 0.282 | saturated |
| dac with the bias (benches/dac_powerup.sp) | outputs within one fine LSB after en_bias (us) | 13.28 | 15.06 | 11.07 | 21.6 | BIAS_SETTLE, 30 |
| ring (ideal 200 uA split, DAC and bias for pushing) | f at x = 0.29 / 0.44 / 0.62 (GHz) | 4.326 / 3.104 / 1.712 | 3.748 / 2.746 / 1.590 | 4.899 / 3.442 / 1.805 | 4.034 / 2.830 / 1.443 | covers 2.0 to 3.2 |
| | split ratio | 2.53 | 2.36 | 2.71 | 2.80 | >= 2.5 at tt |
| | pushing near 3.2 GHz (ppm/mV) | -1.57 | -0.41 | -3.62 | -4.48 | <= 10 |
| pulsegen (pulsegen_tb, ring-loaded) | width pw = 00 / 01 / 10 / 11 (ps) | 88.0 / 101.2 / 114.9 / 126.1 | no operating point | 71.2 / 80.7 / 90.9 / 99.3 | 111.6 / 130.5 / 149.7 / 165.2 | about one to two stage delays |
| refbuf (refbuf_tb, 30 fF) | delay, square / sine input (ps) | 124 / 258 | 165 / 329 | 95 / 211 | 167 / 438 | |
| | power, sine input (mW) | 0.259 | 0.187 | 0.443 | 0.092 | <= 0.5 |
| | jitter estimate, sine input (ps rms) | 0.10 | 0.13 (over) | | | <= 0.1 |
| mux (mux_tb) | swing out at 6 GHz (mV a side) | 263 | 231 | 279 | 274 | |
| | a to b isolation, ap alone (dB) | -92.1 | -89.5 | -94.9 | -90.1 | <= -80 |
| | input capacitance change with sel, en (fF) | 0.46 | 0.61 | 0.37 | 0.49 | about 1 |
| | power (mW) | 1.84 | 1.68 | 2.02 | 1.70 | |
| prescaler (prescaler_tb) | ratio at 1 / 3.2 / 6 GHz | 32 / 32 / 32 | 32 / 32 / 31.97 | 32 / 32 / 32 | 32 / 32 / 32 | 32 |
| | power (mW) | 5.72 | 5.32 | 6.21 | 5.16 | <= 8 |
| | counts right after en (ns) | 26.2 | 28.5 | 26.0 | 18.8 | <= 50 |
| outbuf (outbuf_tb, 100 fF) | swing at 3.2 GHz (mVpp a side) | 419 | 448 | 392 | 429 | >= 300 |
| | swing with 187 mV a side in (mVpp) | | | | 416 | |
| | power (mW) | 6.12 | 5.64 | 6.70 | 5.58 | <= 8 |

The bias figures are its deck with the PTAT share in iref. The DAC's figures come from its deck
with iref held at 25 uA at every corner; the code law is ratios of iref and does not move. The DAC's
power-up is the model bench's run of the bias and DAC from en_bias low, in the CI run of commit
eb15c1d; the fine line's follower and start-up boost settle it, and the sequencer waits
BIAS_SETTLE (30 us at reset) before its band search counts. The
smallest step with mismatch is the ring bench's (fine_step_min_pct).
The ring's figures come from its development decks with the package network: the split's
frequencies with ideal input currents, the pushing with the DAC and bias at codes near 3.2 GHz.
The pulse generator's deck finds no operating point at slow. The refbuf's jitter is an estimate
from charge kicks, not .noise.

## Model

The C++ model (build/model/chetrack_model) runs the Verilated logic against the rings, the DAC and
the injection as measured at each corner and mismatch sample. The model bench (benches/model.py)
measures them on transistors through the corner's header and netlist and writes them as the fit
file model.fit in its run folder.

| fit item | how it is measured |
|---|---|
| xtable | each ring's split at every band and fine word, from DC operating points of the bias and DAC at -40, 42.5 and 125 C with the sample's mismatch: the fine word's bits and levels each from its own code and summed, scaled in each band to that band's ends, with seven more codes read directly as a check (maps.DacMap) |
| ring | ln f of both rings at four splits at each of the three temperatures, 8 ns transients on the DAC's currents, loaded as in the top, 6 ps step |
| pushing_ppm_mv | the main on the DAC's currents at one code with vcc 50 mV above and below nominal at the package pin, the DAC's currents taken at each supply |
| ptf | single pulses into the free-running main through refin (benches/inject_ring.sp, 12.5 ps step), each read from the ring's edges before and after it, 2 ns after each pulse left out |
| prescaler_delay_s | from an edge of the main's oa output through the mux to div's edge, stage by stage |
| dac_powerup | the bias and DAC on the package from en_bias low, en_bias raised by an lv inverter on the chip's rails, band 8 with the main's word at 4095 and the replica's at 0, each port into a copy of the ring's input devices (benches/dac_powerup.sp, 100 us, gear, reltol 1e-5): main minus replica is the fine part alone, read as a share of its final value every 0.25 us from the enable |
| pull_ppm, thermal_k, selfheat_k | stated, not measured: 20 ppm (the residual budget's design value), 0.33 K (the budget's 50 ppm at 150 ppm/K) and 11 K (1 mW at the kit's 11.4 kK/W) |

A pulse's phase is the edge of a line fitted to the output's rising edges before it that lies
nearest the reference edge, in output periods and positive when late. Its gain is how far the
line fitted after it (with the same period) runs ahead of that edge. The first run spaces eight
pulses by whole periods and a random fraction of one (a fixed seed), so that their phases spread
over the period whatever the pulses do. A second run, identical up to its first pulse, aims eight
more pulses at the widest gaps left, from the first run's free phase and gains. Readings closer
than 0.002 periods are averaged. A mismatch sample runs the first run only.

The bench reads two figures from the fit itself, with the model's interpolation (ln f monotone
cubic in the split, splits and ln f quadratic in temperature through the three tables). d_lsb is
the stored offset D = fine_m - fine_r at 3.2 GHz at the corner's temperature, in the main's band.
fine_gain_change_pct is the largest less the smallest fine gain (d ln f per LSB) over the three
tables, over their mean, each at the word that runs at 3.2 GHz in the band chosen at 42.5 C and
taken over 32 words either side of it (one word either side reads the DAC's own step there).

dac_settle_us is read from the power-up run: the time from en_bias's crossing of half vddl until
both rings' splits stay within one fine LSB of their values at the run's end. A ring's LSB is half
of main minus replica over 4095, over that ring's total current, and a split that still moves a
quarter of an LSB over the last 10 us gives no figure. The sequencer waits BIAS_SETTLE, 30 us at
its reset value, before the band search counts, and calall starts every N from reset on the
measured power-up.

| figure | limit | tt | slow | fast | cold |
|---|---|---|---|---|---|
| residual: the main's largest free-running offset through the ramps (%) | <= 0.06 | 0.02215 | 0.07125 | 0.01662 | 0.07125 |
| no_lock_loss: losses of lock through the ramps | 0 | 0 | 0 | 0 | 0 |
| residual just after trim, worst N (%) | | 0.01069 | 0.008728 | 0.009491 | 0.006788 |
| cal_time: reset to lock, worst N (us) | <= 600 | 573.9 | 573.9 | 573.9 | 573.9 |
| cal_reset: N of 20 to 32 that halt or do not lock from reset | 0 | 0 | 0 | 0 | 0 |
| the DAC's power-up: outputs within one fine LSB after en_bias (us) | <= 30 | 13.28 | 15.06 | 11.07 | 21.6 |
| jitter, 10 kHz to 50 MHz, estimate (ps rms) | <= 5 | 1.598 | 1.315 | 2.265 | 1.881 |
| of which ring thermal / flicker / reference path (ps) | | 1.572 / 0.2718 / 0.08012 | 1.298 / 0.1913 / 0.0795 | 2.194 / 0.5587 / 0.07372 | 1.79 / 0.5718 / 0.08761 |
| beta at the locked point, from the transfer function | budget 0.8 to 1.5 | 0.7583 | 0.7442 | 0.6227 | 0.9461 |
| ripple_stretch, 20 mV at 1 MHz on vcc (ps pp, stretch) | <= 3 | 1.324 | 3.518 | 2.211 | 0.971 |
| least fine-word headroom through the ramps (LSB) | | 364 | 443 | 438 | 443 |
| D times the fine gain's change over the ramp, largest (ppm) | | 0.8195 | 1.288 | 1.561 | 1.288 |
| fine gain's change over -40 to 125 C near 3.2 GHz (%) | design 3, at most 5 | 2.924 | 4.169 | 3.669 | 4.169 |
| pushing of the main with the DAC, near 3.2 GHz (ppm/mV) | <= 10 | -2.524 | -6.542 | -3.405 | -2.3 |
| prescaler delay, main's oa to div (ps) | | 781.6 | 982.1 | 560.3 | 898.3 |
| transfer function points | | 16 | 16 | 16 | 16 |
| the N whose word lies nearest a band's end | | 27 | 24 | 21 | 26 |
| model speed, least over the runs (reference cycles a CPU second) | | 962494 | 1.143e+06 | 1.06e+06 | 942183 |
| model bench CPU (s) | | 458.6 | 484.9 | 526.7 | 490.6 |

The figures are from the CI run of commit eb15c1d (schematic blocks, C++ model). The ramps run at N = 20, 32 and the N
whose word lies nearest a band's end, in both directions. The jitter estimate runs at nominal jobs
only (the jitter row has no samples); doc/jitter.md gives its method.

Mismatch samples 1 to 5 at tt, slow and fast, from the same run. A sample with no figure stopped
before its model ran: at slow sample 1 the replica's band 12 was not monotonic in its word in the
fit's table at 125 C, at slow sample 4 no band of the main reached 3.2 GHz in that table, the
operating points of the transfer-function run of fast samples 1 and 4 failed from every start, and
at fast sample 2 the DAC tables' operating points failed. Those samples leave residual and
no_lock_loss unmeasured there, which signoff/pending lists with the rows.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| residual, samples 1 to 5 (%) | <= 0.06 | 0.6232, 0.6706, 0.2078, 0.7424, 0.7219 | none, 0.3051, 0.3058, none, 0.5565 | none, none, 0.4189, none, 0.7263 |
| no_lock_loss, samples 1 to 5 | 0 | 9, 32, 48, 23, 19 | none, 31, 19, none, 14 | none, none, 19, none, 20 |
| stored offset D near 3.2 GHz, from the fit (LSB) | design < 50 | -35.13, 47.38, -78.86, -151.3, 129.1 | none, 69.09, -130, none, 69.39 | none, none, -55.97, none, 131.2 |
| fine gain's change over -40 to 125 C (%) | design 3, at most 5 | 7.041, 2.169, 3.355, 7.648, 3.995 | none, 3.889, 5.424, none, 4.886 | none, none, 4.111, none, 4.392 |
| largest D times the fine gain's change (ppm) | | 277.6, 64.97, 61.79, 1541, 298.7 | none, 10.89, 91.52, none, 401.9 | none, none, 76.62, none, 439.6 |
| model bench CPU (s) | | 444.4, 295.3, 312.2, 328.6, 307.2 | 276, 320.1, 315.9, 178.4, 292.9 | none, none, 359.4, none, 336.9 |

Every sample misses the residual and no_lock_loss rows. The rings' mismatch moves main against
replica with temperature, which the stored offset cannot follow, and the fine gain changes more over
temperature than at nominal. doc/failures.md (Model, Ring, DAC) holds the attempts.

### Model against the transistor loop

The loop bench runs the model's step run on its own lock run: the same code, free-running offset,
edge phase at the first reference edge, 35 injections, the fine-code step of -32 LSB and six more
injections. Its fit holds the bench's band map and the main's law at the corner's temperature and
a transfer function of 16 pulses at the preset code. In the lock run the word steps 0.5 ns after
the 36th reference edge, once its pulse has passed, as the model steps it at an injection.

The step run's split settles to the stepped code with the time constant dac_tau_ns, which the
bench measures on transistors. Its settling run (benches/ring_step.sp) holds the main ring on the
bias and the DAC alone, loaded as in the top, at the lock run's code and time step. The main's
word steps by -32 LSB at 14 ns through lv inverters on the chip's rails, and the run ends at 100 ns.
A line through the main's rising edges from 8 to 14 ns gives the edges at the old period. Each
later edge's distance from that line is fitted by least squares to a frequency that settles to its
new value with one time constant from the step. The new frequency is the one that the edges of
the run's last quarter give, so that the fit cannot trade the frequency for the time constant.
The model's settling starts at the reference edge of the step, 0.5 ns before the lock run's word
moves.

Both runs' edge phases are read as the model defines them: before each pulse, from the free-running
edges between the pulse before and this one (transistors) or the phase accumulator (model). Each
response is taken from its own locked phase, the mean of injections 15 to 34. model_phase_err_pct
is the largest difference of the two responses over injections 0 to 34, in percent of the
transistor run's step (its phase at injection 0 less its locked phase). model_code_err_pct is the
same over injections 35 to 40, in percent of the transistor run's code step (the mean of its last
three phases less its locked phase). For a lock that takes a fraction beta of its error at each
pulse, halving or doubling the model's injection strength moves the first injection's response by
at least a quarter of the step wherever beta lies in 0.5 to 1.3, and the code step's static phase
by half: either fails the 20 % limit (a test in tests/measure holds both cases).

| figure | limit | tt | slow | fast | cold |
|---|---|---|---|---|---|
| model_phase_step: the model against the lock run, phase step (%) | <= 20 | 0.4377 | 1.346 | 4.868 | 1.329 |
| model_code_step: the model against the lock run, fine-code step (%) | <= 20 | 29.49 | 18.47 | 25.08 | 25.67 |
| dac_tau_ns: the split's settling time constant after the code step (ns) | | 9.647 | 13.58 | 14.81 | 17.07 |
| dac_step_pct: the main's frequency step in the settling run (%) | | -0.1345 | -0.1276 | -0.162 | -0.1257 |
| dac_settle_rms_ps: the settling fit's rms residual (ps) | | 1.679 | 1.149 | 1.83 | 1.504 |
| the model's locked phase less the lock run's (ps) | | 0.02336 | -1.053 | 1.551 | -0.3785 |
| static phase of the code step, lock run (ps) | | 15.97 | 14.84 | 19.97 | 11.66 |
| static phase of the code step, model (ps) | | 16.04 | 14.18 | 16.41 | 11.27 |
| transfer function points of the loop bench's fit | | 15 | 16 | 16 | 16 |
| loop bench CPU, everything included (s) | | 886.4 | 912.9 | 1128 | 982.7 |

The figures are from the CI run of commit eb15c1d (schematic blocks, C++ model).
The transistors' code step has a kick of about 1 ns, a fast half and a tail of some 20 ns, which
one time constant follows only roughly: the model's edge moves early at the first injection after
the step and late at the second, and model_code_step misses at tt, fast and cold (pending, with
its attempts in doc/failures.md, Model).

## Interfaces between blocks

- Logic controls (en, sel, band and fine lines, pw) are VDDL CMOS. Each VCC-domain block shifts
  them itself with sg13_hv devices, uses them on ground-referenced switches, or (the DAC) on hv
  nMOS gates whose sources sit below vddl less a threshold. inj and its
  complement, made inside the ring from vddl, are the one pulse that gates devices inside a VCC
  block.
- The bias sources about 25 uA into each consumer's diode. ib_rm, ib_rr, ib_mux, ib_pre and ib_buf
  are Vbg/R on rppd, so I x R on rppd holds. iref, into the DAC, is a PTAT share less a Vbg/R part:
  it rises with temperature so that the ring's frequency at a fixed code holds.
- The DAC sources isig and ilat into each ring through 1:1 pMOS mirrors, I_T = 8 iref in total,
  constant over codes. Its lines are the band's four bits and, for each ring, nine binary bits
  and seven thermometer lines, which the logic decodes from the 12-bit word and retimes on one
  reference edge (rtl/codes.sv). The switches are hv nMOS whose gates take the lines' vddl
  levels directly. The DAC has no enable; a ring that is off shunts its inputs to vss. Raising
  the band or the fine word moves current from ilat to isig and raises the frequency:
  ilat = I_T (x_hi - b dxb - w dxf) with x_hi = 0.62, dxb = 0.018 and dxf = 0.068/4096.
- The ring multiplies each input by 5 into each of its four stages (1 mA a stage). Its oa outputs
  drive the mux, its ob outputs the output buffer (main) or a dummy (replica).
