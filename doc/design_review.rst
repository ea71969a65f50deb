Second review of the plan: the cases that held
===============================================

The second review read the plan and the specification (nothing was simulated) and raised three
cases. Each is entered here as this project reads it, with what was done. Figures name the run
that made them.

1. A stored main/replica offset drifts with the fine gain
---------------------------------------------------------

The trim stores the main/replica frequency difference once, as a difference of fine codes. If the
fine gain (frequency per LSB) later moves by a fraction g with temperature, the main is off by the
stored offset times g: a 1% offset (about 200 LSB) and a 5% gain change give 500 ppm, most of the
600 ppm residual budget. The fine gain comes from the split of current between the signal and
latch pairs, and kT/q rises 70% over the temperature range, so a gain constant to 1% is not to be
assumed. The case held: it is plain arithmetic on the plan's own budget.

Status: not built yet. The trim and the model that would show it come in the next issue. The rule
for them: budget the offset times the gain change explicitly, and set the main/replica matching
limit from it (about 0.1% of offset if the gain moves 5%); check it from ring benches with
mismatch at three temperatures holding the code difference fixed. The ring bench already prints
the fine gain near 3.2 GHz at each corner (ring.fine_gain_ppm_lsb). Pending key review2-case1.

2. The trim can be a whole count wrong in each of its two final counts
----------------------------------------------------------------------

A count window is asynchronous to the ring, so each final count can be wrong by almost one count,
not half: at N = 20 and 8,192 cycles one count is 98 ppm, and the trim's two counts give 196 ppm
before rounding, against 150 budgeted. With the worst permitted LSB the total comes to about
676 ppm, over the 600 ppm limit, and five fixed seeds need not find the worst phases. The case
held.

Status: not built yet (the trim is in the next issue). The rule for it: lengthen both of the trim's
final counts to 16,384 cycles (98 ppm for the two), which keeps calibration within 600 us (about
534 us), or budget a whole count for each. Pending key review2-case2.

3. The replica's pulling was measured without the mux, where the two rings meet
------------------------------------------------------------------------------

Both rings' oa buffers drive the mux, so the locked main reaches the replica through it. A pull
measured with ring, pulse generator, reference buffer, DAC and bias alone would miss that path: a
mux at -65 dB would pull the replica by several hundred ppm while the row read under 50 ppm. The
case held.

Status: the measurement is fixed in this issue; the figure it gives is still open and listed.
The inject bench's replica_pull run has the mux and the prescaler powered, wired as in the top
netlist, with the replica selected (as in a tracking window), and the locked main on the mux's
other input; the row's figure is that run's (inject.replica_pull_ppm), and the project's own row
case3_replica_pull_via_mux in signoff/chetrack.toml keeps the case. That run reads 477 / 675 / 159 / 467 ppm
at tt / slow / fast / cold (the CI run of commit ebfc14f, see doc/review.md), against 50: the replica is pulled. The
mux itself is not the path that the case feared: alone, it measures -89.5 dB or better from one
input to the other at every corner (benches/blocks/mux_tb.sp). The path has not been
isolated by a run yet; the candidates are the shared supply and ground network and the DAC's
shared reference lines. Design review R9's fix (the replica's own supply branch and guard) is not
built yet. Pending keys chetrack:spec:replica_pull
and chetrack:spec:case3_replica_pull_via_mux.
