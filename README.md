# chetrack

chetrack is a 2.0 to 3.2 GHz dual-loop injection-locked ring PLL on IHP SG13G2, the general clock of
a system on chip: N x 100 MHz for N = 20 to 32, set by register, from a 2.5 V analog supply and a
1.2 V logic supply (each +-5%), over -40 to 125 C. A pulse generator injects every reference edge
into a CML ring of npn13G2 HBTs, so injection is the phase detector; a matched replica ring in a
digital frequency-locked loop (a counter of the divided replica against N) keeps the main ring's
free-running frequency near N x fref through temperature, with the replica, mux and prescaler
powered only during a 100 us window in every millisecond.

This is the first cut: every analog block is transistors on the kit, the loop acquires and tracks
in simulation at all four corners, and the logic holds the first cut of the frequency loop (counter,
tracking step, registers).
Calibration (search and trim), the C++ loop model, the layout and the bring-up code come in later
issues; signoff/pending lists everything not yet built or not yet met.

```
            VDDL domain (1.2 V)                        VCC domain (2.5 V)
 refin -> refbuf -> ref_clk -+--> pulsegen --inj (current pulse)--> ring main -ob-> outbuf -> outp/outn (100 fF)
                             |                          ^ isig/ilat      '-oa--.
                             |   bias -iref-> dac ------+                      +-> mux -> prescaler /32 -> div_clk
                             |                          v isig/ilat      .-oa--'   ^sel                   |
                             |                       ring replica -ob-> dummy load (inj tied off)         |
                             v                                                                            v
                    ctrl (SystemVerilog, clk = ref_clk; div_clk only in the counter):
                    registers, frequency counter, tracking step (first cut)
                    band b0..b3, fine m0..m11 / r0..r11, enables, sel, inj_en, pw0..pw1 -> level shifters
```

## Results

**Not yet signed off, and the lock row is not yet met at tt**: the main locks within about three
injections of a quarter-period phase step, but the loop bench's run ends four cycles after the
tracking window powers down, and that power-down kicks the output edge by 16 ps (design review
R4's limit is 2 ps), so the bench's lock and hold rows read it as unsettled (doc/datasheet.md, Loop figures, gives the
edge phase against the pre-window phase: within 2 ps 2 to 3 injections after the step, not a
sign-off figure). Plots:
doc/plots/lock_transient.png (edge phase per injection at tt) and doc/plots/tuning.png.

All figures below come from one run, **the CI run of commit ebfc14f**: `.ci/run` on a clean clone of commit ebfc14f
(`signoff run signoff/chetrack.toml`, wall time 6185 s; its verdict was SIGNOFF FAIL only because
signoff/pending did not yet list the loop rows it measured, which commit 18ff5de does), each from its bench's folder
build/signoff/chetrack/spec/BENCH/CORNER. Corners are tt / slow / fast / cold (signoff/chetrack.limits.toml).
"met" means met at every corner the row names; unmet rows stand in signoff/pending with their reasons.

| row | limit | tt | slow / fast / cold | status |
|---|---|---|---|---|
| range_low: lowest frequency (GHz) | <= 2.0 | 1.7 | 1.599 / 1.737 / 1.544 | met |
| range_high: highest frequency (GHz) | >= 3.2 | 4.405 | 3.708 / 5.029 / 4.181 | met |
| band_overlap (%) | >= 0.5 | 10.52 | 9.491 / 11.54 / 10.73 | met |
| fine_lsb (%) | <= 0.02 | 0.007541 | 0.006816 / 0.009162 / 0.00849 | met |
| fine_lsb_mismatch, samples 1-5 at tt (%) | <= 0.02 | no value, no value (no operating point), 0.01086, 0.009913, 0.008768 | | unmet: samples 1 and 2 give no figure (pending) |
| fine_monotonic, samples 1-5 at tt (%) | > 0 | no value, no value (no operating point), 0.001464, 0.001931, 0.001975 | | unmet: samples 1 and 2 give no figure (pending) |
| lock_range at N = 32 (%) | >= 0.6 | 1 | 1 / 0.6 / 1 | met |
| spur at +-0.06% (dBc) | <= -32 | -29.82 | -24.85 / -24.86 / -30.93 | unmet (pending) |
| spur_stretch_goal at 0.03% (dBc, stretch) | <= -38 | -32.98 | -26.64 / -26.69 / -34.24 | stretch, unmet |
| replica_pull, through the mux (ppm) | <= 50 | 477.2 | 674.7 / 158.5 / 467 | unmet (pending) |
| lock: settle_cycles after the quarter-period step (cycles) | <= 15 | 58 | 58 / 58 / 58 | unmet at every corner, lock_tt unmet (pending): the run ends in the window's power-down kick |
| lock_hold (cycles) | >= 20 | 0 | 0 / 0 / 0 | unmet (pending) |
| window_disturb (ps) | <= 2 | 15.84 | 14.64 / 19.68 / 15.34 | unmet (pending) |
| stress (devices) | 0 | 14 | 0 / 28 / 0 | unmet at tt and fast (pending) |
| fll_count, 32-cycle TEST window (counts) | 0 | 0 | 0 / 0 / 0 | met |
| fll_sign | 1 | 1 | 1 / 1 / 1 | met |
| out_swing into 100 fF (mV) | >= 300 | 584.9 | 503.2 / 637.7 / 526.9 | met |
| power, 0.102 on / 0.898 off, logic estimated (mW) | <= 40 | 25.67 | (tt only) | met |
| model_phase_step, model_code_step, residual, no_lock_loss, cal_time, jitter | | | | not built: the model (next issue) |
| logic_*, flow_*, bringup_* | | | | not built (next issues); the logic's unit tests run in `make test` |


## Set-up

On a fresh machine, from a clone of this repository:

    make          # the main job: the whole transistor loop at tt from presets, and its lock-transient plot
    make test     # build everything from source, run the logic tests and `signoff run` whole

`make test` prints signoff/pending and its wall time, and fails on SIGNOFF FAIL or ERROR. It takes
about 100 minutes on 8 cores (6185 s in the CI run of commit ebfc14f), most of it the loop bench. `.ci/run`
installs what these use (Python's venv and pip, make, patch) and calls `make test`.

Tools the project needs (installed on the machine, not in this repository):
- `signoff`, the project's sign-off command. Its last line is the verdict: only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means every failure stands in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (its OSDI models), Icarus Verilog 13 (the
  logic runs inside ngspice through d_cosim), Python 3 with venv (build/venv gets numpy and
  matplotlib from requirements.txt).

Other targets: `make ring-tt`, `make inject-tt` (one bench at tt), `make behav` (the behavioural
loop that fixed the benches' timing and lock criterion), `make logic` (the logic's Icarus tests),
`make loop-window64` (the loop at tt with a 64-cycle tracking window, a longer recorded run).

## Where things are

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE on the kit's devices: bias, dac, ring, pulsegen, refbuf, mux, prescaler, outbuf |
| top/chetrack_analog.sp | the blocks wired, the package and on-chip decoupling; included by the benches |
| benches/ | the sign-off benches ring, inject, loop (Python driving plain ngspice decks), the block decks in benches/blocks/, the behavioural loop |
| rtl/ | the logic (SystemVerilog): chetrack_ctrl, freq_counter, fll, regs |
| tests/logic/ | the logic's self-checking Icarus benches |
| signoff/ | chetrack.toml (the configuration), chetrack.limits.toml (the specification's limits, locked), pending |
| doc/ | datasheet.md, review.md (the design review's findings and their tests), failures.md, design_review.rst (the second review's cases), plots/ |
