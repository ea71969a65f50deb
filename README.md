# chetrack

chetrack is a 2.0 to 3.2 GHz dual-loop injection-locked ring PLL on IHP SG13G2, the general clock of
a system on chip: N x 100 MHz for N = 20 to 32, set by register, from a 2.5 V analog supply and a
1.2 V logic supply (each +-5%), over -40 to 125 C. A pulse generator steers a current pulse
differentially into two stages of a CML ring of npn13G2 HBTs at every reference edge, so injection
is the phase detector. A matched replica ring in a digital frequency-locked loop (a counter of the
divided replica against N) keeps the main ring's free-running frequency near N x fref through
temperature, with the replica, mux and prescaler powered only during a short window in every
millisecond.

Every analog block is transistors on the kit, and the loop locks on transistors at every corner in
simulation. The logic calibrates the loop from reset: it searches the band and the main's fine word,
trims the replica against the main, locks, and then tracks temperature with the replica alone. An
event-driven C++ model runs that logic, Verilated, against the blocks as measured at each corner and
mismatch sample, for the rows that need milliseconds. The layout, the logic's flow and the bring-up
code are not built yet; signoff/pending lists everything not yet built or not yet met.

```
            VDDL domain (1.2 V)                        VCC domain (2.5 V)
 refin -> refbuf -> ref_clk -+--> pulsegen --inj--> ring main (stages 0, 1) -ob-> outbuf -> outp/outn (100 fF)
                             |                          ^ isig/ilat      '-oa--.
                             |   bias -iref-> dac ------+                      +-> mux -> prescaler /32 -> div_clk
                             |                          v isig/ilat      .-oa--'   ^sel   (own vcc, vss branch)
                             |                       ring replica -ob-> dummy load (inj tied off)         |
                             v                                                                            v
                    ctrl (SystemVerilog, clk = ref_clk; div_clk only in the counter):
                    sequencer, band and fine search, trim, tracking, lock detector, count window,
                    APB registers, dac lines retimed on one edge
                    band b0..b3, fine m0..m8 mt1..mt7 / r0..r8 rt1..rt7, enables, sel, inj_en, pw0..pw1
```

## Results

All figures below come from one run, the CI run of commit eb15c1d: `.ci/run` on a clean clone of that
commit, which ran `signoff run signoff/chetrack.toml` whole (SIGNOFF OPEN, exit 0, `make test` in
3189 s of wall time on 8 cores). Every figure is schematic, with estimated wire capacitances; nothing is extracted yet.
Each bench's figures at a corner are in build/signoff/chetrack/spec/BENCH/CORNER/command.log of
that run. The model's rows come from the C++ model fitted from those blocks at each corner and
mismatch sample. Unmet rows stand in signoff/pending with their reasons; the logic's flow and the
bring-up rows are not built yet.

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

The loop locks on transistors at every corner. From preset codes 0.15 % off, the first reference
edge meets the free-running main a quarter of an output period below the phase it locks to, and the
edge phase is within 2 ps of its final value 2 / 4 / 2 / 2 injections later, holding to the end
of the run. Plots from the same run: doc/plots/lock_transient.png (edge phase per injection at tt),
doc/plots/tuning.png (the ring bench's map at tt) and doc/plots/phase_noise.png (the jitter
estimate's phase noise by source at tt).

CPU seconds of each bench (cpu_s, the same run; total 17417 s = 290.3 core-minutes,
with the samples that printed none left out):

| bench | tt | slow | fast | cold |
|---|---|---|---|---|
| ring | 281.5 | 348 | 360.5 | 343.9 |
| ring, mismatch samples 1 to 5 | 136, 131, 132, 134, 131 | | | |
| inject | 693.8 | 720.2 | 1012 | 793.2 |
| loop | 886.4 | 912.9 | 1128 | 982.7 |
| window | 540.7 | 547.2 | 780.8 | 653.8 |
| model | 458.6 | 484.9 | 526.7 | 490.6 |
| model, mismatch samples 1 to 5 | 444, 295, 312, 329, 307 | 276, 320, 316, 178, 293 | not printed, not printed, 359, not printed, 337 | |
| logic | 38.9 | | | |

The whole run is over the 200 core-minutes that a 2-core machine would need (doc/cpu_budget.md).

## Set-up

On a fresh machine, from a clone of this repository:

    make          # the main job: the whole transistor loop at tt from preset codes, and its lock-transient plot
    make test     # build everything from source, run the logic and measurement tests and `signoff run` whole

`make` runs `signoff sim` on the loop bench at tt and reads the rows it prints: the lock rows must
be met, and every other row that is not met must stand in signoff/pending, so it fails only when the
lock run fails or misses. `make test` builds the model (Verilator and g++), runs the logic's, the
model's and the measurement code's tests, then `signoff run` whole; it prints the CPU time of every
bench at every corner, signoff/pending and its wall time, and fails on SIGNOFF FAIL or ERROR.
`.ci/run` installs what these use (Python's venv and pip, make, patch, g++, Verilator) and runs
`make test`, failing where it fails. It does not run `make` as well: the sign-off run holds the loop
bench at tt to the same lock rows.

Tools the project needs (installed on the machine, not in this repository):
- `signoff`, the project's sign-off command. Its last line is the verdict: only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means every failure stands in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (its OSDI models), Icarus Verilog 13 (the
  logic's tests and reset test), Verilator 5 (the logic in the C++ model, and inside ngspice through
  d_cosim in the window bench), g++ (C++17), Yosys, Python 3 with venv (build/venv gets numpy,
  matplotlib and pytest from requirements.txt).

Other targets: `make ring-tt`, `make inject-tt` (one bench at tt), `make lock-full` (the loop bench
at every corner in turn, each judged as `make` judges tt), `make logic` (the logic's Icarus tests and
the register header's check), `make model` and `make model-test` (the C++ model and its tests),
`make regs` (the register header from the datasheet), `make measure` (the measurement code's tests),
`make cpu` (CPU time of the last whole run), `make behav` (the behavioural loop deck), `make
phase-noise` (the phase-noise plot from a model bench run at tt), `make crossings` (the ring, inject
and loop benches at the four crossings of the specification's ranges, outside CI; doc/crossings.md),
and `make fault-ring-check` and `make fault-model-check` (the ring bench at tt judged on range_low
and the model bench at tt judged on cal_time, the checks of the planted circuit faults).

## Where things are

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE on the kit's devices: bias, dac, ring, pulsegen, refbuf, mux, prescaler, outbuf |
| top/chetrack_analog.sp | the blocks wired, the package and on-chip decoupling; included by the benches |
| benches/ | the sign-off benches: plain decks (loop_lock.sp, window_top.sp, inject_top.sp, ring_fixed.sp) and the Python drivers that choose codes, run and measure; block decks in benches/blocks/ |
| rtl/ | the logic (SystemVerilog): chetrack_ctrl, seq, codes, window, freq_counter, search, fit, trim, track, lock_det, regs |
| model/ | the C++ loop model around the Verilated logic (`make model`), its synthetic fit for the logic bench |
| sw/ | the register header sw/chetrack_regs.h, generated by sw/gen_regs.py from the datasheet's register map (`make regs`) |
| tests/ | the logic's self-checking Icarus benches (logic/), the model's tests (model/), the measurement code's tests (measure/), their inputs (cases/), planted faults (faults/) |
| signoff/ | chetrack.toml (the configuration), the locked limits, pending; crossings/ holds the crossings' configuration, which CI does not run |
| doc/ | datasheet.md, design_review.rst (every review finding with its test and status), failures.md, cpu_budget.md, crossings.md, jitter.md, model.md, plots/ |
