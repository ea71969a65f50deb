# CPU budget of the sign-off run

The whole `signoff run` must stay within 200 core-minutes (12,000 CPU s), with no bench at one
corner over 30 minutes, so that CI lands on a 2-core machine within its 120 minutes. This page sums
the runs by job and sets the measured figures beside them. CPU seconds are each bench's own figure
cpu_s (the sum over its ngspice runs and the logic's Verilator build, one thread each), from the
run named in doc/design_review.rst (RUNS), with eight or more jobs sharing eight cores.

## Rates

The device evaluations set the cost. In a hand run of the lock deck at tt, cut to 10 ns and run
alone, ngspice spent 80 % of its time loading the devices (3.3 ms a Newton iteration for the
whole top), took 4.4 iterations a time point and held the 12.5 ps step, 1.45 CPU s a simulated ns;
with eight jobs on eight cores the same deck ran at about 1.9. Options that loosen Newton's
tolerances (abstol 1e-10, vntol 1e-5, reltol 2e-3, gear) moved the iteration count by under 4 %.
Around each reference edge the CMOS edges of the reference buffer and pulse generator cut the step:
in a 30 ns window run 1147 of 2761 steps were under 12 ps. The kit's rppd is an r3_cmc device with
its own thermal node and costs about as much as a transistor.

Operating points cost as much as their start. From nodesets on the whole top's 945 named nodes each
Newton iteration cost about ten times as much as from ngspice's own start: the lock deck at tt took
55 s from its calibration's nodesets and 3 s from ngspice's own start, to one solution. Every
transistor deck now tries ngspice's own start first, checked against the bias cell's own
solution. At fast that start fails in every whole-top deck, and a power-up (ngspice's
pseudo-transient operating point over 2 us) followed by Newton from its state converged where the
other starts failed; a start that fails from nodesets on every node can cost several minutes.

## Sum

| bench | runs a corner | simulated ns | measured CPU s, tt / slow / fast / cold |
|---|---|---|---|
| ring | DAC map (46 operating points), 12 split points of 8 ns on the rings alone, 4 fixed-code runs of 14 ns with bias, DAC, rings and mux | 96 + 56 | 326 / 551 / 384 / 371 |
| ring, mismatch samples 1 to 5 at tt | DAC map, 7 split points | 56 | 158, 156, 160, 158, 146 |
| inject | 4-point DAC map, 4 split points of 8 ns, calibration and chain on the main-ring deck (about 420 ns), pull on the whole top (about 70 ns) | 32 + 490 | 758 / 753 / 1081 / 895 |
| loop | 4-point DAC map, 4 split points of 8 ns, calibration 18 ns, lock run 459 ns (whole top) | 32 + 477 | 1337 / 1056 / 1357 / 1218 |
| window | 4-point DAC map, 4 split points of 8 ns, calibration 18 ns, window run 325 ns (whole top, logic under Verilator) | 32 + 343 | 994 / 1044 / 2346 / 1058 |
| total | 21 jobs | | total 16307 s = 272 core-minutes |

The run before these changes (the CI run of commit 11ad4e5) took 13,793 CPU s. cpu_s moves with
the machine's load, because the runs share the memory bus: a second clean-clone run of one commit,
with every figure the same, took 13,204 CPU s, and in the clean-clone run of commit 1a9a617, with
two more ngspice runs of a block study beside its eight jobs, the loop bench took 1218 / 1104 /
1328 CPU s at tt / slow / cold and the window bench 1135 s at tt, against 910 s and 884 s for the
loop at tt and slow and 804 s for the window at tt in single-bench `signoff sim` runs of commits
acb298c, b6ee383 and 1a9a617, three to six jobs at a time. A 2-core machine runs two jobs at a
time.

What the sum holds, and what would cut it further: the lock and window runs carry the whole top for
459 and 325 ns at every corner and take about two thirds of it; their length is set by the lock
rows (a lead-in, 15 + 20 injections and the code step) and by the tracking step's sequence. A
reference buffer and pulse generator with gentler edges would let the step grow around each
reference edge; operating-point starts that do not fail at fast would save up to a few minutes a
bench there. In the run named above the window bench at fast took 2346 CPU s, over the 30 minutes
allowed a bench at one corner: its calibration's start failed for the window deck, and so did the
power-up and two more starts, before 1 nS on every node converged.
