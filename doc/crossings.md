# Crossings of the specification's ranges

The locked corners pair each process with one set of conditions: slow transistors hot at the low
supplies (slow), fast transistors cold at the high supplies (fast), and slow transistors cold at the
low supplies (cold). The specification's ranges (vcc 2.375 to 2.625 V, vddl 1.14 to 1.26 V, -40 to
125 C) allow the crossings below as well, and resistors and capacitors can sit at either extreme
whatever the transistors do. The four crossings are defined in
signoff/crossings/chetrack_crossings.toml, which includes signoff/chetrack.toml whole (and with it
the locked limits) and adds only these corners. CI runs the configurations at the top of signoff/
alone, so it does not run them.

| corner | process | vcc (V) | vddl (V) | temperature (C) | res, cap | hbt |
|---|---|---|---|---|---|---|
| slow_cold_high | ss | 2.625 | 1.26 | -40 | wcs | wcs |
| fast_hot_low | ff | 2.375 | 1.14 | 125 | bcs | bcs |
| slow_fast_passives | ss | 2.375 | 1.14 | 125 | bcs | wcs |
| fast_slow_passives | ff | 2.625 | 1.26 | -40 | wcs | bcs |

The HBT is a transistor, so it follows its process in every crossing. The last two are the locked
slow and fast corners with the other extreme's passives.

## Runs

`make crossings` runs each block's shortest bench at each crossing, two runs at a time: the ring
bench (ring, DAC, bias, mux), the inject bench (pulse generator, reference buffer) and the loop
bench (prescaler, output buffer). Each run is

    signoff sim signoff/crossings/chetrack_crossings.toml BENCH --corner CORNER --samples 0 --out build/crossings/BENCH/CORNER

with its output in build/crossings/BENCH-CORNER.log. The target prints every row and fails while a
row is missed or not measured. The option --samples 0 leaves out fine_lsb_mismatch and
fine_monotonic, whose mismatch samples the typical corner judges. Every figure on this page comes
from these runs of commit d711c5e, whose cells and benches are those of commit 7bbe07e, on the
schematic with estimated wire capacitances, with two runs and other workers' jobs sharing eight
cores. The rings' and the DAC's mirrors were enlarged for matching after these runs (doc/failures.md,
Ring), and the crossings have not been run again on those cells.

| bench | corner | cpu_s | rows missed or not measured |
|---|---|---|---|
| ring | slow_cold_high | 525.0 | superposition |
| ring | fast_hot_low | 507.7 | drift, superposition |
| ring | slow_fast_passives | 557.0 | drift, superposition |
| ring | fast_slow_passives | 518.1 | superposition |
| inject | slow_cold_high | 905.6 | replica_pull not given |
| inject | fast_hot_low | not printed | every row: the chain transient failed from all eight starts |
| inject | slow_fast_passives | 625.8 | lock_range, replica_pull not given |
| inject | fast_slow_passives | 645.0 | replica_pull not given |
| loop | slow_cold_high | 679.1 | stress; model_phase_step and model_code_step not built |
| loop | fast_hot_low | 647.3 | model_phase_step and model_code_step not built; lock tested from -0.166 of a period |
| loop | slow_fast_passives | 545.6 | model_phase_step and model_code_step not built |
| loop | fast_slow_passives | 1029.0 | stress; model_phase_step and model_code_step not built |

The stretch rows (spur_stretch, spur_stretch_goal) gate nothing and are left out of the last
column. The eleven runs that printed cpu_s took 7,185 CPU s together; the inject run at
fast_hot_low printed none.

## Ring bench

