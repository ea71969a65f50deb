# CPU budget of the sign-off run

The whole `signoff run` must stay within 200 core-minutes (12,000 CPU s), with no bench at one
corner over 30 minutes, so that CI lands on a 2-core machine within its 120 minutes. This page sums
the runs by job and sets the measured figures beside them. CPU seconds are each bench's own figure
cpu_s (the sum over its ngspice runs, the logic's Verilator build and its synthesis for the power
estimate, one thread each), from the CI run named under Sum, with the sign-off run's jobs sharing
eight cores.

## Rates

The device evaluations set the cost. In a hand run of the lock deck at tt, cut to 10 ns and run
alone, ngspice spent 80 % of its time loading the devices (3.3 ms a Newton iteration for the
whole top), took 4.4 iterations a time point and held the 12.5 ps step, 1.45 CPU s a simulated ns;
with eight jobs on eight cores the same deck runs at about 1.9. Options that loosen Newton's
tolerances (abstol 1e-10, vntol 1e-5, reltol 2e-3, gear) moved the iteration count by under 4 %.
Around each reference edge the CMOS edges of the reference buffer and pulse generator cut the step:
in a 30 ns window run 1147 of 2761 steps were under 12 ps. The kit's rppd is an r3_cmc device with
its own thermal node and costs about as much as a transistor.

Operating points cost as much as their start, and a start that fails now costs its operating
point alone. Every deck but the power-up switches off ngspice's pseudo-transient fallback, so an
operating point that Newton, gmin and source stepping cannot find ends before the transient; before,
such a start at fast ran the whole window transient before the bench rejected it (3,824 CPU s for
that bench in the CI run of commit 5d03257). Each deck tries ngspice's own start, then the start
that served the deck before it, the bias cell's own state, the power-up and the remaining options;
in the loop bench at tt the free run's own start failed in 11 s and its power-up in 36 s, and the
bias cell's state converged in 3 s (signoff sim of commit 37caafe, schematic).

## Sum

From the CI run of commit eb15c1d (`.ci/run` on a clean clone, SIGNOFF OPEN, `make test` in 3189 s
of wall time on 8 cores, of which the planted faults 699 s).

| bench | runs a corner | measured CPU s, tt / slow / fast / cold | bench total |
|---|---|---|---|
| ring | DAC map (56 operating points), 12 split points of 8 ns on the rings alone, 4 fixed-code runs of 14 ns and 2 range runs of 12 ns with bias, DAC, rings and mux | 282 / 348 / 360 / 344 | |
| ring, mismatch samples 1 to 5 at tt | DAC map, 7 split points | 136, 131, 132, 134, 131 | 1998 |
| inject | 4-point DAC map, 4 split points of 8 ns, calibration 21 ns and chain 552 ns on the main-ring deck, pull on the whole top 102 ns | 694 / 720 / 1012 / 793 | 3219 |
| loop | 4-point DAC map, 4 split points of 8 ns, calibration 18 ns, free run with probes 33 ns, lock run 417 ns (whole top), two transfer-function runs, the settling run of 100 ns, the model's step run | 886 / 913 / 1128 / 983 | 3910 |
| window | 4-point DAC map, 4 split points of 8 ns, calibration 18 ns, window run 325 ns (whole top, logic under Verilator) | 541 / 547 / 781 / 654 | 2522 |
| model | DAC tables at three temperatures (114 operating points: the full-scale word solved in bands 0, 8 and 15, the other bands' fitted), the pushing points in a deck of their own, 14 ring transients of 8 ns, two transfer-function runs, the prescaler 16 ns, the DAC's power-up over 100 us, the C++ model (calibration at every N, six ramps, ripple, about 70 s), the jitter estimate (about 140 s) | 459 / 485 / 527 / 491 | |
| model, mismatch samples 1 to 5 at tt / slow / fast | as nominal with one transfer-function run, no pushing, ripple or jitter estimate | 444, 295, 312, 329, 307 / 276, 320, 316, 178, 293 / not printed, not printed, 359, not printed, 337 | 5728 |
| logic | the closed-loop cases around the model (99) and the Icarus reset test | 38.9 | 38.9 |
| total | 41 jobs | | 17417 s = 290.3 core-minutes |

Three sample jobs stopped at a failed operating point before printing their CPU. The three planted
faults ran after the sign-off run: the ring bench at tt and the model bench's fit and calibration
at tt, each on a clean and on a planted copy, and the logic bench. CI no longer runs the main job
beside them. The dearest bench at one corner was the loop at fast, 1128 CPU s against 1800. On a
2-core machine the sign-off run alone would take about 146 minutes, over CI's 120: CI lands on
8 cores, and on a 2-core machine it would not.

Attempts at the sum, each in a CI run: 21,712 CPU s (commit 29d647f); a sink DAC of 209 devices
and leaner inject runs, 13,793 s (11ad4e5); 16,307 s (2acba76, with starts at fast that failed
only after their whole transient); the fallback switched off, the acquisition injections and
lead-in of the lock run replaced by a free run with three probes, and the inject bench's longer
rungs and pull readings, 12,410 s (e690a0b); with the window bench's reference edges moved and
every other bench the same, 14,435 s (091b102), the spread being the machine's load. With the model
and logic benches added, 16568 s (0ccfca9): the model bench alone took 6603 s, of
which the DAC's DC tables are the largest part. With the DAC's power-up run added to every model
job, its tables cut from 168 to 114 points, and the starts at fast that the DAC's fine-line
follower needed (the inject bench's pull deck at fast reaches its last start), 17,417 s (eb15c1d). What would cut it further: the lock and window runs
carry the whole top for 417 and 325 ns at every corner; the model bench's DAC tables could come from
one DC solution per temperature and the superposition of its switches' currents, as the ring bench's
DAC map does at one temperature; gentler reference-buffer and pulse-generator edges would let the
step grow around each reference edge.

The DAC's DC points cost about 90 Newton iterations each whether they are solved as operating
points of their own or as a DC sweep from the point before (a sweep of six codes took 527
iterations), about 1.7 CPU s a point with the machine loaded. With a 1 nS shunt on every node a
point took 22 iterations, but the shunt moved the port currents by 0.6 % and a code step by 16 %.
