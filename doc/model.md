# Loop model

The loop model (build/model/chetrack_model, built by `make model` from model/ and rtl/) runs the
Verilated chetrack_ctrl with the analog blocks around it. It is event driven: one event is one
reference edge, at which the injection acts, the logic is clocked, and both rings and the prescaler
are carried over the following reference period. The div_clk edges that fall in that period are
handed to the logic in time order, each as its own evaluation. The logic is programmed only through
its APB port with the register names of sw/chetrack_regs.h. The blocks take their parameters from a
fit file that the model bench writes from block runs at its corner.

## Blocks

| class (file) | law |
|---|---|
| Dac (model/dac.h) | split x of each ring from its band and fine word, interpolated in temperature from the fit's tables; from each rise of en_bias the fine sinks carry the share s of their current that the fit's dac_powerup gives, so x = (x(4095) + s (x(w) - x(4095))) / (1 - (1 - s) (x(0) - x(4095))) in the same band |
| Ring (model/ring.h) | f = exp(lnf(x, T)), lnf monotone cubic in x at each of the fit's temperatures and quadratic in T between them, times 1 + p (vcc - vdd); a phase accumulator in cycles |
| Injection (model/injection.h) | at each reference edge with inj_en high, the main's edge phase (output periods, positive late) is corrected by the fit's phase transfer function, taken as periodic over one output period |
| Prescaler (model/prescaler.h) | a toggle every 16 cycles of the ring behind the mux, each late by prescaler_delay_s; held low while en_pre or en_mux is low or the selected ring is off |
| Thermal (model/thermal.h) | the die held or ramped in steps of 1,000 reference cycles; the rings' junctions at the die plus selfheat_k, the replica a further thermal_k below the main |
| Pull (model/pull.h) | while both rings run, the replica drawn toward the main (N fref when it is injected) by at most pull_ppm |
| Supply (model/supply.h) | vcc at the pin, with an optional sine of ripple integrated over each period |
| Logic (model/logic.cpp) | chetrack_ctrl Verilated with --cc, -O3, no timing and no trace |

The quadratic in temperature is a least-squares fit through the fit's temperatures, which is the
interpolating quadratic when there are three. The die's steps of 10 us move it by 1e-3 K at
0.1 C/ms, which is under 0.2 ppm of frequency at the drift limit.

Between tracking windows only the period timer of the logic moves. The model then leaves the logic
unclocked and advances that timer directly (a public signal of the Verilated model) up to two cycles
before it fires, which skips about 89% of the reference cycles of a ramp. No cycle is skipped while
the prescaler is on, within 8 cycles of a div_clk edge, or within 8 cycles of a register access. The
blocks still move at every skipped edge. Where the main's phase returns to the same double after one
or two edges with all inputs unchanged, the remaining edges of that die step repeat it exactly and
are counted rather than worked out. Nothing is counted so until the DAC's power-up table has ended. The option --noskip clocks the logic at every edge, and
tests/model/skip_exact.sh shows the figures and a digest of every change of the logic's outputs
identical with and without the skip.

## Fit file

One item a line, `#` starts a comment, an unknown key or a missing table is an error.

| key | values |
|---|---|
| corner, process, vdd, vddl, temp, seed, fref_hz | the corner of the block runs |
| temps | three or more ascending temperatures (C) of the tables |
| xtable RING TI BAND | split x = ilat/(isig + ilat) of ring m or r at temperature index TI and band 0..15, for every fine word 0..4095 |
| ring RING TI | pairs of split and ln f (f in Hz), splits ascending, three or more |
| pushing_ppm_mv | d f / f per mV of vcc at the pin |
| ptf | one point a line: the main's edge phase before a pulse (output periods, ascending over -0.5..0.5) and the phase it gains (positive earlier) |
| pull_ppm, thermal_k, selfheat_k | the stated pull, main minus replica temperature in tracking, and the rings' junction rise |
| prescaler_delay_s | the prescaler's delay |
| dac_powerup | one point a line: seconds from the bias enable (ascending from 0) and the fine sinks' current as a share of its final value; two or more points, the last share held after the table |

## Runs

`chetrack_model --fit FILE [options] RUN` prints `name = value` lines and exits non-zero on any
error. `--help` lists every option.

