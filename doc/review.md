# Review table

One row for each finding of the design review of the plan (R1 to R15): the test or run that shows
it, its figure and its status. "Built here" means this issue's first cut carries the fix and its
test; a later issue is named where the fix or its test comes later.

Figures come from **the CI run of commit ebfc14f**: `.ci/run` on a clean clone of commit ebfc14f, which ran
`signoff run signoff/chetrack.toml` whole (wall time 6185 s). Each bench's figures at a corner are
in that run's build/signoff/chetrack/spec/BENCH/CORNER/command.log; four figures in a cell are
tt / slow / fast / cold. A bench can be run alone with
`signoff sim signoff/chetrack.toml BENCH --corner CORNER`.

| id | finding (short) | test or run | figure (the CI run of commit ebfc14f unless named) | status |
|---|---|---|---|---|
| R1 | tail current alone cannot tune a ring with fixed loads | ring bench: f against the split x at nine points, then the range rows at every corner | split ratio tt / slow / fast / cold: 2.591 / 2.319 / 2.895 / 2.709, monotonic 1 / 1 / 1 / 1; fmin 1.7 / 1.599 / 1.737 / 1.544 GHz, fmax 4.405 / 3.708 / 5.029 / 4.181 GHz; overlap 10.52 / 9.491 / 11.54 / 10.73 % | built here: each stage a signal pair and a latch pair on one rppd load, the DAC's complementary outputs splitting a constant total; >= 2.5:1 and monotonic at tt; range rows met at every corner (the mismatch samples 1 and 2 find no operating point (pending)) |
| R2 | the injection device cannot be driven by a VDDL pulse near 2.35 V | inject bench at every corner: lock_range; loop bench: stress | lock_range 1 / 1 / 0.6 / 1 %; stress violations 14 / 0 / 28 / 0, least margin -0.03751 / 0.06087 / -0.1217 / 0.03004 V | built here: an lv nMOS gated by the pulse in the source of an hv copy, under an npn13G2 common-base cascode into stage 0, dummy on the other side; the replica is the same cell with inj at vss. Lock range met at every corner; the stress row misses at tt and fast (pending): sg13_lv devices past 1.32 V, worst the pulse generator's xp2 at tt (1.358 V) and the mux's enable switch at fast (1.442 V) |
| R3 | injection strength needs a window (beta 0.8 to 1.6), zero-offset spur <= -45 dBc | inject bench: phase transfer function (16 single-pulse runs), lock segments, spur at 0 and +-0.06%; loop settle at fast and cold | beta (slope at the stable zero) 0.8656 / 0.8335 / 0.8758 / 0.8975; spur at zero offset -37.32 / -28.85 / -29.09 / -38.12 dBc; spur at 0.06% -29.82 / -24.85 / -24.86 / -30.93 dBc; settle at fast / cold 58 / 58 cycles | partly: beta inside the window at every corner; the zero-offset feedthrough misses -45 dBc by far and the spur row misses at every corner (pending: spur); the loop's settle at fast and cold is read in the window's power-down kick (pending: lock) |
| R4 | the mux and the tracking window load and kick the locked main | loop bench: window_disturb; ring bench: main's free-running frequency with the mux off, on main, on replica | window_disturb 15.84 / 14.64 / 19.68 / 15.34 ps; main's f spread over the three mux states 34.82 / 39.26 / 40.11 / 45.19 ppm (plan: <= 50) | built here: two always-on isolation buffers a ring, equal dummy loads on the replica, the replica's DAC outputs off at the cascode while its reference side draws. The main's f moves under 50 ppm with the mux's state at every corner; window_disturb misses at every corner (pending): the window's power-down kicks the edge by 15 to 20 ps |
| R5 | the trim turns a count difference into codes with an assumed LSB | model: residual just after trim for every N | not built | next issue (trim and model) |
| R6 | the fine word runs off its end during the ramp | ring bench: fine range of every band; model ramp | least fine range a band 14.33 / 12.93 / 15.74 / 14.6 % (plan >= 14 %) | partly: 12-bit segmented fine words built; the fine range is under the plan's 14 % at slow (12.9 %); the ramp comes with the model (next issue) |
| R7 | the residual budget did not close | model residual over 5 seeds | not built | the freq_counter counts both edges of div_clk (built here, tests/logic); the budget's rows come with the model (next issue); the second review's cases 1 and 2 add to it (doc/design_review.rst) |
| R8 | a radix-2 search with doubling windows decides on noise | logic bench cases near each decision; model cal_time | not built | next issue (search) |
| R9 | the locked main pulls the replica | inject bench: replica_pull, main locked, replica over +-0.1 %, through the mux and prescaler with the replica selected | replica_pull 477.2 / 674.7 / 158.5 / 467 ppm (limit 50) | unmet (pending: replica_pull, case3_replica_pull_via_mux): the buffered mux inputs are built (mux alone -89.5 dB or better input to input, benches/blocks/mux_tb.sp); the replica's own supply branch and guard are not |
| R10 | the loop bench could not print fll_count, fll_sign or power | loop bench: TEST window (32 cycles), replica preset about 2.5 counts off, ngspice's own count of div; power from replica-on and replica-off runs | count error 0 / 0 / 0 / 0; sign ok 1 / 1 / 1 / 1; replica counts off -2 / -2 / -3 / -2; power at tt 25.67 mW (on 41.45, off 23.52, logic estimate 0.33) | built here (TEST register: window from 32 cycles, track-now strobe, rtl/regs.sv). CI runs the 32-cycle window; the 64-cycle window of the issue is `make loop-window64` (started once in this issue and stopped after about 65 minutes of CPU to leave the cores to CI; no figure yet) |
| R11 | sign-off would outrun CI | each bench's CPU time (table below); CI's wall time | ring 307.8 s, inject 1408 s, loop 4291 s at tt; CI wall time 6185 s | unmet: every bench is over its CPU budget (ring 3, inject 5, loop 20 min); the loop's whole top takes 5 to 7 s of CPU a simulated nanosecond, and CI's 103 minutes are far over the project's 30 and near its hard 120: the loop bench is the first to shrink |
| R12 | no corner checks CML headroom | every transistor row at cold | cold is the fourth corner of every ring, inject and loop row (figures above) | built here |
| R13 | FAULT and N limits were ill-defined | tests/logic/tb_regs.sv: N = 19 and 33 refused with FAULT | PASS in `make test` (the CI run of commit ebfc14f) | partly: regs refuse N outside 20..32 and raise FAULT; the search's FAULT and restarts come with the sequencer (next issue) |
| R14 | lock detection at odd N | tests/logic/tb_freq_counter.sv: locked counts at N = 20, 21, 31, 32, windows of 32 and 64 cycles, four phases | every count equal to 2 N W / 32 (PASS in `make test`, the CI run of commit ebfc14f) | partly: windows are multiples of 32 cycles; the lock detector comes with the sequencer (next issue) |
| R15 | the replica runs cooler than the main | model residual with the thermal term | not built | next issue (model) |


