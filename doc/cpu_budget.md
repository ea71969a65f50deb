# CPU budget of the sign-off run

The whole `signoff run` must stay within 200 core-minutes, with no bench at one corner over 30
minutes, so that CI lands on a 2-core machine within its 120 minutes. This page sums the planned
runs on paper and sets the measured figures beside them. CPU seconds are each bench's own figure
cpu_s (the sum over its ngspice runs, one thread each); the measured column comes from the run
named in doc/design_review.rst (RUNS), with eight or more jobs sharing eight cores.

## Rates

One simulated nanosecond of the whole top (bias, DAC, both rings, pulse generator, reference
buffer, mux, prescaler, output buffers, 12.5 ps maximum step, trap, KLU) costs 2.9 to 3.3 CPU
seconds at tt. The step is the maximum step throughout, at 4.5 Newton iterations a step; neither
tolerances nor the integration method moved the iteration count by more than 10 %. By elimination
in a 4 ns deck at tt, the DAC's 357 hv MOS cost about 45 % of the time, the replica ring 20 % and
the mux with the prescaler 16 %. The corner factors are about 0.92 at slow, 1.3 at fast and 1.2 at
cold. Co-simulation itself is cheap: a deck of the logic alone over 1.3 us costs 10.2 s with Icarus,
2.9 s with Verilator and 1.6 s with static levels, so the window bench runs the logic under
Verilator; what made the first loop's co-simulated run dearer was its active replica path, not
the logic.

## Sum

| bench | runs a corner | simulated ns | CPU s at tt, plan | measured tt / slow / fast / cold |
|---|---|---|---|---|
| ring | DAC map (45 operating points), 12 split points of 11 ns on the rings alone, 4 fixed-code runs of 18 ns with bias and DAC | 132 + 72 | 400 | 467 / 514 / 474 / 489 |
| ring, mismatch samples 1 to 5 at tt | DAC map, 9 split points, each from its own operating point | 99 | 250 each | 248, 245, 240, 246, 272 |
| inject | DAC map, split law, calibration 18 ns, chain 322 ns, pull 108 ns (whole top) | 448 | 1300 | 1308 / 1417 / 1721 / 1446 |
| loop | DAC map, split law, calibration 18 ns, lock run 489 ns (whole top) | 507 | 1500 | 1281 / 1419 / 1812 / 1493 |
| window | DAC map, split law, calibration 18 ns, window run 334 ns (whole top, logic under Verilator) | 352 | 1200 | 1565 / 1630 / 1877 / 1547 |
| total | 21 jobs | | about 20,000 s, 330 core-minutes | total 21712 s = 362 core-minutes |

The sum does not close: about 330 core-minutes against 200. The loop bench's lock run at fast is
near the 30-minute line by itself. What would close it, in order of yield: a leaner DAC (its
devices cost almost half of every whole-top nanosecond, and the DAC with retiming latches held
aside in this release would triple them), the spur chain and the pull run on the main ring's own
blocks rather than the whole top, fewer acquisition cycles before the loop's quarter-period step,
and one DAC map shared by the decks of a bench. Until then the row stays open in signoff/pending
(cpu-budget), and CI fits this 8-core machine (its wall time is in README.md) but not a 2-core one.
