# Review table

One row for each finding of the design review of the plan (R1 to R15), with the test or run that
shows it, its figure and its status. "Built here" means this issue's first cut carries the fix and
its test; a later issue is named where the fix or its test comes later. Figures name their run:
`ring@tt` is the ring bench of signoff/chetrack.toml at the corner tt, as `signoff run` (or
`signoff sim signoff/chetrack.toml ring --corner tt`) runs it; CI_RUN names the CI run that made
the figures (see the end).

REVIEW_TABLE

## CPU time of the benches (R11)

CPU_TABLE
