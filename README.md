# chetrack

chetrack is a 2.0 to 3.2 GHz dual-loop injection-locked ring PLL on IHP SG13G2, the general clock of
a system on chip: N x 100 MHz for N = 20 to 32, set by register, from a 2.5 V analog supply and a
1.2 V logic supply (each +-5%), over -40 to 125 C. A pulse generator steers a current pulse
differentially into two stages of a CML ring of npn13G2 HBTs at every reference edge, so injection
is the phase detector. A matched replica ring in a digital frequency-locked loop (a counter of the
divided replica against N) keeps the main ring's free-running frequency near N x fref through
temperature, with the replica, mux and prescaler powered only during a short window in every
millisecond.

Every analog block is transistors on the kit, and the loop locks on transistors at every corner in
simulation. The logic holds the frequency loop's tracking step, its count window and its registers.
Calibration (search and trim), the C++ loop model, the layout and the bring-up code are not built
yet; signoff/pending lists everything not yet built or not yet met.

```
            VDDL domain (1.2 V)                        VCC domain (2.5 V)
 refin -> refbuf -> ref_clk -+--> pulsegen --inj--> ring main (stages 0, 1) -ob-> outbuf -> outp/outn (100 fF)
                             |                          ^ isig/ilat      '-oa--.
                             |   bias -iref-> dac ------+                      +-> mux -> prescaler /32 -> div_clk
                             |                          v isig/ilat      .-oa--'   ^sel   (own vcc, vss branch)
                             |                       ring replica -ob-> dummy load (inj tied off)         |
                             v                                                                            v
                    ctrl (SystemVerilog, clk = ref_clk; div_clk only in the counter):
                    registers, count window, tracking step, dac lines retimed on one edge
                    band b0..b3, fine m0..m8 mt1..mt7 / r0..r8 rt1..rt7, enables, sel, inj_en, pw0..pw1
```

## Results

RESULTS

## Set-up

On a fresh machine, from a clone of this repository:

    make          # the main job: the whole transistor loop at tt from preset codes, and its lock-transient plot
    make test     # build everything from source, run the logic and measurement tests and `signoff run` whole

`make test` prints the CPU time of every bench at every corner, signoff/pending and its wall time,
and fails on SIGNOFF FAIL or ERROR. `.ci/run` installs what these use (Python's venv and pip, make,
patch, g++, Verilator) and calls `make test`.

Tools the project needs (installed on the machine, not in this repository):
- `signoff`, the project's sign-off command. Its last line is the verdict: only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means every failure stands in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (its OSDI models), Icarus Verilog 13 (the
  logic's tests), Verilator 5 (the logic inside ngspice through d_cosim in the window bench), Yosys,
  Python 3 with venv (build/venv gets numpy, matplotlib and pytest from requirements.txt).

Other targets: `make ring-tt`, `make inject-tt` (one bench at tt), `make lock-full` (the loop bench
at every corner in turn), `make logic` (the logic's Icarus tests), `make measure` (the measurement
code's tests), `make cpu` (CPU time of the last whole run), `make behav` (the behavioural loop deck).

## Where things are

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE on the kit's devices: bias, dac, ring, pulsegen, refbuf, mux, prescaler, outbuf |
| top/chetrack_analog.sp | the blocks wired, the package and on-chip decoupling; included by the benches |
| benches/ | the sign-off benches: plain decks (loop_lock.sp, window_top.sp, inject_top.sp, ring_fixed.sp) and the Python drivers that choose codes, run and measure; block decks in benches/blocks/ |
| rtl/ | the logic (SystemVerilog): chetrack_ctrl, freq_counter, fll, regs |
| tests/ | the logic's self-checking Icarus benches (logic/), the measurement code's tests (measure/) and their inputs (cases/) |
| signoff/ | chetrack.toml (the configuration), the locked limits, pending |
| doc/ | datasheet.md, design_review.rst (every review finding with its test and status), failures.md, cpu_budget.md, plots/ |