| row | limit | slow_cold_high / fast_hot_low / slow_fast_passives / fast_slow_passives |
|---|---|---|
| range_low (GHz) | <= 2.0 | 1.634 / 1.851 / 1.910 / 1.578 |
| range_high (GHz) | >= 3.2 | 3.959 / 4.732 / 4.532 / 4.085 |
| band_overlap (%) | >= 0.5 | 10.51 / 11.02 / 10.25 / 11.20 |
| fine_lsb (%) | <= 0.02 | 0.007329 / 0.008034 / 0.007291 / 0.008302 |
| drift (ppm/C) | <= 150 | 78.07 / 296.4 / 343.8 / 18.59 |
| pushing (ppm/mV) | <= 10 | 4.953 / 9.779 / 8.969 / 0.4168 |
| superposition (LSB, the project's own bound) | <= 1 | 2.458 / 3.548 / 5.544 / 2.175 |
| DAC total I_T (uA) | | 125.5 / 322.7 / 300.3 / 132.2 |
| ring swing (mV) | | 172.9 / 367.1 / 337.6 / 183.1 |
| drift, signed (ppm/C) | | +78.07 / -296.4 / -343.8 / +18.59 |
| pushing, signed (ppm/mV) | | +4.953 / -9.779 / -8.969 / +0.4168 |

The range, overlap and fine step hold at every crossing with the margins of the locked corners.
The bias's reference moves most at the crossings: I_T, eight times iref, runs from 125 uA cold with
wcs passives to 323 uA hot with bcs passives, against 201 uA in the ring bench at tt (make fault-ring-check on commit cf4685a), and the rings'
swing follows it.

## Inject bench

| row | limit | slow_cold_high / fast_hot_low / slow_fast_passives / fast_slow_passives |
|---|---|---|
| lock_range (%) | >= 0.6 | 0.8143 / not measured / 0 / 0.8152 |
| spur at 0.06 %, moved by the sawtooth law (dBc) | <= -32 | -32.36 / not measured / -33.27 / -33.91 |
| spur as read (dBc) | | -31.58 / not measured / -33.13 / -34.37 |
| zero-offset feedthrough (dBc) | | -44.96 / not measured / -52.12 / -49.47 |
| spur_stretch_goal at 0.03 % (dBc, stretch) | <= -38 | -37.50 / not measured / -36.79 / -39.42 |
| replica_pull (ppm) | <= 50 | not given: readings scatter 36.1 / not measured / 88.1 / 22.4 |

## Loop bench

| row | limit | slow_cold_high / fast_hot_low / slow_fast_passives / fast_slow_passives |
|---|---|---|
| preset offset of the lock run (%) | 0.15 | 0.1504 / 0.1314 / 0.1405 / 0.1455 |
| phase error at the first injection (output periods) | -0.25 | -0.250 / -0.166 / -0.252 / -0.252 |
| lock: settle_cycles | <= 15 | 2 / 5 / 4 / 2 |
| lock_hold (cycles) | >= 20 | 33 / 30 / 31 / 33 |
| out_swing, smallest cycle (mV) | >= 300 | 395.2 / 408.3 / 394.6 / 412.1 |
| stress, lock run (devices) | 0 | 19 / 0 / 0 / 12 |
| closest device to its limit (V past it) | | +0.050 / -0.112 / -0.083 / +0.040 |

The rows lock and lock_tt read the same figure; the model rows (model_phase_step,
model_code_step) wait for the model, as at every corner (signoff/pending).

## Misses and their causes

**drift at the hot crossings.** The main at its fixed code near 3.2 GHz slows by 296 ppm/C at
fast_hot_low (3.2239 GHz at 100 C, 3.2002 GHz at 125 C) and by 344 ppm/C at slow_fast_passives
(3.2276 and 3.2001 GHz). The locked slow corner misses the same row in the same direction, and the
cold crossings meet it, so the miss follows the temperature and not the process or the passives.
The cause is the one listed for slow (doc/failures.md, Bias): the ring slows steeply above 100 C,
and the PTAT share of iref acts through the total current, where d ln f / d ln I is smallest. At
these two crossings iref is at its largest (38 and 40 uA), so the share buys the least there. The
mend is the split-steered temperature share listed as drift-share, not built.

**pushing near its limit at the hot crossings.** The row is met, by 2 % at fast_hot_low (-9.78
ppm/mV) and 10 % at slow_fast_passives (-8.97 ppm/mV), against +0.42 to +4.95 ppm/mV at the cold
crossings. In the fixed-code deck's operating point at both hot crossings the tail cascodes' base
line vcb (1.423 and 1.464 V) sits 0.13 and 0.16 V above the signal pairs' common emitter es1
(1.296 and 1.299 V), so each signal-tail cascode's collector-base junction is forward biased; at
the cold crossings it is within 0.09 V of zero. vcb is a shunt's Vgs plus a copy of ib across
28 k, referred to vss, while es1 sits a load drop and a Vbe below vcc, so the two meet at the low
supply, the more so with the large tail currents of these two crossings. That the pushing comes
from this is not shown.

**lock_range at slow_fast_passives.** The +0.62 % rung locks, but on the -0.62 % rung the main's
edge phase walks from 8 to 389 ps over its nine pulses, more than one output period, and on the
+0.82 % rung it walks from 203 to -140 ps with moves growing to 123 ps. No rung pair holds, and the
row reads 0. The locked slow corner misses the row the same way (its -0.62 % rung slips a cycle),
and slow_cold_high locks every rung, so this miss also follows the temperature on slow
transistors. The mend is the injection copied from the ring's own tail (injection-tail-copy), not
built.

**inject at fast_hot_low.** The chain transient (552 ns of the main with the reference and pulse
generator) failed from every start the bench has: ngspice's own, the bias cell's state, the power-up
(no DC solution) and five more. The last stopped at 550.79 ns with "Timestep too small", trouble at
xmain.xqsp0 (stage 0's signal-pair npn13G2, whose collector also takes the injection cascode's
current), 0.41 ns after the reference's last rising edge, during the last pulse of the -0.82 % rung;
the earlier starts' errors were overwritten by the later ones. No figure came out of the bench. A
hand run of the same deck from the same start with gear integration in place of trap ran to its end
(518.5 CPU s), with the main oscillating through the last pulse at its usual swing, so the stop is
the trapezoidal integration's and not the circuit's. With trap and xmu = 0.49 the same deck stopped
earlier, at 140.6 ns, on the bias's Q1. With trap at half the maximum step (6.25 ps in place of 12.5
ps) it ran to its end (909.8 CPU s). The bench took 41 minutes of wall time for its eight
transients, against the 70 minutes it is given.