## The second review's cases

Three cases read from the plan by a second reviewer (doc/design_review.rst holds each in this
project's words, with what was done):

| case | status | where |
|---|---|---|
| 1: a stored main/replica offset drifts with the fine gain | not built yet: trim and model; the rule is written for them | pending review2-case1; ring.fine_gain_ppm_lsb 43.91 / 32.8 / 48.05 / 40.96 ppm/LSB |
| 2: the trim can be a whole count wrong in each final count | not built yet: trim; the rule is written for it | pending review2-case2 |
| 3: the replica's pull measured without the mux | the measurement is fixed (through mux and prescaler, replica selected); its figure 477.2 / 674.7 / 158.5 / 467 ppm misses 50: still open, listed | project row case3_replica_pull_via_mux; pending |

## CPU time of the benches (R11)

CPU time of one run of each bench, one ngspice thread (the bench's own figure cpu_s, the sum over
its decks), from the CI run of commit ebfc14f, against the budget of design review R11:

| bench | budget | tt | slow | fast | cold |
|---|---|---|---|---|---|
| ring | 180 s | 307.8 | 300.3 | 369.3 | 362.1 |
| inject | 300 s | 1408 | 1488 | 1874 | 1838 |
| loop | 1200 s | 4291 | 3938 | 5654 | 5175 |

Each mismatch sample of the ring bench: no value (failed), no value (failed), 300.8, 296.6, 376.9 s (samples 1 to 5).

