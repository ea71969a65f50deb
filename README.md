# chetrack

chetrack is a 2.0 to 3.2 GHz dual-loop injection-locked ring PLL on IHP SG13G2, the general clock of
a system on chip: N x 100 MHz for N = 20 to 32, set by register, from a 2.5 V analog supply and a
1.2 V logic supply (each +-5%), over -40 to 125 C. A pulse generator injects every reference edge
into a CML ring of npn13G2 HBTs, so injection is the phase detector; a matched replica ring in a
digital frequency-locked loop (a counter of the divided replica against N) keeps the main ring's
free-running frequency near N x fref through temperature, with the replica, mux and prescaler
powered only during a 100 us window in every millisecond.

This is the first cut: every analog block is transistors on the kit, the loop locks at the typical
corner, and the logic holds the first cut of the frequency loop (counter, tracking step, registers).
Calibration (search and trim), the C++ loop model, the layout and the bring-up code come in later
issues; signoff/pending lists everything not yet built or not yet met.

```
            VDDL domain (1.2 V)                        VCC domain (2.5 V)
 refin -> refbuf -> ref_clk -+--> pulsegen --inj (current pulse)--> ring main -ob-> outbuf -> outp/outn (100 fF)
                             |                          ^ isig/ilat      '-oa--.
                             |   bias -iref-> dac ------+                      +-> mux -> prescaler /32 -> div_clk
                             |                          v isig/ilat      .-oa--'   ^sel                   |
                             |                       ring replica -ob-> dummy load (inj tied off)         |
                             v                                                                            v
                    ctrl (SystemVerilog, clk = ref_clk; div_clk only in the counter):
                    registers, frequency counter, tracking step (first cut)
                    band b0..b3, fine m0..m11 / r0..r11, enables, sel, inj_en, pw0..pw1 -> level shifters
```

## Results

Figures at the typical corner (tt: typical process, 2.5 V, 1.2 V, 27 C), each from the run named
beside it; `signoff run` prints them for every corner. Unmet figures are marked and stand in
signoff/pending with their reasons.

RESULTS_TABLE

## Set-up

On a fresh machine, from a clone of this repository:

    make          # the main job: lock the whole transistor loop at tt, plot the lock transient
    make test     # build everything from source, run the logic tests and `signoff run` whole

`make test` prints signoff/pending and its wall time, and fails on SIGNOFF FAIL or ERROR. `.ci/run`
installs what these use (Python's venv and pip, make, patch) and calls `make test`.

Tools the project needs (installed on the machine, not in this repository):
- `signoff`, the project's sign-off command. Its last line is the verdict: only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means every failure stands in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (its OSDI models), Icarus Verilog 13 (the
  logic runs inside ngspice through d_cosim), Python 3 with venv (build/venv gets numpy and
  matplotlib from requirements.txt).

Other targets: `make ring-tt`, `make inject-tt` (one bench at tt), `make behav` (the behavioural
loop that fixed the benches' timing and lock criterion), `make logic` (the logic's Icarus tests),
`make loop-window64` (the loop at tt with a 64-cycle tracking window, a longer recorded run).

## Where things are

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE on the kit's devices: bias, dac, ring, pulsegen, refbuf, mux, prescaler, outbuf |
| top/chetrack_analog.sp | the blocks wired, the package and on-chip decoupling; included by the benches |
| benches/ | the sign-off benches ring, inject, loop (Python driving plain ngspice decks), the block decks in benches/blocks/, the behavioural loop |
| rtl/ | the logic (SystemVerilog): chetrack_ctrl, freq_counter, fll, regs |
| tests/logic/ | the logic's self-checking Icarus benches |
| signoff/ | chetrack.toml (the configuration), chetrack.limits.toml (the specification's limits, locked), pending |
| doc/ | datasheet.md, review.md (the design review's findings and their tests), failures.md, design_review.rst (the second review's cases), plots/ |
