# CPU budget of the sign-off run

The whole `signoff run` must stay within 200 core-minutes (12,000 CPU s), with no bench at one
corner over 30 minutes, so that CI lands on a 2-core machine within its 120 minutes. This page sums
the runs by job and sets the measured figures beside them. CPU seconds are each bench's own figure
cpu_s (the sum over its ngspice runs, one thread each), from the run named in doc/design_review.rst
(RUNS), with eight or more jobs sharing eight cores.

## Rates

The device evaluations set the cost: at tt a whole-top Newton iteration took 27.5 ms with the
first DAC (357 hv MOS) and 15.2 ms with ideal currents in the DAC's place, in a copy of the lock
deck cut to 5 ns (ngspice's own load-time count). With 12.5 ps steps and about 3.3 iterations a
step, that first DAC took 1.8 of 3.2 CPU s a simulated ns. The sink DAC (209 devices) brought the
same copy to 1.5 CPU s a ns on a busier machine. The kit's rppd is an r3_cmc device with its own
thermal node and costs about as much as a transistor, so the 124 resistors of the top count with
the 640 transistors. The stress measures of the lock and window runs cost about 9 s a run. A
whole-top operating point costs 15 to 50 s, and a start that fails costs as much again; at fast
the first two starts fail in most decks. The corner factors are about 1.0 at slow, 1.2 at fast
and 1.0 at cold.

## Sum

| bench | runs a corner | simulated ns | measured CPU s, tt / slow / fast / cold |
|---|---|---|---|
| ring | DAC map (45 operating points), 12 split points of 11 ns on the rings alone, 4 fixed-code runs of 18 ns with bias, DAC, rings and mux | 132 + 72 | 349 / 384 / 385 / 369 |
| ring, mismatch samples 1 to 5 at tt | DAC map, 7 split points | 77 | 125, 128, 136, 130, 154 |
| inject | 4-point DAC map, 5 split points, calibration and chain on the main-ring deck (about 420 ns), pull on the whole top (about 70 ns) | 55 + 490 | 694 / 690 / 948 / 703 |
| loop | DAC map, 5 split points, calibration 18 ns, lock run 459 ns (whole top) | 55 + 477 | 1034 / 1056 / 1227 / 1070 |
| window | DAC map, 5 split points, calibration 18 ns, window run 335 ns (whole top, logic under Verilator) | 55 + 353 | 1012 / 1030 / 1180 / 987 |
| total | 21 jobs | | total 13793 s = 230 core-minutes |

A second clean-clone CI run of commit a1ca7aa, with every figure the same, took 13,204 CPU s
(220 core-minutes): cpu_s moves by several percent with the machine's load.

The sum does not close. The lock and window runs carry the whole top for 459 and 335 ns at every
corner and take about two thirds of it; their length is set by the lock rows (a lead-in, 15 + 20
injections and the code step) and by the tracking step's sequence. What would close it, in order
of yield: one DAC map and split law a corner shared by the benches (about 100 s a job, which the
sign-off's rule that benches share no results forbids), the spur chain's +-0.03 and +-0.8 % rungs
(about 270 s a corner, but the stretch row reads the first), a prescaler and replica ring that cost
less while powered down, and operating-point starts that do not fail at fast. Until then the row
stays open in signoff/pending (cpu-budget).
