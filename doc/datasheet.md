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

From the CI run of commit 091b102, the sign-off benches at each corner (schematic). The lock run starts from preset
codes 0.15 % off with the first reference edge a quarter of an output period below the phase the
main locks to, found by three probe injections in a free run of the same deck. Power is the time
integral of the supply currents over the window's on and off parts, weighted 0.102 and 0.898, with
the logic's share an estimate from its netlist synthesised to the kit's typical cells (pin and wire
capacitance at an activity of 0.02, the flip-flops' internal clock energy and leakage).

| row | limit | tt / slow / fast / cold |
|---|---|---|
| range_low: lowest frequency, real DAC (GHz) | <= 2.0 | 1.725 / 1.577 / 1.904 / 1.622 |
| range_high: highest frequency, real DAC (GHz) | >= 3.2 | 4.375 / 3.869 / 4.844 / 3.936 |
| band_overlap (%) | >= 0.5 | 10.9 / 10.52 / 11.1 / 10.49 |
| fine_lsb (%) | <= 0.02 | 0.007228 / 0.00768 / 0.007905 / 0.007398 |
| superposition: the map against the real DAC (LSB, own bound) | <= 1 | 2.168 / 3.045 / 2.272 / 3.501 |
| drift at a fixed code (ppm/C) | <= 150 | 115.7 / 393.5 / 41.06 / 132.5 |
| pushing at a fixed code (ppm/mV) | <= 10 | 1.075 / 1.206 / 5.05 / 2.862 |
| lock_range at N = 32, smaller measured offset of the last rung held (%) | >= 0.6 | 0.8182 / 0 / 0.6084 / 0.8192 |
| spur at +-0.06 %, moved to that offset by the sawtooth law (dBc) | <= -32 | -33.01 / -34.47 / -32.28 / -33.32 |
| spur as read, at the run's own offsets (dBc) | | -32.75 / -34.54 / -30.81 / -33.44 |
| zero-offset feedthrough (dBc) | budget -45 | -52.68 / -49.81 / -49.74 / -43.79 |
| spur_stretch_goal at 0.03 % (dBc, stretch) | <= -38 | -39.72 / -40.75 / not given / -37.63 |
| replica_pull (ppm) | <= 50 | not given: readings scatter 42 / 10 / 94 / 51 ppm |
| preset offset of the lock run (%) | 0.15 | 0.163 / 0.1546 / 0.1553 / 0.1491 |
| phase error at the first injection (output periods) | -0.25 | -0.245 / -0.250 / -0.250 / -0.250 |
| lock: settle_cycles from the first injection | <= 15 | 2 / 4 / 2 / 2 |
| lock_hold (cycles) | >= 20 | 33 / 31 / 33 / 33 |
| out_swing into 100 fF, single-ended, smallest cycle (mV) | >= 300 | 403.5 / 391.1 / 414.4 / 373.6 |
| stress, lock run (devices) | 0 | 0 / 0 / 9 / 0 |
| window_disturb (ps) | <= 2 | 8.031 / 3.651 / 14.37 / 9.926 |
| fll_count, 8-cycle TEST window (counts) | 0 | 0 / 0 / 0 / 0 |
| fll_sign | 1 | 1 / 1 / 1 / 1 |
| stress_window (devices) | 0 | 6 / 0 / 16 / 0 |
| power, 0.102 on / 0.898 off, logic estimated (mW) | <= 40 at tt | 33.28 / 32.14 / 35.23 / 24.88 |
| fine_lsb_mismatch, samples 1 to 5 at tt (%) | <= 0.02 | 0.008878, 0.01071, 0.009144, 0.01221, 0.008859 |
| fine_monotonic, samples 1 to 5 at tt (%) | > 0 | 0.0009001, 0.002109, 0.001676, 0.002617, 0.001467 |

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
| 0x20 | TIMING | 13:0 | BIAS_SETTLE | rw | 2000 | cycles for the bias, DAC and rings to settle after the enable |
| 0x20 | TIMING | 31:14 | PERIOD | rw | 100000 | cycles between tracking steps (0 acts as 1) |

An accepted CTRL write that sets ENABLE restarts the sequence when ENABLE was clear or N
changes, and clearing ENABLE stops it and powers every block down. A MANUAL write while ENABLE is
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
with iref held at 25 uA at every corner; the code law is ratios of iref and does not move. The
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

| figure | limit | tt |
|---|---|---|
| residual: the main's largest free-running offset through the ramps (%) | <= 0.06 | 0.0232 |
| no_lock_loss: losses of lock through the ramps | 0 | 0 |
| cal_time: reset to lock, worst N (us) | <= 600 | 560.96 |
| jitter, 10 kHz to 50 MHz, estimate (ps rms) | <= 5 | 1.647 |
| ripple_stretch, 20 mV at 1 MHz on vcc (ps pp, stretch) | <= 3 | 0.988 |
| least fine-word headroom through the ramps (LSB) | | 735 |
| D times the fine gain's change over the ramp, largest (ppm) | | 1.51 |
| stored offset D near 3.2 GHz, from the fit (LSB) | design < 50 | 0.0 |
| fine gain's change over -40 to 125 C near 3.2 GHz, 32 words either side (%) | design 3, at most 5 | 2.62 |
| pushing of the main with the DAC, near 3.2 GHz (ppm/mV) | <= 10 | -1.85 |
| prescaler delay, main's oa to div (ps) | | 782 |
| transfer function points, beta at the locked point (the jitter estimate's reading) | budget 0.8 to 1.5 | 16, 0.746 |
| the main in the phase runs against the fit's law at the same code (%) | | -0.23 |
| model bench CPU, of which the model 56 s and the jitter estimate 91 s (s) | | 405 |

The figures are from `signoff sim` of the model bench at tt on commit ca99473, nominal (schematic
blocks, C++ model). The ramps run at N = 20, 32 and 21 (the N whose word lies nearest a band's
end) in both directions. No mismatch sample and no other corner was run for this table.

Mismatch samples 1 and 2 at tt, from `signoff sim` of the model bench with two samples on commit
372298a (schematic blocks, C++ model; no jitter estimate, the jitter row has no samples):

| figure | limit | sample 1 | sample 2 |
|---|---|---|---|
| residual (%) | <= 0.06 | 2.14 | 0.935 |
| no_lock_loss: losses of lock through the six ramps | 0 | 8 | 15 |
| cal_time (us) | <= 600 | 560.96 | 560.96 |
| stored offset D near 3.2 GHz, from the fit (LSB) | design < 50 | -136 | -258 |
| largest D times the fine gain's change (ppm) | | 2574 | 204 |
| least fine-word headroom (LSB) | | 93 | 1016 |
| replica over main at x = 0.62, -40 / 42.5 / 125 C | | 0.952 / 0.970 / 0.984 | 0.974 / 0.981 / 0.986 |
| the main in the phase runs against the fit's law at the same code (%) | | -2.44 | +2.82 |
| model bench CPU (s) | | 319 | 319 |

Both samples miss the residual and no_lock_loss rows by far. In both the replica's law moves
against the main's by 1 to 3 % over -40 to 125 C at the slow end of the splits (x = 0.62, 1.5 to
1.7 GHz), which no stored offset holds, and D lies well above the 50 LSB that the residual budget
needs. The points at that end are read over about six cycles after 4 ns of settling. In each sample
the main ring of the phase runs (a deck of its own, with the bias, DAC and pulse generator) ran
2.4 to 2.8 % off the law that the rings' deck gave at the same code, against 0.23 % at nominal.

### Model against the transistor loop

The loop bench runs the model's step run on its own lock run: the same code, free-running offset,
edge phase at the first reference edge, 35 injections, the fine-code step of -32 LSB and six more
injections. Its fit holds the bench's band map and the main's law at the corner's temperature and
a transfer function of 16 pulses at the preset code. In the lock run the word steps 0.5 ns after
the 36th reference edge, once its pulse has passed, as the model steps it at an injection.

The step run's split settles to the stepped code with the time constant dac_tau_ns, which the
bench measures on transistors. Its settling run (benches/ring_step.sp) holds the main ring on the
bias and the DAC alone, loaded as in the top, at the lock run's code and time step. The main's
word steps by -32 LSB at 14 ns through lv inverters on the chip's rails, and the run ends at 60 ns.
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

| figure | limit | tt |
|---|---|---|
| model_phase_step: the model against the lock run, phase step (%) | <= 20 | 0.75 |
| model_code_step: the model against the lock run, fine-code step (%) | <= 20 | 10.6 |
| dac_tau_ns: the split's settling time constant after the code step (ns) | | 10.3 |
| dac_step_pct: the main's frequency step in the settling run (%) | | -0.146 |
| dac_settle_rms_ps: the settling fit's rms residual (ps) | | 0.41 |
| the model's locked phase less the lock run's (ps) | | -0.58 |
| static phase of the code step, lock run / model (ps) | | 15.48 / 15.13 |
| transfer function points of the loop bench's fit | | 15 |
| loop bench CPU, lock run, settling run, transfer function and model included (s) | | 900 |

The figures are from `signoff sim` of the loop bench at tt on commit 64709fb (schematic blocks,
C++ model). After the code step the lock run's first edge moves 3.0 ps and the model's 4.6 ps, and
the second 9.2 ps against 6.1 ps: the largest difference, 1.6 ps, is 10.6 % of the step. With the
split stepped at once (commits 16df19f and 64786a8) the model's first edge moved 12.8 ps, 63.7 %.
A single time constant fits the settling only roughly (0.41 ps rms). In the settling run the
main's period first shortens for about 1 ns (the switches' kick), then covers half of its step in
6 ns and 80 % in 12 ns, and the last fifth comes over another 20 ns. The fitted 10.3 ns spreads
the early delay and the slow tail over the whole settling, so the model moves too early at the
first edge and too late at the second.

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
