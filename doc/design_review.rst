Design review
=============

This table holds every finding of the plan's review (R1 to R15), of the first closed loop's review
(L1 to L13), of the revised plan's reviews (P1 to P14), the second review's cases 1 to 3 and the
repaired loop's review (S1 to S25). Each row gives the failing case, its severity, the fix or the
reason for none, the test or run that covers it, its figure and its status. Figures name their run
and say whether they come from the schematic, the model or an extracted layout; RUNS below names
the runs. Severity: high (a specification row fails or the loop does not work), medium (a budget or
a plan figure misses, or a row is measured wrongly), low (documentation or procedure).

RUNS
  ``ci``: the CI run of commit eb15c1d, ``.ci/run`` on a clean clone of that commit (SIGNOFF OPEN, exit 0,
  ``make test`` in 3189 s of wall time), which ran ``signoff run signoff/chetrack.toml`` whole; schematic
  blocks, and for the model's rows the C++ model fitted from them; each bench's figures at a corner
  or sample are in build/signoff/chetrack/spec/BENCH/CORNER/command.log of that run. Four figures
  are tt / slow / fast / cold, three tt / slow / fast.
  ``ci0``: the CI run of commit 0ccfca9, the same, with ``make`` beside it (SIGNOFF OPEN, wall time
  3769 s), on the cells before the DAC's fine line was given its follower and start-up boost and
  the replica's dummy load its cap_cmim; rows marked ci0 have not been read again on the present
  cells.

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
     - split ratio 2.739 / 2.642 / 2.753 / 2.625; on the rings fed by the real DAC fmin 1.652 / 1.512 / 1.822 / 1.552 GHz, fmax 4.523 / 3.994 / 5.016 / 4.076 GHz; overlap 11.5 / 11.08 / 11.73 / 11.11 % (ci0); met
   * - R2
     - the injection device cannot be driven by a VDDL pulse near 2.35 V
     - high
     - a ground-referenced current pulse: lv nMOS gated by the pulse under npn13G2 cascodes
     - inject bench lock_range; loop bench stress
     - lock_range 0.8175 / 0 / 0.8166 / 0.82 % (ci0), pending at slow (lock_range); stress in the lock run 0 / 0 / 9 / 0 devices, pending at fast (stress)
   * - R3
     - injection strength needs a window: beta 0.8 to 1.6, zero-offset feedthrough under -45 dBc
     - high
     - pulse width from the band; differential injection (L6)
     - inject bench: spur at 0 and +-0.06 %; loop bench settle at every corner
     - zero-offset feedthrough -51.3 / -48.64 / -51.74 / -44.06 dBc against a -45 dBc budget (over it at cold), spur -32.65 / -34.01 / -32.05 / -33.46 dBc, lock range 0.8175 / 0 / 0.8166 / 0.82 % (ci0); spur met, lock_range pending at slow
   * - R4
     - the mux and the tracking window load and kick the locked main
     - high
     - two always-on isolation buffers a ring, equal dummy loads; the DAC runs while a ring is off and the ring's own shunts take its current
     - window bench window_disturb; ring bench r4_fdelta_ppm
     - main's f over the mux states 19.06 / 25.16 / 9.178 / 14.77 ppm; window_disturb 7.271 / 4.02 / 13.26 / 8.498 ps (ci0); unmet, pending (window_disturb)
   * - R5
     - the trim turns a count difference into codes with an assumed LSB
     - high
     - the replica searched to the same count target in the trim (rtl/trim.sv); D from the two final counts with one gain, 4 fraction bits, rounded once
     - model calall: residual just after trim at every N; logic bench
     - built; model residual after trim 0.007629 / 0.01074 / 0.01032 % at nominal tt / slow / fast (ci0); met within the trim's budget lines
   * - R6
     - the fine word runs off its end during the temperature ramp
     - high
     - 12-bit segmented fine words, range >= 14 % a band; bias drift compensation (L9)
     - model ramps calibrated at -40 C going up and at 125 C going down, N = 20, 32 and the N nearest a band's end
     - least fine-word headroom through the ramps 369 / 450 / 441 LSB at nominal, lock losses 0 / 0 / 0 (ci0); nominal met, mismatch samples pending (no_lock_loss)
   * - R7
     - the residual budget did not close
     - high
     - both div_clk edges counted, LSB 0.005 % design, replica searched in the trim, thermal and pulling lines
     - model residual over 5 samples at tt, slow and fast
     - residual 0.02193 / 0.07106 / 0.01673 % at nominal; samples 0.209 to 0.693 % (ci0); unmet, pending (residual)
   * - R8
     - a radix-2 search with doubling windows decides on noise
     - high
     - binary search with steps 0.6 of the previous, windows 128 to 4,000 cycles, then a proportional correction (rtl/search.sv, rtl/fit.sv)
     - logic bench: targets within one count of each decision at N = 20 and 32; model cal_time
     - logic bench 99 cases, 0 failures (ci); cal_time 573.9 / 573.9 / 573.9 / 573.9 us (ci); met
   * - R9
     - the locked main pulls the replica
     - high
     - buffered mux inputs, the replica path on a supply branch of its own
     - inject bench replica_pull (odd part of +-d readings through the mux)
     - replica_pull not given at any corner: the readings scatter 90 / 13 / 160 / 85 ppm about their fit (ci0), over the 10 ppm the odd part needs; pending (replica_pull), see S8
   * - R10
     - the loop bench could not print the count, sign or power rows
     - medium
     - TEST register window from 8 cycles and a track-now strobe; ngspice counts div edges itself; power from the window's on and off parts
     - window bench fll_count, fll_sign, power
     - count error 0 / 0 / 0 / 0, sign 1 / 1 / 1 / 1, replica counts off -2 / -2 / -2 / -2; power at tt 35.54 mW (on 50.67, off 29.58, logic estimate 3.809) (ci0)
   * - R11
     - sign-off would outrun CI
     - medium
     - lean block runs, one window-free lock run, a short window run, CPU time printed by bench and corner
     - every bench's cpu_s; CI wall time
     - cpu_s ring 222 / 335 / 266 / 250, inject 563 / 554 / 710 / 635, loop 728 / 790 / 1020 / 864, window 535 / 537 / 817 / 653 (ci0); see P1
   * - R12
     - no corner checks CML headroom
     - medium
     - the fourth corner cold (ss, 2.375 V, -40 C)
     - every transistor row at cold
     - built: cold is a corner of every bench
   * - R13
     - FAULT and N limits were ill-defined
     - medium
     - regs refuse N outside 20..32 and raise FAULT; FAULT when the search ends off target; a new N, a disable or a re-enable restarts the sequence (rtl/seq.sv)
     - logic bench: N = 19 and 33, an unreachable N, a new N and a disable in each phase
     - logic bench 0 failures, cal_fail_flagged 1 (ci0); met
   * - R14
     - lock detection at odd N
     - medium
     - windows that are multiples of 32 cycles; the lock detector's 640-cycle count of the main against N x 640 / 16
     - logic bench: lock detection at N = 21 and 31; tests/logic/tb_track.sv
     - logic bench 0 failures (ci0); met
   * - R15
     - the replica runs cooler than the main
     - medium
     - the replica trimmed in the tracking's power state; a 50 ppm budget line; the model carries the difference as a stated 0.33 K
     - model residual with the thermal term on
     - built (stated term, not measured); residual 0.02193 / 0.07106 / 0.01673 % at nominal (ci0)
   * - L1
     - the lock rows were judged across the tracking window's power-down
     - high
     - the lock on its own window-free run (benches/loop_lock.sp); the window in its own bench
     - loop bench lock, lock_tt, lock_hold at every corner
     - settle 2 / 4 / 2 / 2 cycles, hold 33 / 31 / 33 / 33, trend over the hold window 0.009942 / 0.02255 / 0.005649 / 0.02485 ps, preset offset 0.1576 / 0.1558 / 0.1448 / 0.1521 % (ci0); met
   * - L2
     - the lock criterion passed garbage, and no measurement had a test
     - high
     - final value over a 20-injection hold window with a trend bound, non-finite and short input rejected; known-answer tests of every measurement
     - tests/measure (pytest, in make test)
     - 395 tests pass in make test (tests/measure); built
   * - L3
     - the tracking step's fine-word update kicks the locked main (20 to 73 ps)
     - high
     - a sink DAC whose lines the logic retimes on one reference edge (then rtl/dac_code.sv, now rtl/codes.sv), its nMOS switches on vddl levels working as cascodes at one current density, so that a unit's drain never moves and the switches' charge at a carry nearly cancels; 209 devices against 357
     - window bench window_disturb with a unary carry of the main's word
     - window_disturb 7.271 / 4.02 / 13.26 / 8.498 ps (ci0) against 308.9 / 110.7 / 49.02 / 316.9 with the first DAC; the cause is S1; unmet, pending (window_disturb)
   * - L4
     - the rings follow VCC at about -50 ppm/mV
     - high
     - latch tails cascoded from vcb, vcb from an hv nMOS shunt fed by a copy of ib, the delay capacitors' channels on a line that follows vcc, the injection fed from a copy of ib; the replica path on a supply branch of its own
     - ring bench pushing; inject bench replica_pull; window bench window_disturb
     - pushing 1.706 / 2.722 / 6.098 / 1.33 ppm/mV (ci0); met
   * - L5
     - the spur was measured at the wrong offset
     - high
     - one code a run with each offset set by the reference's period, read against the free frequency of the same run over 10 ns with the reference stopped, at one 12.5 ps step for the calibration and the run
     - inject bench spur, spur_stretch_goal
     - spur -32.65 / -34.01 / -32.05 / -33.46 dBc moved to 0.06 % by the sawtooth law, -32.31 / -34.03 / -31.57 / -33.45 dBc as read at the run's own offsets (ci0); met, see S9
   * - L6
     - the injection is single-ended and stronger than the stage
     - high
     - a differential pulse steered between o0p and o0n by an npn pair into stages 0 and 1, each stage's total current and common mode fixed; pulse width from rppd into MIM
     - inject bench lock_range, spur, spur_zero_dbc
     - zero-offset feedthrough -51.3 / -48.64 / -51.74 / -44.06 dBc against a -45 dBc budget, spur -32.65 / -34.01 / -32.05 / -33.46 dBc, lock range 0.8175 / 0 / 0.8166 / 0.82 % (ci0); lock_range pending at slow, see S3
   * - L7
     - the stress violations were the benches' own
     - medium
     - controls from ties and inverters on the chip's own vddl and vss, the logic's bridges carried onto the chip's vss and each logic line through a cell's output resistance and wire, refin through 50 ohm referred to vss in every deck, vddl damped, the hv limit stated (3.0 V on every pair, from the kit's card)
     - loop bench stress; window bench stress_window
     - stress in the lock run 0 / 0 / 9 / 0 devices, in the window run 6 / 0 / 16 / 0 (ci0); the bench's own stress is gone (refin and the logic's lines referred to and shaped as on chip); what remains is S5's; pending (stress, stress_window)
   * - L8
     - mismatch samples 1 and 2 failed on self-heating
     - medium
     - every deck that failed so starts from an operating point solved without self-heating
     - ring bench fine_lsb_mismatch, fine_monotonic, samples 1 to 5
     - fine_lsb samples 1 to 5 at tt: 0.01007, 0.0118, 0.01049, 0.01308, 0.01068 %; smallest step 0.0008918, 0.002203, 0.001783, 0.002678, 0.001526 % (ci0); met
   * - L9
     - at a fixed code the ring drifts faster than tracking can follow
     - high
     - iref a PTAT share (1.39 times the core's dVbe/R1) less 10 uA of Vbg/R; the other outputs stay Vbg/R
     - ring bench drift at every corner
     - drift 127.2 / 406.2 / 52.95 / 109.6 ppm/C (ci0); missed at slow, pending (drift); the cause is S2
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
     - fault on a zero or full count and on an end reached twice; the count window as one service (rtl/window.sv)
     - logic bench cases: dead prescaler, words at their ends
     - logic bench 0 failures (ci0); met
   * - L13
     - files named their work items and people, and figures hid their source
     - low
     - cells without opening summaries and figures; one review table; each figure names its run and source
     - read
     - cells and block decks without opening summaries or figures; README, datasheet and this table name each figure's run; built
   * - P1
     - the CPU budget did not close (229 core-minutes in eight jobs)
     - medium
     - the sum by job in doc/cpu_budget.md; ngspice's own operating point first (3 s against 55 s from nodesets on every node) and a power-up start at fast; a four-point DAC map where only a code near 3.2 GHz is needed; ring splits and fixed-code runs read from 4 and 8 ns; the window run one cycle shorter; a sink DAC of 209 devices; the spur chain on a main-ring deck; the model bench's DAC tables cut to 114 points; CI without the main job beside it
     - doc/cpu_budget.md; cpu_s by bench and corner
     - whole run 17,417 CPU s (290.3 core-minutes, three samples that printed none left out; ci) against 12,000; ``make test`` 3189 s on 8 cores; unmet, pending (cpu-budget)
   * - P2
     - a substituted corner lost four rows
     - medium
     - substitute only where a corner's transistor run would take over 30 minutes; a short transistor run in lock keeps the rows
     - loop bench
     - no corner substituted: the transistor lock run at every corner, cpu_s 728 / 790 / 1020 / 864 (ci0)
   * - P3
     - calibration took about 695 us
     - medium
     - the main's final count made in the trim's power state and reused
     - model cal_time, every N
     - cal_time 573.9 / 573.9 / 573.9 / 573.9 us at the worst N (ci); met
   * - P4
     - the stored-offset line failed at the plan's own offset
     - medium
     - rings matched to 0.2 %; fine gain held within 5 % over temperature
     - ring bench d_lsb in samples 1 to 5; model bench d_lsb and fine_gain_change_pct
     - ring bench D 59.12, 158.8, -105.4, -61.37, -74.72 LSB at tt (ci0), against 50 (design); fine gain change 2.943 / 4.158 / 3.684 % at nominal, 2.45 to 9.9 % over the samples (ci0); unmet in the samples, pending (residual)
   * - P5
     - the proportional correction's error was not budgeted
     - medium
     - counts per LSB fitted over the search's counts and the main's final count split at its middle edge, 128 LSB either side of the search's word (rtl/fit.sv, rtl/trim.sv)
     - tests/logic/tb_cal.sv: every +-1 pattern of the fit's ten counts at N = 20 and 31; logic bench patterns
     - worst pattern 2.25 % at N = 20 and 1.45 % at N = 31 in make logic; logic bench patterns within 0.3 % (ci0); met
   * - case 1
     - a stored main/replica offset drifts with the fine gain
     - medium
     - the stored offset times the fine gain's change over temperature budgeted; matching from it
     - model ramps: case1_ppm
     - case1 term 0.8192 / 1.486 / 1.604 ppm at nominal, 49 to 977 ppm over the samples (ci0); unmet in the samples, pending (residual)
   * - case 2
     - the trim can be a whole count wrong in each final count
     - medium
     - both final counts 16,384 cycles
     - model residual after trim
     - built (rtl/trim.sv); residual after trim 0.007629 / 0.01074 / 0.01032 % at nominal (ci0); met
   * - case 3
     - the replica's pull was measured without the mux
     - medium
     - the pull run has the mux and prescaler on the replica; the row takes the odd part of the +-d readings
     - inject bench replica_pull
     - replica_pull not given at any corner (ci0): see S8; pending (replica_pull)
   * - S1
     - the DAC's switch charge lands on its output mirrors' gates (a unary carry moves the locked main's edge)
     - high
     - cross-coupled dummy switches of about 0.43 of each switch's width on the opposite output, driven by the other phase; not built yet
     - window bench window_disturb; a block deck of the code step's charge
     - window_disturb 7.271 / 4.02 / 13.26 / 8.498 ps (ci0); not mended, pending (window_disturb, dac-dummies)
   * - S2
     - drift is cancelled through the tail current, a lever about 450 times weaker than the split
     - high
     - iref back to Vbg/R and a PTAT-minus-constant share steered from ilat to isig with a hot-side term; not built yet
     - ring bench drift at every corner
     - drift 127.2 / 406.2 / 52.95 / 109.6 ppm/C (ci0); not mended, pending (drift, drift-share)
   * - S3
     - injection strength follows ib and the pulse width lv delay, not the tail and a fixed time
     - high
     - the injection a copy of the ring's own tail; the width from an rppd-MIM delay with a sharp threshold, trimmed by pw; not built yet
     - inject bench lock_range, spur and the transfer slope at every corner
     - lock_range 0.8175 / 0 / 0.8166 / 0.82 %, spur -32.65 / -34.01 / -32.05 / -33.46 dBc (ci0); not mended, pending (lock_range, spur, injection-tail-copy)
   * - S4
     - the range will not survive extraction (range_high at slow 1.21 x 3.2 GHz with 6 to 10 fF wire estimates)
     - high
     - a 2 x 2 floorplan, 20 to 30 fF wire estimates on every ring output, the delay capacitors sized for 25 % over 3.2 GHz at slow, a band bit of delay capacitance where the split falls short; not built yet
     - ring bench range_high and range_low with the new estimates; the extracted ring
     - range_high 4.523 / 3.994 / 5.016 / 4.076 GHz with the present 6 to 10 fF estimates (ci0); not mended, pending (range-for-layout)
   * - S5
     - lv nodes overshoot 1.32 V at fast through Cgd, and the powered-down replica's tails float
     - high
     - a gentler reference-buffer taper and smaller pulse-generator last stages or 10 to 20 fF of cap_cmim on the kicked nodes; the ring's cascode bias gated by enb; not built yet
     - loop bench stress, window bench stress_window
     - stress 0 / 0 / 9 / 0, stress_window 6 / 0 / 16 / 0 devices (ci0); not mended, pending (stress, stress_window, stress-edges)
   * - S6
     - the DAC's fine gate line takes about 120 us to settle at power-up
     - medium
     - a follower drives the line, with a start-up boost and a weak diode on vfn; BIAS_SETTLE 3000 cycles (30 us)
     - model bench: benches/dac_powerup.sp at every corner (dac_settle), calall from reset on it (cal_reset)
     - dac_settle 13.28 / 15.06 / 11.07 / 21.6 us, no N halts, cal_time 573.9 us at every corner (ci); met
   * - S7
     - lock_range judged the distance left after four or five pulses, not lock
     - medium
     - each rung judged by decay_lock: every move at most 0.9 of the one before over nine pulses (0.6 %) or eight (0.8 %), no move of half a period, under 10 ps left, moves under 0.5 ps counted as the readout's scatter; the ladder climbs while both sides hold and gives the smaller measured offset of the last rung held
     - inject bench lock_range at every corner; tests/measure/test_inject_lock.py (a sine transfer 0.01 % short of the rung fails it, a decay of 0.66 a pulse with 6.5 ps left passes, the slow corner's converged and slipping rungs)
     - lock_range 0.8175 / 0 / 0.8166 / 0.82 % (ci0); met at tt, fast and cold, pending at slow (lock_range), where the -0.62 % rung slips
   * - S8
     - replica_pull was read below its own resolution (one 10 ns period at a 12.5 ps step)
     - medium
     - eight one-period readings in a mirrored order with cubic crossings, fitted as levels and a drift; the resolution printed (a synthetic clock at the run's own time points) and the readings' spread about the fit; the replica's offset from the main printed at each d; the row given only where both resolve 10 ppm
     - inject bench replica_pull at every corner; tests/measure/test_pull.py (a factor of 2 in the odd part fails; a clean clock reads within 10 ppm a 10 ns window)
     - not given at any corner: the readings scatter 90 / 13 / 160 / 85 ppm about their fit while the reading itself resolves 0.234 / 0.129 / 0.326 / 0.221 ppm (ci0); pending (replica_pull)
   * - S9
     - the spur's and the rungs' measured offsets were printed but not used
     - medium
     - each segment's offset taken from the ring's own periods between pulses in the same run; the spur moved from that offset to the row's by the sawtooth law (within 25 % of it, else no figure), both figures printed; the rungs judged at their measured offsets
     - spur, spur_stretch_goal and lock_range at every corner; tests/measure/test_spur.py (a spur read at 0.05 or 0.07 % and moved matches the 0.06 % figure within 0.05 dB)
     - spur -32.65 / -34.01 / -32.05 / -33.46 dBc, as read -32.31 / -34.03 / -31.57 / -33.45 dBc (ci0); met; spur_stretch_goal -39.68 / -40.42 / -39.34 / -37.89 dBc (ci0, a stretch row)
   * - S10
     - out_swing was measured with no 100 fF load, over ten cycles against node 0
     - medium
     - 100 fF on each output to the chip's vss in the loop and window decks; the swing read cycle by cycle (edges.output_swing), single-ended and differential, against the chip's vss, over the ten reference periods before the code step
     - loop bench out_swing at every corner; tests/measure/test_swing.py
     - out_swing 403.7 / 391.3 / 412.8 / 373.8 mV single-ended, 804.9 / 781.3 / 827.1 / 746.3 mV differential (ci0); met
   * - S11
     - power was a mean over time points, and the logic's share a fixed 0.36 mW
     - medium
     - supply currents averaged by a time integral (measure.time_mean); the logic's share estimated from its netlist synthesised to the kit's typical cells (benches/logic_power.py: pin and wire capacitance at a stated activity, the flip-flops' internal clock energy and leakage), named as an estimate
     - window bench power at tt; tests/measure/test_swing.py (uneven steps) and test_logic_power.py
     - power at tt 35.54 mW with the logic's estimate 3.809 mW from 8686 cells and 1008 flip-flops (ci0); met
   * - S12
     - the range rows came from rings fed by ideal currents through an unchecked superposition
     - medium
     - range_low and range_high read on both rings fed by the real DAC and bias at the extreme codes; the map's error against those runs printed (super_err_lsb) and bounded by the project's row superposition (1 LSB); the ring decks' controls through 1 k ties to the chip's rails
     - ring bench at every corner; tests/measure/test_tuning.py and test_maps.py
     - range_low 1.652 / 1.512 / 1.822 / 1.552 GHz, range_high 4.523 / 3.994 / 5.016 / 4.076 GHz on the real DAC; super_err_lsb 1.661 / 3.123 / 1.759 / 3.329 LSB (ci0); range met, superposition pending
   * - S13
     - a dead prescaler walks both words to their end with no FAULT
     - high
     - FAULT on a count of zero or full scale in the window service (rtl/window.sv)
     - logic bench: dead prescaler
     - logic bench 0 failures (ci0); met
   * - S14
     - a word at its end is silent, and the main's word is clipped
     - high
     - end flags on the stepped word and on the main's word before clipping, into the lock detector and FAULT (rtl/track.sv)
     - logic bench: words at their ends, both words
     - logic bench 0 failures (ci0); met
   * - S15
     - a new N or a disable restarts nothing
     - high
     - the reset and power sequencer restarts from any phase (rtl/seq.sv)
     - logic bench: a new N and a disable in each phase
     - logic bench 0 failures (ci0); met
   * - S16
     - the window's length and its target are latched at different times
     - medium
     - one request register latching ring, injection, settle, length and target together (rtl/window.sv)
     - tests/logic/tb_window.sv; logic bench
     - met in make logic and the logic bench (ci0)
   * - S17
     - a request in the cycle the idle state takes the last one is lost
     - medium
     - a request and acknowledge handshake, the set winning over the clear (rtl/window.sv, rtl/track.sv)
     - tests/logic/tb_window.sv, tb_track.sv
     - met in make logic (ci0)
   * - S18
     - the tracking window is not a multiple of 32 cycles
     - medium
     - a tracking window of 9,984 cycles (rtl/track.sv)
     - logic bench: tracking at N = 21 and 31 with a locked ring moves nothing
     - logic bench 0 failures (ci0); met
   * - S19
     - ld rises with the DAC lines, band one edge earlier, and the lines reset to word 0
     - medium
     - band and the lines from one bank of flip-flops on one edge (rtl/codes.sv), ld removed, the lines reset to the split of word 2048, the words read back from the lines
     - logic tests
     - built; tests/logic/tb_codes.sv passes in make logic
   * - S20
     - every deck runs npn13G2 with self-heating off, and its rise is not estimated
     - medium
     - each ring device's rise (rth times its power) in the datasheet; one ring run with self-heating on from the operating point without it; the model's temperature the junction's; not built yet
     - ring bench at tt; datasheet
     - not built (pending self-heating)
   * - S21
     - the lock row's quarter-period error was applied after four acquisition injections, not at the first
     - medium
     - a free run of the lock deck finds the locked phase from three probe injections; the lock run's first reference edge lies on that run's identical trajectory where the main's edge phase is a quarter period below it; settle counted from the first injection (start_err printed)
     - loop bench lock, lock_tt, lock_hold at every corner; tests/measure/test_lock.py (geometric_final)
     - phase error at the first injection -0.251 / -0.251 / -0.250 / -0.250 of an output period, settle 2 / 4 / 2 / 2, hold 33 / 31 / 33 / 33 (ci0); met
   * - S22
     - make, the main job, failed on a fresh clone because the model rows are not measured yet
     - low
     - the main job reads signoff's row lines (benches/main_job.py): the lock rows must be met, every other row met or pending; make lock-full the same at each corner
     - make in a fresh clone; tests/measure/test_main_job.py
     - make in the CI run's clean clone: lock at tt met, model_code_step at tt printed as pending (ci0); met there. CI no longer runs make, whose lock rows the sign-off run's loop bench at tt holds (lock at tt 2 cycles, ci); make not run on the present commit
   * - S23
     - the window bench at fast ran close to its time-out (a start rejected only after its whole transient)
     - high
     - ngspice's pseudo-transient fallback switched off in every deck but the power-up (common.no_fallback), so a failed operating point ends before its transient, each start bounded by its iteration counts; the bias cell's own state tried before the power-up; the working start kept for the deck's later runs
     - CPU time by bench and corner in make test; window at fast; tests/measure/test_opstart.py
     - window cpu_s 535 / 537 / 817 / 653 against 1800 (ci0); met
   * - S24
     - the reference current spreads up to +47 % over the mismatch samples
     - medium
     - no current copied through a small npn's Vbe; iref from Vbg/R through large MOS mirrors; the ring bench prints the total's spread; not built yet
     - ring bench, samples 1 to 5 at tt
     - not mended, pending (reference-spread)
   * - S25
     - the replica's dummy output load was two ideal 100 fF capacitors, not the kit's devices
     - low
     - cap_cmim 8.1 x 8.1 um (about 100 fF) each, to vssr as before
     - every whole-top deck of the sign-off run
     - mended; the whole-top rows run on it (ci)
   * - P6
     - the fine search's windows sum to about 2.5 times the last (100 to 116 us, not 80)
     - medium
     - calibration time restated (547 to 563 us, and 10 us more with BIAS_SETTLE at 30 us)
     - model cal_time
     - cal_time 573.9 / 573.9 / 573.9 / 573.9 us (ci); met
   * - P7
     - the replica's first trim window of 256 cycles is too short for its 1 % step
     - medium
     - the replica's first trim window 320 cycles (rtl/trim.sv)
     - logic bench; model residual after trim
     - residual after trim 0.007629 / 0.01074 / 0.01032 % at nominal (ci0); met
   * - P8
     - the counter counts both edges, so a locked main reads N x W / 16
     - medium
     - the lock detector's target N x W / 16 (rtl/lock_det.sv)
     - logic bench: odd N lock detection
     - logic bench 0 failures (ci0); met
   * - P9
     - about 19 model jobs of six ramps each would add 42 to 66 core-minutes
     - medium
     - the model skips quiet cycles (89 %), shown exact against a run without skipping; the ring fitted from four splits at three temperatures
     - tests/model/skip_exact.sh in make test; model bench cycles_per_cpu_s and cpu_s
     - skip exact in four runs; 1.886e+06 / 1.884e+06 / 1.867e+06 cycles a CPU second (the least over the runs), model bench cpu_s 446 / 477 / 511 / 462 at nominal (ci0); built
   * - P10
     - the drift share adds a main-to-replica offset that moves with temperature
     - medium
     - copies matched to 0.06 % or the share inside the ring cell; a 40 ppm budget line
     - model residual with both rings' DAC currents at three temperatures
     - the drift share is not built (pending drift-share); the model bench reads both rings' DAC tables at three temperatures with each sample's mismatch, and the residual over the samples misses (ci0; pending residual)
   * - P11
     - the lock detector cannot see fewer than 16 slips a window
     - medium
     - a 640-cycle lock window (rtl/lock_det.sv)
     - logic bench
     - logic bench 0 failures (ci0); met; the datasheet states the slip rate detected
   * - P12
     - the trim's budget left out the replica's correction and a rounding
     - medium
     - D from the two final counts with one gain, 4 fraction bits, rounded once (rtl/trim.sv)
     - model residual after trim
     - residual after trim 0.007629 / 0.01074 / 0.01032 % at nominal (ci0); met
   * - P13
     - nothing checks skew between the DAC's lines once the strobe is dropped
     - medium
     - the lines within 20 ps of each other from one flip-flop bank, the spread from the flow carried by the window bench's bridges, or a strobe that retimes them
     - window bench; flow
     - not built (pending dac-dummies)
   * - P14
     - 25 % at slow's top needs more tuning than the split gives
     - medium
     - the margin budget in the tuning budget; a band bit that switches delay capacitance
     - ring bench range at every corner
     - not built (pending range-for-layout)
