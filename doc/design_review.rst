Design review
=============

This table holds every finding of the plan's review (R1 to R15), of the first closed loop's review
(L1 to L13), of the revised plan's review (P1 to P5) and the second review's cases 1 to 3. Each row
gives the failing case, its severity, the fix or the reason for none, the test or run that covers
it, its figure and its status. Figures name their run and say whether they come from the schematic,
the model or an extracted layout; RUNS below names the runs. Severity: high (a specification row
fails or the loop does not work), medium (a budget or a plan figure misses, or a row is measured
wrongly), low (documentation or procedure).

RUNS
  ``ci``: the CI run of commit 2acba76, ``.ci/run`` on a clean clone of that commit (wall time 3759 s, SIGNOFF FAIL, exit 2: replica_pull was met at every corner while its pending row stood; the row is removed in the next commit), which ran
  ``signoff run signoff/chetrack.toml`` whole; schematic; each bench's figures at a corner are in
  build/signoff/chetrack/spec/BENCH/CORNER/command.log of that run. Four figures are
  tt / slow / fast / cold.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 18 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - figure and status
   * - R1
     - tail current alone cannot tune a ring with fixed loads (1.15:1 against 2.46:1)
     - high
     - each stage a signal pair and a latch pair on one rppd load; the DAC's complementary outputs split a constant total
     - ring bench: f against the split; range rows at every corner
     - split ratio 2.539 / 2.46 / 2.545 / 2.428, fmin 1.724 / 1.574 / 1.903 / 1.622 GHz, fmax 4.377 / 3.872 / 4.845 / 3.937 GHz, overlap 10.91 / 10.53 / 11.1 / 10.49 % (ci); met
   * - R2
     - the injection device cannot be driven by a VDDL pulse near 2.35 V
     - high
     - a ground-referenced current pulse: lv nMOS gated by the pulse under npn13G2 cascodes
     - inject bench lock_range; loop bench stress
     - lock_range 0.8 / 0 / 0.8 / 0.8 % (ci); pending where a rung does not settle (lock_range); stress in the lock run 0 / 0 / 12 / 0 devices
   * - R3
     - injection strength needs a window: beta 0.8 to 1.6, zero-offset feedthrough under -45 dBc
     - high
     - pulse width from the band; differential injection (L6)
     - inject bench: spur at 0 and +-0.06 %; loop bench settle at every corner
     - zero-offset feedthrough -51.12 / -48.52 / -52.73 / -43.85 dBc against a -45 dBc budget, spur -32.84 / -34.69 / -30.31 / -33.44 dBc, lock range 0.8 / 0 / 0.8 / 0.8 % (ci); pending where they miss
   * - R4
     - the mux and the tracking window load and kick the locked main
     - high
     - two always-on isolation buffers a ring, equal dummy loads; the DAC runs while a ring is off and the ring's own shunts take its current
     - window bench window_disturb; ring bench r4_fdelta_ppm
     - main's f over the mux states 23.3 / 30.29 / 32.23 / 24.54 ppm; window_disturb 8.717 / 4.872 / 14.65 / 10.74 ps (ci); unmet, pending (window_disturb)
   * - R5
     - the trim turns a count difference into codes with an assumed LSB
     - high
     - the replica searched to the same count target in the trim
     - model residual after trim
     - not built: the trim and the model come with the calibration logic (pending model, sequencer)
   * - R6
     - the fine word runs off its end during the temperature ramp
     - high
     - 12-bit segmented fine words, range >= 14 % a band; bias drift compensation (L9)
     - ring bench fine_range_min_pct and drift; model ramp
     - least fine range a band 14.89 / 14.36 / 15.15 / 14.29 % (ci); the ramp is not built
   * - R7
     - the residual budget did not close
     - high
     - both div_clk edges counted, LSB 0.005 % design, replica searched in the trim, thermal and pulling lines
     - model residual over 5 seeds
     - counter built (logic tests); residual not built (pending residual)
   * - R8
     - a radix-2 search with doubling windows decides on noise
     - high
     - binary search with steps 0.6 of the previous, windows lengthening to 40 us, then a proportional correction
     - logic bench cases, model cal_time
     - not built (pending sequencer, cal_time)
   * - R9
     - the locked main pulls the replica
     - high
     - buffered mux inputs, the replica path on a supply branch of its own
     - inject bench replica_pull (odd part of +-d readings through the mux)
     - odd part at 0.1 % 45.86 / -8.671 / -35.73 / -2.142 ppm, at 0.03 % -29.78 / -3.414 / 33.1 / -4.44 ppm (ci); met in this run, with the 12.5 ps step scattering each reading by about 100 ppm
   * - R10
     - the loop bench could not print the count, sign or power rows
     - medium
     - TEST register window from 8 cycles and a track-now strobe; ngspice counts div edges itself; power from the window's on and off parts
     - window bench fll_count, fll_sign, power
     - count error 0 / 0 / 0 / 0, sign 1 / 1 / 1 / 1, replica counts off -1 / -1 / -1 / -2; power at tt 31.97 mW (on 50.45, off 29.46) (ci)
   * - R11
     - sign-off would outrun CI
     - medium
     - lean block runs, one window-free lock run, a short window run, CPU time printed by bench and corner
     - every bench's cpu_s; CI wall time
     - cpu_s ring 326.4 / 550.6 / 383.7 / 370.8, inject 757.8 / 753.2 / 1081 / 895, loop 1337 / 1056 / 1357 / 1218, window 994.3 / 1044 / 2346 / 1058 (ci); see P1
   * - R12
     - no corner checks CML headroom
     - medium
     - the fourth corner cold (ss, 2.375 V, -40 C)
     - every transistor row at cold
     - built: cold is a corner of every bench
   * - R13
     - FAULT and N limits were ill-defined
     - medium
     - regs refuse N outside 20..32 and raise FAULT
     - tests/logic/tb_regs.sv
     - 136 tests pass in make test (tests/measure); built
   * - R14
     - lock detection at odd N
     - medium
     - windows that are multiples of 32 cycles give exact counts; TEST windows from 8 cycles compare twice the count
     - tests/logic/tb_freq_counter.sv, tb_fll.sv
     - counter built and tested at N = 20, 21, 31, 32; the lock detector is pending (sequencer)
   * - R15
     - the replica runs cooler than the main
     - medium
     - trim in the tracking's power state; a 50 ppm budget line
     - model residual with the thermal term
     - not built (pending model)
   * - L1
     - the lock rows were judged across the tracking window's power-down
     - high
     - the lock on its own window-free run (benches/loop_lock.sp); the window in its own bench
     - loop bench lock, lock_tt, lock_hold at every corner
     - settle 2 / 4 / 2 / 2 cycles, hold 33 / 31 / 33 / 33, trend over the hold window 0.007541 / 0.0185 / 0.005952 / 0.01766 ps, preset offset 0.16 / 0.1544 / 0.1473 / 0.1494 % (ci); met
   * - L2
     - the lock criterion passed garbage, and no measurement had a test
     - high
     - final value over a 20-injection hold window with a trend bound, non-finite and short input rejected; known-answer tests of every measurement
     - tests/measure (pytest, in make test)
     - 136 tests pass in make test (tests/measure); built
   * - L3
     - the tracking step's fine-word update kicks the locked main (20 to 73 ps)
     - high
     - a sink DAC whose lines the logic retimes on one reference edge (rtl/dac_code.sv), its nMOS switches on vddl levels working as cascodes at one current density, so that a unit's drain never moves and the switches' charge at a carry nearly cancels; 209 devices against 357
     - window bench window_disturb with a unary carry of the main's word
     - window_disturb 8.717 / 4.872 / 14.65 / 10.74 ps (ci) against 308.9 / 110.7 / 49.02 / 316.9 with the first DAC; the earlier release's 816.6 ps at slow and 183.4 ps at cold were the bench's (the logic's 36-bit code vector read wrong through ngspice's Verilator shim, doc/failures.md); unmet, pending (window_disturb)
   * - L4
     - the rings follow VCC at about -50 ppm/mV
     - high
     - latch tails cascoded from vcb, vcb from an hv nMOS shunt fed by a copy of ib, the delay capacitors' channels on a line that follows vcc, the injection fed from a copy of ib; the replica path on a supply branch of its own
     - ring bench pushing; inject bench replica_pull; window bench window_disturb
     - pushing 1.047 / 1.241 / 5.052 / 2.861 ppm/mV (ci); met
   * - L5
     - the spur was measured at the wrong offset
     - high
     - one code a run with each offset set by the reference's period, read against the free frequency of the same run over 10 ns with the reference stopped, at one 12.5 ps step for the calibration and the run
     - inject bench spur, spur_stretch_goal
     - spur -32.84 / -34.69 / -30.31 / -33.44 dBc at offsets read in the spur's own run (ci); pending where it misses (spur)
   * - L6
     - the injection is single-ended and stronger than the stage
     - high
     - a differential pulse steered between o0p and o0n by an npn pair into stages 0 and 1, each stage's total current and common mode fixed; pulse width from rppd into MIM
     - inject bench lock_range, spur, spur_zero_dbc
     - zero-offset feedthrough -51.12 / -48.52 / -52.73 / -43.85 dBc against a -45 dBc budget, spur -32.84 / -34.69 / -30.31 / -33.44 dBc, lock range 0.8 / 0 / 0.8 / 0.8 % (ci); pending where they miss
   * - L7
     - the stress violations were the benches' own
     - medium
     - controls from ties and inverters on the chip's own vddl and vss, the logic's bridges carried onto the chip's vss and each logic line through a cell's output resistance and wire, refin through 50 ohm referred to vss in every deck, vddl damped, the hv limit stated (3.0 V on every pair, from the kit's card)
     - loop bench stress; window bench stress_window
     - stress in the lock run 0 / 0 / 12 / 0 devices, in the window run 6 / 0 / 16 / 0 (ci); the bench's own stress is gone (refin and the logic's lines referred to and shaped as on chip); what remains at fast is the reference buffer's and pulse generator's edge overshoot and the ring's injb, and at tt the powered-down replica's steering tails; pending (stress, stress_window)
   * - L8
     - mismatch samples 1 and 2 failed on self-heating
     - medium
     - every deck that failed so starts from an operating point solved without self-heating
     - ring bench fine_lsb_mismatch, fine_monotonic, samples 1 to 5
     - fine_lsb samples 1 to 5 at tt: 0.008901, 0.01076, 0.00917, 0.01226, 0.008884 %; smallest step 0.000751, 0.002067, 0.001649, 0.002536, 0.001329 % (ci); met
   * - L9
     - at a fixed code the ring drifts faster than tracking can follow
     - high
     - iref a PTAT share (1.39 times the core's dVbe/R1) less 10 uA of Vbg/R; the other outputs stay Vbg/R
     - ring bench drift at every corner
     - drift 115.6 / 393.4 / 40.85 / 132.5 ppm/C (ci); missed at slow, pending (drift); a bias with a hot-side term meets it at every corner in the ring bench (doc/failures.md) and is not yet adopted
   * - L10
     - CI cannot land on a smaller machine
     - medium
     - the loop split into a window-free lock run and a short window run; see P1
     - cpu_s of every bench and corner
     - see P1
   * - L11
     - ideal parts stood in for blocks in the sign-off benches
     - medium
     - the real DAC and bias feed the rings in every bench, the spur and lock ladder on a main-ring deck with its own DAC and bias; clocks through 50 ohm; logic outputs through lv inverters on the chip's rails
     - read in the decks benches/*.sp
     - built; the ring bench reads the range's ends on both rings fed by the real DAC and bias; its split sweep for the fine steps, overlap and monotonicity still feeds the rings from ideal currents equal to the DAC's DC currents (the method of R11), and that map's error against the real DAC's runs is bounded by the project's row superposition (pending); the block decks in benches/blocks are not sign-off benches
   * - L12
     - the logic cannot flag a failure
     - medium
     - fault on a zero or full count and on an end reached twice; the count window as one service
     - logic bench cases
     - not built (pending sequencer)
   * - L13
     - files named their work items and people, and figures hid their source
     - low
     - cells without opening summaries and figures; one review table; each figure names its run and source
     - read
     - cells and block decks without opening summaries or figures; README, datasheet and this table name each figure's run; built
   * - P1
     - the CPU budget did not close (229 core-minutes in eight jobs)
     - medium
     - the sum by job in doc/cpu_budget.md; ngspice's own operating point first (3 s against 55 s from nodesets on every node) and a power-up start at fast; a four-point DAC map where only a code near 3.2 GHz is needed; ring splits and fixed-code runs read from 4 and 8 ns; the window run one cycle shorter; a sink DAC of 209 devices; the spur chain on a main-ring deck
     - doc/cpu_budget.md; cpu_s by bench and corner
     - whole run 16307 CPU s (272 core-minutes, ci) against 12,000; unmet, pending (cpu-budget)
   * - P2
     - a substituted corner lost four rows
     - medium
     - substitute only where a corner's transistor run would take over 30 minutes; a short transistor run in lock keeps the rows
     - loop bench
     - no corner substituted: the transistor lock run at every corner, cpu_s 1337 / 1056 / 1357 / 1218 (ci)
   * - P3
     - calibration took about 695 us
     - medium
     - the main's final count made in the trim's power state and reused: about 526 us
     - model cal_time
     - not built (pending cal_time)
   * - P4
     - the stored-offset line failed at the plan's own offset
     - medium
     - rings matched to 0.2 %; fine gain held within 5 % over temperature
     - ring bench fine gain; model residual
     - not built (pending review2-case1)
   * - P5
     - the proportional correction's error was not budgeted
     - medium
     - counts per LSB fitted over all the search's counts; a 40 ppm budget line
     - logic bench at N = 20
     - not built (pending sequencer)
   * - case 1
     - a stored main/replica offset drifts with the fine gain
     - medium
     - budget the offset times the gain's change; matching limit from it
     - ring benches with mismatch at three temperatures
     - not built (pending review2-case1)
   * - case 2
     - the trim can be a whole count wrong in each final count
     - medium
     - both final counts 16,384 cycles, or a whole count each in the budget
     - model residual
     - not built (pending review2-case2)
   * - case 3
     - the replica's pull was measured without the mux
     - medium
     - the pull run has the mux and prescaler on the replica; the row takes the odd part of the +-d readings
     - inject bench replica_pull
     - odd part at 0.1 % -66.8 / -7.573 / -29.96 / -1.308 ppm, at 0.03 % -28.62 / 4.169 / 33.83 / -9.227 ppm (ci), one code with five one-period readings and the drift taken out; pending where it misses (replica_pull)
