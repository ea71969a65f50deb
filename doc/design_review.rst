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
  ``ci``: the CI run of commit 29d647f, ``.ci/run`` on a clean clone of that commit (wall time 3671 s, SIGNOFF OPEN), which ran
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
     - split ratio 2.561 / 2.488 / 2.567 / 2.452, fmin 1.714 / 1.563 / 1.893 / 1.61 GHz, fmax 4.39 / 3.887 / 4.86 / 3.949 GHz, overlap 10.9 / 10.52 / 11.08 / 10.46 % (ci); met
   * - R2
     - the injection device cannot be driven by a VDDL pulse near 2.35 V
     - high
     - a ground-referenced current pulse: lv nMOS gated by the pulse under npn13G2 cascodes
     - inject bench lock_range; loop bench stress
     - lock_range 0 / 0 / 0 / 0 % (ci); unmet, pending (lock_range); stress in the lock run 3 / 0 / 29 / 0 devices, all in the DAC's level shifters
   * - R3
     - injection strength needs a window: beta 0.8 to 1.6, zero-offset feedthrough under -45 dBc
     - high
     - pulse width from the band; differential injection (L6)
     - inject bench: spur at 0 and +-0.06 %; loop bench settle at every corner
     - spur at 0 % -22.83 / -31.18 / -18.36 / -21.67 dBc, worst at +-0.06 % -20.36 / -20.15 / -20.63 / -18.96 dBc (ci); settle 2 / 4 / 2 / 2 cycles; the spur unmet, pending
   * - R4
     - the mux and the tracking window load and kick the locked main
     - high
     - two always-on isolation buffers a ring, equal dummy loads, the replica's DAC outputs off at the cascode
     - window bench window_disturb; ring bench r4_fdelta_ppm
     - main's f over the mux states 21.7 / 31.01 / 22.56 / 31.26 ppm; window_disturb 308.9 / 110.7 / 49.02 / 316.9 ps (ci); unmet, pending (window_disturb)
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
     - least fine range a band 14.9 / 14.39 / 15.15 / 14.28 % (ci); the ramp is not built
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
     - odd part at 0.1 % 676.2 / 830.3 / 292.5 / 2347 ppm, at 0.03 % -348.4 / 51.57 / -287.2 / 278.7 ppm (ci); unmet, pending (replica_pull)
   * - R10
     - the loop bench could not print the count, sign or power rows
     - medium
     - TEST register window from 8 cycles and a track-now strobe; ngspice counts div edges itself; power from the window's on and off parts
     - window bench fll_count, fll_sign, power
     - count error 0 / 0 / 0 / 0, sign 1 / 1 / 1 / 1, replica counts off -2 / -2 / -1 / -1; power at tt 30.89 mW (on 49.23, off 28.41) (ci)
   * - R11
     - sign-off would outrun CI
     - medium
     - lean block runs, one window-free lock run, a short window run, CPU time printed by bench and corner
     - every bench's cpu_s; CI wall time
     - cpu_s ring 467.4 / 514.5 / 473.7 / 489, inject 1308 / 1417 / 1721 / 1446, loop 1281 / 1419 / 1812 / 1493, window 1565 / 1630 / 1877 / 1547 (ci); over budget, see P1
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
     - partly built: N refused with FAULT (logic tests pass); search FAULT and restarts pending (sequencer)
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
     - settle 2 / 4 / 2 / 2 cycles, hold 33 / 31 / 33 / 33, trend over the hold window 0.007061 / 0.01715 / 0.006785 / 0.01799 ps, preset offset 0.156 / 0.1515 / 0.1548 / 0.1488 % (ci); met
   * - L2
     - the lock criterion passed garbage, and no measurement had a test
     - high
     - final value over a 20-injection hold window with a trend bound, non-finite and short input rejected; known-answer tests of every measurement
     - tests/measure (pytest, in make test)
     - 102 tests pass in make test (tests/measure); built
   * - L3
     - the tracking step's fine-word update kicks the locked main (20 to 73 ps)
     - high
     - every bit retimed at VCC on one strobe ld, make-before-break unary steering, switching charge kept off isig and ilat
     - window bench window_disturb with a unary carry of the main's word
     - window_disturb 308.9 / 110.7 / 49.02 / 316.9 ps (ci); a DAC with VCC latches on a load strobe, make-before-break drivers and an equalizer (development decks: 1.1 ps extra edge move at a carry at tt, 2.85 at cold) is held aside: 1125 devices against 357 triple the DAC's share of every whole-top run; unmet, pending
   * - L4
     - the rings follow VCC at about -50 ppm/mV
     - high
     - latch tails cascoded from vcb, vcb from an hv nMOS shunt fed by a copy of ib, the delay capacitors' channels on a line that follows vcc, the injection fed from a copy of ib; the replica path on a supply branch of its own
     - ring bench pushing; inject bench replica_pull; window bench window_disturb
     - pushing 0.7727 / 1.381 / 4.545 / 3.37 ppm/mV (ci); met
   * - L5
     - the spur was measured at the wrong offset
     - high
     - one time step for every compared pair; the offset read in the spur's own run from the ring's periods between injections
     - inject bench spur, spur_stretch_goal
     - in-run offsets at the spur segments: +0.06 % -0.05259 / -0.07413 / -0.2323 / -0.2399 %, -0.06 % -0.295 / -0.3092 / -0.1463 / -0.3429 % (ci); they miss the codes' intended offsets by 0.1 to 0.25 %, so the measure itself is under study; pending (spur)
   * - L6
     - the injection is single-ended and stronger than the stage
     - high
     - a differential pulse steered between o0p and o0n by an npn pair into stages 0 and 1, each stage's total current and common mode fixed; pulse width from rppd into MIM
     - inject bench lock_range, spur, spur_zero_dbc
     - development decks of the ring (ideal tail currents): spur -32.4 / -33.4 / -32.2 / -33.5 dBc, feedthrough -47.0 / -46.9 / -49.5 / -47.5 dBc, beta 0.82 / 0.85 / 0.67 / 0.92; in the whole top (ci) the spur reads -20.36 / -20.15 / -20.63 / -18.96 dBc; unmet, pending
   * - L7
     - the stress violations were the benches' own
     - medium
     - controls from ties and inverters on the chip's own vddl and vss, refin through 50 ohm, vddl damped, the hv limit stated (3.0 V on every pair, from the kit's card)
     - loop bench stress; window bench stress_window
     - stress in the lock run 3 / 0 / 29 / 0 devices, in the window run 113 / 65 / 138 / 62 (ci); the benches' own violations are gone; the DAC's level shifters undershoot vss while the fine word steps; pending (stress, stress_window)
   * - L8
     - mismatch samples 1 and 2 failed on self-heating
     - medium
     - every deck that failed so starts from an operating point solved without self-heating
     - ring bench fine_lsb_mismatch, fine_monotonic, samples 1 to 5
     - fine_lsb samples 1 to 5 at tt: 0.0106, 0.009456, 0.008223, 0.01018, 0.008797 %; smallest step 0.003029, 0.001268, 0.001855, 0.002464, 0.001013 % (ci); met
   * - L9
     - at a fixed code the ring drifts faster than tracking can follow
     - high
     - iref a PTAT share (1.39 times the core's dVbe/R1) less 10 uA of Vbg/R; the other outputs stay Vbg/R
     - ring bench drift at every corner
     - drift 111.8 / 381.9 / 35.5 / 136.1 ppm/C (ci); met but at slow, pending (drift)
   * - L10
     - CI cannot land on a smaller machine
     - medium
     - the loop split into a window-free lock run and a short window run; see P1
     - cpu_s of every bench and corner
     - see P1
   * - L11
     - ideal parts stood in for blocks in the sign-off benches
     - medium
     - the real DAC and bias feed the rings in every bench; clocks through 50 ohm; logic outputs through lv inverters on the chip's rails
     - read in the decks benches/*.sp
     - built; the ring bench's split sweep still feeds the rings from ideal currents equal to the DAC's DC currents (the method of R11), and the block decks in benches/blocks are not sign-off benches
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
     - the sum on paper in doc/cpu_budget.md; the logic under Verilator; no lead-in that measures nothing; the loop and the window on separate runs
     - doc/cpu_budget.md; cpu_s by bench and corner
     - whole run 21712 CPU s (ci) against 12,000; unmet, pending (cpu-budget)
   * - P2
     - a substituted corner lost four rows
     - medium
     - substitute only where a corner's transistor run would take over 30 minutes; a short transistor run in lock keeps the rows
     - loop bench
     - no corner substituted: the transistor lock run at every corner, cpu_s 1281 / 1419 / 1812 / 1493 (ci)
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
     - odd part at 0.1 % 676.2 / 830.3 / 292.5 / 2347 ppm, at 0.03 % -348.4 / 51.57 / -287.2 / 278.7 ppm (ci); unmet, pending (replica_pull)