| run | what it does | figures |
|---|---|---|
| calall | cold start and calibration for each N from 20 to 32 at the fit's temperature, the DAC coming up from the bias enable as dac_powerup gives | cal_time_us (worst, from the first edge of reset to lock) and cal_time_n, residual_trim_pct (largest free-running offset of the main at lock) and residual_trim_n, band_edge_n and band_edge_lsb (the N whose main word lies nearest a word end), cal_failures (no lock within 1000 us) and cal_halts (of those, halted on a fault) |
| ramp N up, ramp N down | calibrated at -40 C then ramped to 125 C at 0.1 C/ms, or from 125 C down, with 2 ms after the ramp | residual_pct (largest free-running offset of the main after first lock), lock_losses, slips, headroom_lsb (least distance of either fine word from its ends after first lock), stored_offset_lsb, case1_ppm (D times the change of the fine gain from -40 to 125 C) |
| ripple N | calibrated with 20 mV of 1 MHz ripple on vcc, then 20 us, then 20 us watched | ripple_pp_ps (peak-to-peak edge phase at the reference edges) |
| step N | the main alone from a free-running offset and an edge phase, injections, a fine-code step, more injections; with --dac-tau-s the split settles to the new code exponentially from the step's reference edge | edge_phase_K after K injections (output periods), period_ps |
| cal N | one cold start with the logic bench's events (a refused N, a new N or a disable in a given sequencer phase, preset codes, count patterns, a dead prescaler) | locked, fault, cal_time_us, residual_trim_pct, counts_per_lsb against counts_per_lsb_law, the words, STATUS fields |

Every run prints cycles_per_cpu_s.

## Logic bench

benches/logic.py closes the logic's loops around the model with a stated synthetic ring and DAC,
written at run time by model/synthetic_fit.py: 16 bands 6.6% apart, a fine range of about 28% a band,
an LSB of 0.0073 to 0.0079%, and ring and DAC drifts that leave -103 to -15 ppm/K at a fixed code.
A second file with the whole law at half its frequency cannot reach 3.2 GHz. Each case prints its
name with PASS or FAIL, and the bench prints failures, cal_fail_flagged, reset_unknown_bits (from
tests/logic/tb_reset.sv in Icarus) and cpu_s. It exits non-zero when the model or the reset test
cannot run.

| cases | pass when |
|---|---|
| lock at each N from 20 to 32 | locked within 600 us, free-running offset at lock within 0.0232% (the residual budget's trim rows) |
| N = 19 and 33 written | FAULT, the main not powered, no lock |
| N = 32 on the low law | no lock and FAULT (cal_fail_flagged) |
| dead prescaler | FAULT, no lock, neither fine word nor the band at an end |
| new N, disable, disable and enable again, in each sequencer phase STATUS shows | lock falls at once, then lock at the N in force within the limits above |
| new N after a failed calibration, STATUS cleared | lock within the limits above |
| N = 21 and 31 through 6 ms of tracking | still locked, no loss of lock, no FAULT |
| each of the 12 search decisions at N = 20 and 32 with its count one above and one below its target (the law moved to place it) | lock within the limits above |
| counts per LSB at N = 20 with the search counts at the floor or ceiling of their true value in four patterns | within 5% of the law's |
| manual preset, the replica's word at 4095 reading slow, the main's word past 4095 before clipping | codes loaded, FAULT, loss of lock |

## Results

All figures below are model figures on the synthetic fit (model/synthetic_fit.py, no block run
behind it), from the commands named. They check the model and the logic, not the circuits. The
table's runs were made on the logic as it stood before the main's final count was split; the
split adds 2.8 us to the calibration (563.87 us at every N), and BIAS_SETTLE's reset value of 30 us
in place of 20 us adds 10 us more (573.87 us).

| run | figures |
|---|---|
| calall | cal_time_us 561.03 at every N, residual_trim_pct 0.0064, band_edge_n 30 (1023 LSB from an end) |
| ramp 20, 30 and 32, up and down | residual_pct 0.0089 to 0.0152, lock_losses 0, slips 0, headroom_lsb 928 to 1769, stored offset 11.9 to 13.4 LSB, case1_ppm 24.6 to 27.6 |
| ripple 32 | ripple_pp_ps 0.29 (pushing -1 ppm/mV) |
| ramp 20 up, whole | 1.66e8 reference cycles in 8.7 CPU s (1.9e7 cycles a CPU second, 89.1% skipped) on an idle machine; 10 to 13 CPU s for the other ramps with two runs side by side |
| the same ramp with --noskip | 2.3e6 cycles a CPU second |

At the transistor loop's 3.3 to 3.9 CPU s a simulated ns, a reference cycle costs about 36 CPU s, so
the model runs a ramp about 7e8 times faster than the transistors would, and 8e7 times faster with
every edge evaluated.

In the CI run of commit eb15c1d the logic bench gave 99 cases with no miss,
cal_fail_flagged 1, reset_unknown_bits 0 and 38.9 CPU s. Its counts-per-LSB cases read within 0.3 % of the law at N =
20 under the patterns that tilt the fit most. Before the main's final count was split into two
halves 256 LSB apart and fed to the fit (doc/failures.md, Logic), the same cases missed by +5.5 %
and -14.7 %, the least squares over the eight search counts alone being that sensitive to one-count
errors. With the planted logic fault (tests/faults/logic_search_step.patch) the bench fails 82 of
88 cases (signoff sim of the logic bench before that change, 127 CPU s), and the CI run's fault
check caught it.