**stress at the high logic supply.** The lock run puts lv devices past 1.32 V at both crossings with
vddl at 1.26 V: 19 at slow_cold_high, by up to 0.050 V (xtop.xref.xn5 drain to source, 1.370 V), and
12 at fast_slow_passives, by up to 0.040 V (xtop.xref.xn4, 1.360 V). They are the reference buffer's
xn4, xn5, xp4 and xp5 (and xn3, xp3 at slow_cold_high), the pulse generator's xn1, xn3, xp1 to xp3
(and xn7, xn9 and xp9 at slow_cold_high), the main ring's injb inverter (xni, and xpi at
slow_cold_high) and steering devices xmb0 and xmb1, and at slow_cold_high one of the bench's own
drivers (xd_m5). The locked fast corner, also at 1.26 V, misses the row on the same cells (9 devices
in the CI run of commit 091b102, signoff/pending), and the crossings at 1.14 V meet it. The lists
were read from each lock run's own measures, by device. The mend is the one listed as stress-edges,
not built.

**The lock run's start at fast_hot_low.** The lock row asks for a quarter-period error at the
first injection, and there the first injection met -0.166 of an output period (-52.0 ps), so the
row was met from a smaller error than it names. The free run's three probe injections moved the
main's edge phase from 96.8 to 140.7 and 166.2 ps, and their geometric limit placed the phase the
main locks to at about 202 ps, where it locked at 175.6 ps: when hot the pull-in slows after its
first pulses (moves of 37.4, 8.1, 2.6, 1.5 and 0.9 ps in the lock run) instead of shrinking by one
ratio. The start comes from the bench, not a cell.

**replica_pull.** Not given at slow_cold_high, slow_fast_passives and fast_slow_passives: the
readings scatter 36.1, 88.1 and 22.4 ppm about their fit against the 10 ppm the row needs, as at the
locked corners (signoff/pending).

**superposition.** Missed at every crossing by 2.2 to 5.5 LSB, as at the locked corners
(signoff/pending).
