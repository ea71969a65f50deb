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

All figures below come from one run, the CI run of commit 0ccfca9: `.ci/run` on a clean clone of that commit, which ran
`signoff run signoff/chetrack.toml` whole (SIGNOFF OPEN, exit 0, wall time 3769 s on 8 cores) with `make`
beside it. Every figure is schematic, with estimated wire capacitances; nothing is extracted yet.
Each bench's figures at a corner are in build/signoff/chetrack/spec/BENCH/CORNER/command.log of
that run. The model's rows come from the C++ model fitted from those blocks at each corner and
mismatch sample. Unmet rows stand in signoff/pending with their reasons; the logic's flow and the
bring-up rows are not built yet.

| row | limit | tt / slow / fast / cold |
|---|---|---|
| range_low: lowest frequency, real DAC (GHz) | <= 2.0 | 1.652 / 1.512 / 1.822 / 1.552 |
| range_high: highest frequency, real DAC (GHz) | >= 3.2 | 4.523 / 3.994 / 5.016 / 4.076 |
| band_overlap (%) | >= 0.5 | 11.5 / 11.08 / 11.73 / 11.11 |
| fine_lsb (%) | <= 0.02 | 0.008123 / 0.008614 / 0.008902 / 0.008369 |
| superposition: the map against the real DAC (LSB, own bound) | <= 1 | 1.661 / 3.123 / 1.759 / 3.329 |
| drift at a fixed code (ppm/C) | <= 150 | 127.2 / 406.2 / 52.95 / 109.6 |
| pushing at a fixed code (ppm/mV) | <= 10 | 1.706 / 2.722 / 6.098 / 1.33 |
| lock_range at N = 32, smaller measured offset of the last rung held (%) | >= 0.6 | 0.8175 / 0 / 0.8166 / 0.82 |
| spur at +-0.06 %, moved to that offset by the sawtooth law (dBc) | <= -32 | -32.65 / -34.01 / -32.05 / -33.46 |
| spur as read, at the run's own offsets (dBc) | | -32.31 / -34.03 / -31.57 / -33.45 |
| zero-offset feedthrough (dBc) | budget -45 | -51.3 / -48.64 / -51.74 / -44.06 |
| spur_stretch_goal at 0.03 % (dBc, stretch) | <= -38 | -39.68 / -40.42 / -39.34 / -37.89 |
| replica_pull (ppm) | <= 50 | not given: readings scatter 90 / 13 / 160 / 85 ppm |
| preset offset of the lock run (%) | 0.15 | 0.1576 / 0.1558 / 0.1448 / 0.1521 |
| phase error at the first injection (output periods) | -0.25 | -0.251 / -0.251 / -0.250 / -0.250 |
| lock: settle_cycles from the first injection | <= 15 | 2 / 4 / 2 / 2 |
| lock_hold (cycles) | >= 20 | 33 / 31 / 33 / 33 |
| out_swing into 100 fF, single-ended, smallest cycle (mV) | >= 300 | 403.7 / 391.3 / 412.8 / 373.8 |
| stress, lock run (devices) | 0 | 0 / 0 / 9 / 0 |
| window_disturb (ps) | <= 2 | 7.271 / 4.02 / 13.26 / 8.498 |
| fll_count, 8-cycle TEST window (counts) | 0 | 0 / 0 / 0 / 0 |
| fll_sign | 1 | 1 / 1 / 1 / 1 |
| stress_window (devices) | 0 | 6 / 0 / 16 / 0 |
| power, 0.102 on / 0.898 off, logic estimated (mW) | <= 40 at tt | 35.54 / 34.41 / 37.58 / 26.96 |
| fine_lsb_mismatch, samples 1 to 5 at tt (%) | <= 0.02 | 0.01007, 0.0118, 0.01049, 0.01308, 0.01068 |
| fine_monotonic, samples 1 to 5 at tt (%) | > 0 | 0.0008918, 0.002203, 0.001783, 0.002678, 0.001526 |
| stored offset D at 3.2 GHz, samples 1 to 5 at tt (LSB) | design 50 | 59.12, 158.8, -105.4, -61.37, -74.72 |
| model_phase_step: model against transistors (%) | <= 20 | 1.239 / 2.624 / 0.7843 / 1.045 |
| model_code_step: model against transistors (%) | <= 20 | 20.03 / 18.43 / 26.79 / 24.11 |
| residual at nominal, model (%) | <= 0.06 | 0.02193 / 0.07106 / 0.01673 (tt / slow / fast) |
| residual over samples 1 to 5, model (%) | <= 0.06 | 0.429 to 0.505 / 0.305 to 0.36 / 0.209 to 0.693 (tt / slow / fast) |
| no_lock_loss at nominal, model (events) | 0 | 0 / 0 / 0 (tt / slow / fast) |
| no_lock_loss over samples 1 to 5, model (events) | 0 | 6 to 32 / 19 to 54 / 6 to 27 (tt / slow / fast) |
| cal_time, worst N, model (us) | <= 600 | 563.9 / 563.9 / 563.9 / 563.9 |
| jitter 10 kHz to 50 MHz, estimate (ps rms) | <= 5 | 1.6 / 1.311 / 2.265 / 1.88 |
| ripple_stretch, 20 mV at 1 MHz (ps pp, stretch) | <= 3 | 1.336 / 3.432 / 2.174 / 0.9864 |
| logic_failures, logic bench (cases) | 0 | 0 of 99 |
| logic_cal_fail | 1 | 1 |
| logic_reset (unknown bits) | 0 | 0 |

The loop locks on transistors at every corner. From preset codes 0.15 % off, the first reference
edge meets the free-running main a quarter of an output period below the phase it locks to, and the
edge phase is within 2 ps of its final value 2 / 4 / 2 / 2 injections later, holding to the end
of the run. Plots from the same run: doc/plots/lock_transient.png (edge phase per injection at tt),
doc/plots/tuning.png (the ring bench's map at tt) and doc/plots/phase_noise.png (the jitter
estimate's phase noise by source at tt).

CPU seconds of each bench (cpu_s, the same run; total 16568 s = 276.1 core-minutes):

| bench | tt | slow | fast | cold |
|---|---|---|---|---|
| ring | 221.9 | 335.4 | 266.1 | 250.0 |
| inject | 563.1 | 554.1 | 710.1 | 635.0 |
| loop | 727.8 | 790.2 | 1020.4 | 863.7 |
| window | 534.7 | 536.6 | 817.3 | 652.8 |
| ring, mismatch samples 1 to 5 | 93.4, 89.4, 93.3, 91.9, 91.4 | | | |
| model | 445.5 | 476.9 | 511.4 | 462.4 |
| model, mismatch samples 1 to 5 | 389, 378, 392, 397, 380 | 287, 376, 370, not printed, 330 | 355, 364, not printed, 340, 350 | |
| logic | 26.8 | | | |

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
