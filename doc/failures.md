# Design failures

Each failure met while building chetrack, with its cause and its fix. Figures name the deck and
corner that showed them; "tt" etc. are the corners of signoff/chetrack.limits.toml.

## Logic (rtl/, benches/window_ctrl.sv)
- **One 39-bit output vector could not cross into ngspice.** Cause: both co-simulation shims (Icarus
  and Verilator) carry a port in one 32-bit word, and Verilator orders ports by width. Fix: two
  output vectors, the 11-bit one declared first, so that Icarus and Verilator give one bit order.
- **Verilator stopped on a comment.** Cause: a `//` comment beginning with the word "Verilator" was
  read as a directive. Fix: the comment was reworded.
- **The RTL inherited a time scale from whichever file came first.** Fix: `timescale 1ns/1ps` in
  every RTL file.
- **A race in the register bench.** Cause: an output was checked in the same time step as the
  write's clock edge and read the old value. Fix: checks moved to the next falling edge.
- **Two code changes on consecutive edges.** The first tracking step moved fine_r on one edge and
  fine_m on the next, so with the DAC's load strobe the second change would land on the strobe's
  edge. Fix: both words move on the power-down edge.
- **A load held off by the strobe could take the wrong codes.** A MANUAL load waiting behind ld took
  the fields of a later MANUAL write without override. Fix: the codes are copied when the load is
  requested.
- **A 16-cycle window at odd N is exact only at 50 % duty.** At N = 21 and duty 0.47 it reads 20 to 22
  with phase, where W = 32 stays at 42. Kept: the TEST windows of 8 and 16 cycles are used at N = 32,
  where N W / 32 is whole.
- **The search's counts fixed the counts per LSB only to about 36 %.** Cause: each fine-search window
  holds about 3.6 counts of its own step, so one count more or less tilts the least-squares slope.
  Over every +-1 pattern of the eight counts the fit moved by up to 36.0 % at N = 20 and 35.3 % at
  N = 31 (tb_cal in make logic, behavioural ring at 39 ppm a word), against the 5 % budgeted for the
  main's proportional correction. Fix: the main's final count of 16,384 cycles runs 128 LSB below the
  search's word for its first half and 128 above for its second, the word stepping on the edge where
  the count is read a second time. The halves' sum is the count at the search's word, wrong by one
  count as before, and their difference (about 100 counts at N = 20) gives the slope. Both halves
  enter the fit as points of weight 256, and every +-1 pattern of the ten counts moves the fit by at
  most 2.25 % at N = 20 and 1.45 % at N = 31. The fit now waits for the final count, so calibration
  takes 563.8 us at N = 20 instead of 561.0 us. The frequency is exponential in the word rather than
  linear, so the halves' sum runs high by (128 x)^2 / 2 of frequency, x being one LSB's relative step
  (12.5 ppm on the behavioural ring, about 50 ppm on the model's synthetic fit at about 75 ppm a
  word). The trim adds back 1024 (high - low) / (high + low) sixteenths of an LSB wherever the main's
  count is used. On eight behavioural rings of 90 ppm a word at N = 20 (tb_cal) the main's word
  before rounding then lies +0.08 LSB from the ring's on average, against -0.67 LSB without the term.
  Over 260 calibrations of the model (chetrack_model cal at N = 20 to 32 with 20 law shifts between
  -300 and +300 ppm, synthetic fit) the main's free-running offset at lock averaged +7.8 ppm before
  the change, -51.0 ppm with the plain sum and +0.2 ppm with the term added back, the largest being
  93.3, 145.8 and 93.4 ppm.

- **The logic bench could not place a search decision one count off its target** (the CI run of
  commit 610803f, N = 20, decision 5 at +1, which failed logic_failures). Its search shifts the law by
  secant steps and halving; where the shift also moves the band decision, the first fine window's
  count jumps from 163 to 173 and the search ended on the jump. Fix: the search falls back to a scan
  of the law's shift over -60 to +60 % by 1 % steps, halved between steps that straddle the target
  (benches/logic.py); the case is placed at -59 % and locks.

## Mux (cells/mux.sp)
- **No tail headroom at cold.** Cause: a pair fed directly at vcc - Vbe has no room for its tail when
  Vbe is 1.1 to 1.2 V at -40 C (design review R12). Fix: the inputs are AC-coupled through MIM
  capacitors and the bases biased 0.5 V below vcc.
- **One input's common mode reached the other input.** Cause: a bias line shared by both inputs
  (-67 to -87 dB with one input driven alone). Fix: one bias line an input, 54 fF of decoupling
  each, and 96 fF on the tails' gate line.
- **Input common mode became output common mode.** Cause: a 384 um tail drain. Fix: diode W/L of 8,
  so that the tails shrink to 96 um.
- **The deselected input reached the output at -41 dB.** Cause: the deselected pair's
  collector-base capacitance. Fix: cross-coupled neutralising npn13G2: -91 to -102 dB nominal,
  -51 dB worst with mismatch.
- **A select change took 20 ns, and the gate line floated at 0.14 V when disabled.** Cause: sel
  switched the tails' gate lines through lv pMOS, which cannot pass 0 V, refilled from 25 uA.
  Fix: lv nMOS switches in the tails' sources, with a matching always-on switch under the ib
  diode: 1.6 ns, and 9 lv devices instead of 12.
- **191 mV out at 6 GHz at slow.** Cause: an 8 fF coupling capacitor. Fix: 13.5 fF gives 231 mV; the
  input capacitance change rose from 0.41 to 0.61 fF.
- **Bench error:** the prescaler model's base current was counted as the mux's off current (0.6 uA).
  Fix: the model load has its own supply and its tail follows en.

## Output buffer (cells/outbuf.sp)
- **No operating point for the cell without loads at tt.** Cause: npn13G2's self-heating node goes
  out of range in Newton's steps. Fix: `.options rshunt=1e12` in the deck; signoff/chetrack.toml sets
  it for every run ([spice] options).
- **A plain CML pair would pass the 1.6 V vce limit** (found by arithmetic before simulation). Cause:
  the pair's emitters sit two Vbe below vcc while the off side's collector sits at vcc: about
  1.85 V at fast. Fix: common-base cascodes with their bases at vcc: pair vce at most 1.34 V.
- **The 2.0 GHz run repeated 3.2 GHz.** Cause: `alter` of a source with a brace expression is
  ignored in `.control`. Fix: `alterparam` and `reset`, with the period checked.
- **Bench figures printed empty.** Cause: vectors made with `let` belong to the current plot and
  went with the next analysis. Fix: each figure is printed right after its own analysis.

## Bias (cells/bias.sp)
- **The first cut rested at zero.** Cause: the start-up pulled only the mirror gate; the driver's
  cascode gate depended on Vbg, so the cascodes stayed off. Fix: the start-up also pulls the
  cascode gate low; the cascode bias comes from a 5 uA copy of the output current.
- **The loop had no compensation** (42 degrees of phase margin, failing transients). Fix: 7.8 kohm
  of rppd in series with a 1.7 pF hv pMOS capacitor on the gate node: 85 degrees.
- **npn vce at vcc (2.625 V) in power-down.** Cause: the collectors were pulled to vcc. Fix: a switch
  cuts the mirror supply and the collectors go to vss.
- **npn vce of 1.9 V for 20 ns at en rising and 1.7 V at en falling (fast).** Fix: one start-up node
  holds the collectors at 0 V until Vbg rises and pulls them down hard at en falling.
- **A false stable state at fast (Vbg 0.72 V).** Cause: diode clamps from the collectors to Vbg.
  Fix: removed.
- **A latched saturated state at slow (Vbg 1.43 V, 34 uA).** Cause: smaller mirror devices, tried to
  lower vce. Fix: reverted.
- **Mismatch runs broke with the PTAT trim at zero.** Cause: a zero multiplier, and the kit divides by
  its square root. First fix: the trim device under `.if (bias_ptat_m > 0)`. That did not hold:
  inside the subcircuit ngspice still built it with mult = 0 (the ring bench's mismatch samples
  stopped on delvto = -inf). Fix: the unsized trim is left out of the cell.
- **A false 2 to 16 us settling time.** Cause: trapezoidal ringing of the currents at 5 to 20 ns
  steps. Fix: measured through 1 kohm with xmu = 0.49; gear integration shows the loop settling
  in 0.2 us.
- **The operating point with en high failed at tt, slow and fast** (the state every bench starts
  from, since the logic enables the bias from reset). Causes: npn13G2's self-heating node went to
  NaN in the first Newton iterations; the Brokaw core's collectors sat on high-impedance nodes,
  which the first iteration drives below the substrate, where the npn model has no solution; the
  cross-coupled enable shifter gave Newton no defined state. Fix: the npn with `selft=0`
  (2.3 uW, 0.03 K of rise), a current-mode (Banba) core with diode-connected npn whose only
  high-impedance node is MOS-only, and a current-limited hv inverter pair for en. 39 of 39
  operating points converge (four corners, en high and low, mismatch seeds 1 to 20, loaded ports).
- **Amplifier offset grew from 1 to 6 mV at 125 C** in the first current-mode cut: the gate line sat
  too high and the input pair left saturation. Fix: mirror unit 2.5u/4u.
- **vbg fell 21 mV from -40 to 125 C**: R3/R1 of 5.71 gave too little PTAT. Fix: 6.42 (2.7 mV).
- **Outputs at 24.0 uA at tt**: the cascode gate sat too high and the units ran in triode. Fix:
  cascode-bias diode 0.6u/3u.
- **The ring's drift at a fixed code cannot be cancelled through iref alone** (still open at slow).
  At a fixed code the frequency follows the total current only weakly (d ln f / d ln I of 0.004 to
  0.095 over the corners) and the split is fixed by the DAC's ratios. A PTAT share in iref (1.39
  times dVbe/R1 less 10 uA of Vbg/R) holds the ring within 150 ppm/K at tt, fast and cold in
  development decks, not at slow (about -930 ppm/K between 125 and 100 C). Listed: drift.
- **The ring slows steeply when hot, and current stops helping there.** At fixed tail currents
  it drifts -456 ppm/K between 100 and 125 C at slow (the ring_fixed deck with 0 V probes at one
  temperature a run). At a fixed split d ln f / d ln I falls from 0.09 near 19 uA of iref to 0.01
  at 31 uA at slow and 125 C, so the PTAT-heavy iref bought +78 ppm/K there. Attempts at the drift
  row, ring bench or that deck at two temperatures (ppm/C tt / slow / fast / cold):
  - PTAT 22 uA less 3.9 uA of Vbg/R: slow -261, cold +127 (two-temperature deck).
  - the same with a hot-side npn on a tap of the vbg resistor: slow -250, cold +154 (same deck).
  - PTAT 20 uA less 2 uA, hot-side term softened by 20 k: -67 / -181 / +23 / +73 (same deck).
  - the hot-side term at 0.54 vbg through 11 k, mirrored twice: 72.4 / 98.0 / 24.5 / 70.2 (ring bench).
  - the same mirrored three times: 67.1 / 54.0 / 24.5 / 70.2 (ring bench): met at every corner.
  The last lowers iref to 18 uA at 27 C tt and the rings' swing to 130 mV at cold and 142 mV at
  fast, and puts range_low at fast at 1.98 GHz. It was not adopted, because its effect on the
  lock, injection and window benches had not been run, and the branch that held it is not in this
  repository. Listed: drift.
- **The drift row misses at both hot crossings** (doc/crossings.md, schematic): -296 ppm/C at
  fast_hot_low and -344 ppm/C at slow_fast_passives, met at both cold crossings. The ring slows above
  100 C whatever its process and passives, and there iref is at its largest (38 and 40 uA), where
  the PTAT share moves the frequency least. Not fixed. Listed: drift (drift-share).
- **The PTAT share magnifies the core's offset.** With mismatch iref spreads -20 % to +12 % against
  -4 % to +2 % for vbg. Not fixed: a larger amplifier pair or a common-centroid Q1 and Q5.

## Ring (cells/ring.sp)
- **Tuning cut from 2.5:1 to 2.1:1.** Cause: the hv tail mirror's drain (about 60 fF) on the signal
  pair's common emitter fed current at every edge. Fix: an npn13G2 cascode on the signal tail.
- **The operating point with .ic failed at some splits** with a cascoded latch tail. Fix: the latch
  tail is left uncascoded; its capacitance matters less.
- **The frequency spread over corners was 0.79 to 1.19 of tt** with cap_cmim node loads, which move
  with rppd the same way. Fix: hv nMOS gate capacitors, whose oxide capacitance moves against
  rppd: 0.85 to 1.07.
- **The injection's cascode emitter was pinned at 1.03 to 1.32 V and the lv switch had no headroom**
  with the switch in the copy's drain. Fix: the switch in the copy's source (at most 0.73 V).
- **|d ln f/dx| rose to 5.2 near x = 0.62** with no latch degeneration. Fix: 55 ohm of rppd on each
  latch emitter (slope ratio 2.3 over the range).
- **A 0.8 mA injection copy gave at most +0.92 rad of advance.** Fix: six units a line (0.95 mA),
  with line capacitors to hold the kick.
- **The bias chain came out five times too large**: rppd's l was read as the total length with
  bends, but it is per segment. Fix: straight resistors (b = 0).
- **The ring followed vcc by -50 ppm/mV** (design review L4). Causes, found one at a time at tt:
  the uncascoded latch tails' channel-length modulation as el follows vcc (about -53 ppm/mV), the
  delay capacitors biased from vss (-11), and the tail cascodes' base chain from vcc (+11, and
  +17 at slow once the chain sagged under eight base currents). Fixes: npn cascodes on the latch
  tails from vcb, vcb from an hv nMOS shunt fed from a copy of ib, the capacitors' channels on a
  line 1.8 V below vcc. An npn shunt would have seen 1.67 V at cold.
- **The injection's feed from vcc through 5.7 k moved the ring with vcc** once the injection put a
  constant current into stages 0 and 1 (-54.5 ppm/mV at tt). Fix: gi fed from a pMOS copy of ib.
- **One injected stage corrects too little.** With the pulse's peak held at the stage's tail, a
  stage can only pull its output back to zero: beta 0.35 to 0.45. Fix: a second injected stage
  (stage 1, same polarity) and a wider pulse.
- **Injecting the stage that drives the buffers shows at the output** (-40.9 dBc of feedthrough with
  stages 3, 0 and 1). Fix: stages 0 and 1 only.
- **The steering switch's gate charge lifted the cascode emitters** to 1.374 V on the lv pair at fast
  when injb rose. Fix: 20 fF on each emitter, a 60 uA keep-alive and vb 40 mV lower: 1.313 V.
- **The main and replica rings differed by up to 6 % at equal inputs**, so the stored offset D
  (fine_m - fine_r at 3.2 GHz) read -134, -255, -8, -335 and +1342 LSB in samples 1 to 5 (signoff
  sim of the ring bench at tt with five samples, commit 2658c5b, schematic), against about 50 LSB
  for every sample in the residual budget. Cause, found by runs: each sample's ring_split decks
  rerun with the mismatch of one device group kept and every other ring device set to its nominal
  value (ngspice alter of the kit's instance parameters, so that every draw stays the same). The
  ring's two input diodes dominate, since each sets the split of all four stages and its error is
  not averaged; the stage tails, the loads and the npn pairs follow. Replica over main at the
  split nearest 3.2 GHz (x = 0.396, about 3.4 GHz), in ppm:

  | mismatch kept | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 |
  |---|---|---|---|---|---|
  | every ring device | -5270 | -8556 | 2305 | -12308 | 59322 |
  | input diodes XMsi, XMli | -8664 | -10015 | -5107 | -7869 | 34049 |
  | stage tails XMs, XMl | -5882 | 2166 | 3467 | -5800 | 9454 |
  | loads | 965 | -7822 | 5222 | 3569 | 1820 |
  | signal pairs | 8969 | -1293 | -598 | -2653 | -2697 |
  | latch pairs | -1929 | 2538 | -1533 | 9341 | 8566 |

  At x = 0.62 the input diodes' degeneration gave -7772 to 14070 ppm, the tails' 26 to 3565, the
  latch emitter resistors, the tail cascodes and the delay capacitors at most 2118, 1876 and 1444,
  and the rings with no device mismatch -272 to 835. One LSB is about 44 ppm there. In sample 5
  the replica's two input diodes differ by 11.2 mV in threshold, 2.5 sigma at 5 um2.
- **npn13G2's mismatch does not shrink with its size.** The kit draws one area factor of sigma 10 %
  for each instance at every Nx, and it scales the junction capacitances with the currents. The
  main with all 16 signal and latch devices at +10 % ran 2.0 % slower than the replica, and with
  one latch device at +10 % 0.17 % slower (sample 1's deck at x = 0.396, the rest nominal). Only
  parallel instances average it, each adding its capacitance. The signal and latch pairs' parts in
  the table below add to about 5200 ppm rms over the five samples, about 120 LSB, the largest part
  of D left after the attempts below.
- **Attempts at D under 50 LSB** (signoff sim of the ring bench at tt with five samples,
  schematic; D in LSB for samples 1 to 5, split into the rings' part at equal inputs and the
  DAC's part, the difference of the two rings' splits at one code):

  | commit | change | D (LSB) | rings' part | DAC's part |
  |---|---|---|---|---|
  | 2658c5b | none | -134, -255, -8, -335, 1342 | -144, -230, 59, -278, 1454 | -7, 25, 67, 51, 166 |
  | 74ef2c3 | tail unit 20u/1u, input diodes 38u/2u, degeneration 4u by 14.4u, loads 4u by 4.35u | 25, -3, -60, -50, 340 | 16, 21, 6, 2, 498 | as above |
  | d570330 | loads as two chains of two 2u by 2.05u units | 7, 167, -230, -74, -91 | 0, 190, -160, -22, 75 | as above |
  | 4f388be | input diodes 72u/4u, the DAC's output mirrors 52u/4u | 65, 176, -87, -59, 29 | 45, 181, -73, -23, 48 | -19, 7, 12, 36, 20 |
  | 7a24758 | the DAC's output mirrors 64u/3u | 59, 159, -105, -61, -75 | 44, 181, -73, -23, 48 | -14, 24, 30, 39, 123 |

  The first attempt raised the drift at tt from 115.7 to 182.3 ppm/C: a 4 um wide load has half
  the contact share of a 2 um one, and so a larger temperature coefficient. The four 2 um units
  of the second attempt put it back at 117.6 (127.2 after the fourth). The added load instances
  moved every later device's draw, so from the second attempt on samples 1 to 5 are other draws
  than before; the third and fourth keep the second's. Their rings' part is led by the npn pairs
  (sample 2's rings with only the signal and latch pairs' mismatch kept: 6421 ppm of 8191, at the
  second attempt). The DAC's 52u/4u mirrors of the third attempt stopped the codes' currents
  adding at slow (see DAC), so the fourth backs them off to 64u/3u and gives up part of their
  matching. The first attempt's bench still loaded the DAC map with copies of the old input diode.
  D stays over 50 LSB in every sample of the fourth attempt. With its cells the ring bench reads
  (signoff sim of the ring bench, commit 81c6d24, schematic):

  | figure | tt | slow | cold | tt, commit 2658c5b |
  |---|---|---|---|---|
  | range_low, range_high (GHz) | 1.652, 4.523 | 1.512, 3.994 | 1.553, 4.076 | 1.725, 4.375 |
  | split_ratio | 2.739 | 2.642 | 2.625 | 2.537 |
  | band_overlap (%) | 11.50 | 11.08 | 11.11 | 10.90 |
  | fine_lsb (%) | 0.00812 | 0.00861 | 0.00837 | 0.00723 |
  | swing (mV) | 256.1 | 344.1 | 166.9 | 255.0 |
  | drift (ppm/C) | 127.2 | 406.2 | 109.6 | 115.7 |
  | superposition (LSB) | 1.66 | 3.12 | 3.33 | 2.17 |
  | fine_gain_ppm_lsb | 44.36 | 38.93 | 39.70 | |
- **The larger mirror gates slow the DAC's code step into the ring.** The main's word stepped from
  0 to 512 at band 8 (a hand deck of the DAC, one ring and ideal supplies at tt, the tail's source
  voltage averaged over 2 ns) brings a stage tail's current to within 1 % of its end in 20.7 ns
  with the old cells, 25.5 ns with the second attempt's ring, 39.1 ns with the third attempt's
  ring and DAC and 33.5 ns with the fourth's. 20 ns after the step 1.5 % of it is left with the
  old cells and 10.9 % with the fourth attempt's. Below about 0.3 % the ring's ripple hides the
  rest. The window and loop benches have not been run on these cells.

## DAC (cells/dac.sp)
- **The DAC cost more than half of every whole-top nanosecond.** Its 357 hv MOS (level shifters,
  a VCC thermometer decoder, pMOS sources and output cascodes) took 1.8 of 3.2 CPU s a simulated ns
  at tt, measured by putting ideal currents in its place in a 5 ns copy of the lock deck. Fix: a
  sink DAC of 209 devices. The logic decodes the thermometer lines and retimes every line on one
  clock edge (rtl/dac_code.sv), the nMOS switches take vddl levels directly and work as cascodes,
  and 1:1 pMOS mirrors give the outputs. The enable went to the rings' own shunts.
- **The new DAC's unary carry stepped 1.37 LSB.** Bits 0 and 1 in 0.5 and 1 um fingers carried 0.69
  and 1.76 LSB: the nMOS narrow-width excess goes the other way from the pMOS one. Fix: shorter L
  for those two bits (220 and 255 um).
- **Doubling the fine sinks' length for matching broke monotonicity at slow** (a -1.6 LSB carry).
  At 125 C the longer sinks sat near the edge of saturation, and a unit's switch, at twice the
  current density of bit 8's, left its sink 0.07 V lower. Fix: the original 70 um, and every fine
  switch sized to carry its sink's current at one density, so that every sink's drain sits at one
  voltage. The carry steps 0.74 to 1.14 LSB over the four corners.
- **A unary carry kicks the locked main** (design review L3; still open). A DAC with a VCC latch a
  switch on a load strobe, make-before-break drivers, cross-coupled dummy switches and an equalizer
  that holds the two summing nodes equal brought the error charge of a carry from 6.5 fC to 0.15 fC
  at tt (1.1 ps of extra edge move, 2.85 ps at cold, in replays of its currents into the locked
  ring). Nine attempts are recorded with it. It has 1125 devices against 357 and every operating
  point needs gmin stepping, which would about double every whole-top run, so it is not adopted.
  Causes found on the way: summing nodes 20 mV apart move C dV at every unit's swap (about 2 fC a
  carry); weak-keeper latches overlap for 2 ns; half-size dummies assume a 50/50 charge split.
- **The DAC's level shifters undershot vss while the fine word stepped**: their pMOS saw 3.02 to
  3.16 V drain to source in the lock run at tt and fast. The sink DAC has no level shifters.
- **The unary carry stepped back 2.2 LSB with no mismatch.** Cause: binary fine bits scaled by W in
  one finger each (0.5 to 64 um); the kit's narrow-width excess (19% at 0.5 um, 3.7% at 2 um,
  temperature-dependent) made them 3 LSB too large. Fix: one 2 um finger width for every fine source
  and the fine diode; below one finger the length grows instead.
- **The main's ilat moved 34% for 0.5 us when the replica switched off.** Cause: break-before-make
  output and dump cascodes on a weak shared bias: the replica's summing nodes rose to vcc, its
  sources starved and kicked the shared gate lines. Fix: one cascode bias a ring, make-before-break
  with strong pull-downs, and 5 pF of cap_cmim on each bias: 0.76% of I_T for a few ns.
- **Operating points went to NaN in mismatch samples during code steps**: decoder stack nodes
  between two off devices have no DC path. Fix: `.option rshunt=1e12` (at most 2.5 pA a node),
  set for every run by signoff/chetrack.toml.
- **The output mirrors set most of the main/replica offset that the DAC adds.** With 80u/2u the
  two rings' splits at one code differed by -7, 25, 67, 52 and 166 LSB over samples 1 to 5 at tt,
  and with only those four devices' mismatch kept by 33, 5, 110, 37 and 157 LSB (the DC operating
  point of each sample's dac_map deck, band 8, word 0). At 52u/4u, twice the overdrive on twice the
  length, they read -19, 7, 12, 36 and 20 LSB (ring bench at tt, commit 4f388be, schematic), but
  at slow the summing nodes came so low that the codes' currents stopped adding: dac_dc_err_lsb
  1.53 and superposition 4.48 LSB at slow, against 0.095 LSB for the DAC map with 80u/2u from the
  same deck. Fix: 64u/3u (0.285 LSB in that deck): -14, 24, 30, 39 and 123 LSB at tt (commit
  7a24758). A larger area at this overdrive would match better and settle slower. See the Ring
  entries for the settling.
- **The fine gate line took 126 to 161 us to settle after the bias enable**, against the
  sequencer's 20 us wait (dac_settle_us 125.8 / 126.3 / 133.0 / 160.8 at tt / slow / fast / cold,
  signoff sim of the model bench at commit b19e48d, schematic). The band and fine search counted
  while the fine sinks were still coming up, and calibration from reset halted on TARGET at 5 / 4 /
  8 / 12 of the 13 N. Cause: vfn, the gate of every fine sink of both rings (about 0.6 nF), was a
  diode of four units on a 6.8 uA feed, and the last part of its settling ran at the diode's own gm.
  A boost of the feed alone cannot help for that reason. Fix: the reference unit's drain is held by
  an nMOS follower on the gate line (200 uA), the reference is cut to one unit at 1.7 uA, 23 pF on
  the follower's input makes the loop's dominant pole, and a 16-fold copy of the feed charges that
  node while vfn is low. With 12 pF the loop rang (14.7 us at tt), and a 400 uA follower settled in
  10.6 us for twice the follower's power (hand runs of benches/dac_powerup.sp at tt).
- **With a latched start-up boost the whole top found no operating point at fast** (the CI run of
  commit df43961: the loop bench's calibration deck, the inject bench's pull deck and the window
  deck failed from every start). The boost was a pMOS switch into the follower's input, turned off
  by a comparator (a weak pull-up against an nMOS on vfn and an inverter). A continuous boost (the
  copy into that node through an nMOS diode, taken to vss by an nMOS on vfn once vfn passes its
  threshold) failed in the same three decks (signoff sim at fast on the uncommitted cells). Two
  causes, found by hand runs of those decks: the power-up start stops after 2 us, when every fine
  sink is still off, and Newton failed from there; and with the follower alone on vfn, the window
  deck failed from every start, where the DAC before the fix had solved it with a 1 nS shunt on
  every node. Fix: the power-up start takes the fine line's and the sinks' drains from the DAC's
  own operating point (common.dac_nodesets), a weak nMOS diode (1/10 um) keeps vfn defined when
  the follower is off, and a last start of gmin stepping alone in steps of 2 solved the pull deck.
  Other diode sizes (1/20, 0.5/10, 1/5, 4/10 and 2/4 um) each left one of the three decks unsolved.
  The nMOS diode's body effect stops the boost about 0.9 V short of the node's working level at
  cold, so the split settles in 21.6 us there against 13.3 us at tt (hand runs), and
  BIAS_SETTLE's reset value went from 2000 to 3000 cycles (30 us); cal_time rises by 10 us.
  With the follower the loop bench's code-step settling reads dac_tau_ns 9.647 / 13.58 / 14.81 /
  17.07 ns against 15.06 / 13.64 / 13.02 / 14.41 before, and model_code_step, already missed, reads
  29.49 % at tt against 20.03 % (the CI run of commit eb15c1d against that of 0ccfca9); the row
  stays pending.

## Prescaler (cells/prescaler.sp)
- **Duty 20%**: the output pMOS pair (4 um, 100 uA) only half-switched on a 300 mV input. Fix: a
  32 um pair and a drain load switching 0 to 1.0 V.
- **A 16 kohm level shift in front of the wide pair was too slow.** Fix: an npn diode shift.
- **The transient stopped at steps of 11 ps and more** with "temperature limiting function received
  NaN": npn13G2 self-heating in ngspice 45. Fix: `selft=0` on every npn13G2 of the cell (each
  dissipates at most 0.3 mW: under 4 K).
- **The first stage's clock pair saturated at power-up** and the transient stopped: its 25 uA bias
  generator could not pull the coupling capacitors down before the tail came on. Fix: 100 uA
  generator, coupling capacitors cut to 60 fF.
- **Duty 52.7% at cold, 6 GHz**: unequal rise and fall of the output inverters. Fix: matched edges:
  50.7%.
- **ib was pulled to 0.05 V when off.** Fix: the diode stays on; a pass switch and a rail pull-down do
  the power-down.
- **div toggled 5 to 15 ns after en fell at slow**: a 10 um enable pull-up. Fix: 2 um (off in 3.5 ns).
- **An emitter-follower input could not take a 1 V common-mode range** ahead of a three-level latch
  stack (at cold the first clock pair works only in a 0.3 V window). Fix: AC-coupled input.

## Pulse generator and reference buffer (cells/pulsegen.sp, cells/refbuf.sp)
- **The base pulse was 120 to 140 ps** with a three-inverter delay chain. Fix: one delay inverter fed
  from the NAND, beside the direct path, with the switched capacitors on its output.
- **The width swung between 40 and 170 ps** in a NOR form (inj = NOR(rn, m)): the series pMOS rise
  raced the delayed node. Fix: back to the NAND and one driver.
- **A three-inverter output taper swallowed the 60 ps pulse.** Fix: one driver stage, the NAND sized
  to swing fully inside the narrowest pulse.
- **Wide single-finger lv devices lost current** (the pMOS gave a tenth at 32 um), which broke the
  reference buffer's switching point. Fix: fingers or m= units of at most 5 um.
- **Sine jitter of 0.27 ps rms** with an 8/16 um first stage. Fix: 64/112 um and 150 fF: 0.10 ps at
  tt, an estimate; slow is 0.13 ps, still open.
- **lock_range reads 0 at slow_fast_passives** (doc/crossings.md, schematic), as at slow: the
  -0.62 % rung slips a cycle and the +0.82 % rung's moves grow, while slow_cold_high locks every
  rung. Not fixed. Listed: lock_range (injection-tail-copy).
- **stress misses at both crossings with vddl at 1.26 V** (doc/crossings.md, schematic): 19 lv
  devices at slow_cold_high (xtop.xref.xn5 ds 1.370 V) and 12 at fast_slow_passives (1.360 V), in
  the reference buffer, the pulse generator and the ring's injb inverter and steering pair, the
  cells that miss at fast. Not fixed. Listed: stress (stress-edges).
- **The lock run's start at fast_hot_low was -0.166 of a period, not a quarter** (doc/crossings.md).
  The three probes' geometric limit put the locked phase at about 202 ps where the main locked at
  175.6 ps, because the pull-in slows after its first pulses when hot. The row was met (5 cycles)
  from the smaller error. Not fixed.
- **The inject chain found no transient at fast_hot_low** (ff, 2.375 V, 125 C, bcs; doc/crossings.md).
  Every start of the chain deck failed; the last stopped on "Timestep too small" at 550.79 ns,
  during the last pulse of the -0.82 % rung, with trouble at stage 0's signal-pair npn13G2. Hand
  runs of the same deck from the same start ran to the end with gear, and with trap at 6.25 ps, so
  the stop is numerical. Not fixed: the bench retries other starts, not a smaller step.

## Benches (benches/)
- **The ring bench read the fine gain at the nearest of its splits, not at 3.2 GHz.** The slope of
  ln f was taken at the grid point nearest the split of 3.2 GHz, which at slow and cold were
  different points (x = 0.368 and 0.410, where the law's slope differs by 8 %): the gain read 37.52
  and 40.89 ppm/LSB at slow and cold, cold over slow 1.090, where the same runs' law read at the
  split itself gives 38.88 and 39.70 (ring bench at slow and cold, commit 4f388be, schematic).
  Fix: the slope at the split of 3.2 GHz on the same interpolation as the split itself
  (measure.fine_gain, with its tests). The bench then reads 38.93 and 39.70 ppm/LSB, cold over
  slow 1.020 (commit 81c6d24, schematic).
- **The window run at fast came within reach of its 70-minute time-out** (3,824 CPU s in the CI run
  of commit 5d03257). Its first start, from the calibration deck's nodes, failed Newton, gmin and
  source stepping, and ngspice then took the operating point from its pseudo-transient fallback
  and ran the whole 330 ns transient before the bench read the fallback's note in the log and
  rejected the run. Fix: every deck but the power-up switches the fallback off (an optran line of
  step 0 first in its .control block), so a start that fails costs its operating point alone, each
  bounded by its iteration counts; the bias cell's own state is tried before the power-up. The
  window bench at fast then took 1016 CPU s with its calibration's start (signoff sim of commit
  f56f484 at fast, schematic).
- **The window run's locked reference had not settled at slow** (the CI run of commit e690a0b,
  schematic): the main, started with the reference at 1 ns, settled to within 2 ps only by the
  seventh edge there, so the mean of edges 5 to 9 that window_disturb is taken against spread
  26.5 ps and read 9.60 ps of disturbance where the edges after the window moved about 4 ps from
  the settled phase. Fix: the reference is the mean of the three edges before the track-now strobe
  (edges 7 to 9); the window-off power keeps edges 5 to 9.
- **The lock run applied its quarter-period error after four acquisition injections.** The
  reference started at 14 ns, four injections pulled the main in, and only then did the reference
  step by a quarter period; the run-in and the acquisition measured nothing the rows use. Fix: a
  free run of the same deck, injected three times from 12.5 ns, finds the phase the main locks to
  (the geometric limit of its probes' edge phases); the lock run's first reference edge is placed
  before the probes, on the free run's identical trajectory, where the main's edge phase lies a
  quarter period below that phase. At tt the first injection then meets an error of -0.251 of the
  output period, and the run settles in 2 injections and holds 33 (signoff sim of commit 37caafe at
  tt, schematic).
- **A DC sweep over all 4096 codes of the whole bias, DAC and rings took 8 minutes** for one ring.
  Fix: superposition from 39 operating points (the DAC's sources are long-L and cascoded), in one
  warm-started DC sweep over a code index: 40 s, checked against six direct codes.
- **The DAC map held the rings' ports at 1.0 V.** Against the rings fed by the real DAC and bias
  it read 10.3 LSB slow at the range's lowest code and 11.6 LSB fast at its highest (signoff sim at
  tt of commit a7cd3da, schematic), because the ports sit at 0.92 to 1.15 V over the codes and the
  DAC's output conductance moves its currents with them. Fix: the ports into copies of the ring's
  input diodes, and the word's excursion scaled band by band to each band's full-scale operating
  point (its direct checks within 0.03 LSB at tt, 0.08 at slow). The map then reads the real DAC's
  rings 1.49 and 1.68 LSB slow at the lowest code (main, replica) and 2.17 and 2.05 LSB fast at the
  highest at tt, and 2.86, 2.81, 3.05 and 3.04 LSB at slow (signoff sim of commit 3e177a9,
  schematic), against one LSB: pending (superposition). With the replica and mux on their own
  supply branch as in the top, tt read 1.28, 1.43, 1.05 and 0.97 LSB (commit cde88a5), and with the
  replica off as well the main read 0.85 LSB at the lowest code (that deck by hand): the rest is the
  two rings running together on one supply and the real DAC's feed.
- **The ring's free-running frequency drifted 0.45% over 12 ns after a start-up kick on inj.** Cause:
  the kick pulls the ring's reference lines, which recover in 2 to 3 ns (the same effect that
  every injection has: see the ring's injection entry). Fix in the benches: no kick (the rings start
  by themselves from their operating point in 0.5 ns) and frequencies from crossings after 3 ns.
- **A calibration window of 40 cycles did not fit in 12 ns.** Fix: 32 cycles from the tenth edge, in
  15 ns.
- **The loop's DAC saw no codes.** Cause: the logic's code outputs were left as XSPICE digital nets
  on the top's analog ports (no dac_bridge); ngspice gave no error and the DAC read 0 V. Fix: every
  logic output goes through a dac_bridge.
- **Nothing ran in the first loop runs: the bias was off.** Cause: d_cosim's outputs are 0 at the
  operating point that the transient starts from, so the logic's reset state (bias on) came a few
  nanoseconds late and the bias needed 0.3 to 1.3 us to start. Fix: the loop bench holds the bias's
  enable high itself (the logic's reset state does the same on silicon); the bias's start-up has
  its own deck (benches/blocks/bias_tb.sp).
- **The logic counted 363 edges in a 32-cycle window** (64 expected). Cause: the prescaler, AC-coupled,
  oscillates on its own while its input is still quiet; the replica runs 25 ns after its enable and
  the prescaler divides right from 45 ns. Fix: the TEST window starts 8 reference cycles after the
  power-up (SETTLE = 8), not 4.
- **The phase transfer function sampled only five phases.** Cause: single pulses at a constant spacing
  form a circle map that locks onto an orbit. Fix: one pulse a run, placed at a chosen phase of the
  ring's free edges (the ring starts identically every run).
- **The inject bench ran the 60 ps pulse width** while meaning 80 ps: the pw pins were given as
  numbers in the pulse generator's port list, which ngspice reads as node names (found by the
  ring's second helper). Fix: pw0 and pw1 from voltage sources.
- **A locked output showed a zero crossing at each injection** to the plain crossing search. Fix: edges
  need the output to pass +-30% of its amplitude (edges.clean_rising).
- **The first whole sign-off run stopped on operating points at slow and fast** (ring, inject and loop
  benches at slow on the DAC map, code index 29; the loop at fast on a whole-top deck whose codes
  differed from a converged one only in the fine bits). Causes: the DAC map's .dc sweep carried
  the rings' DC state (a chain of latches) and the level shifters' latches from code to code, and
  the bandgap's nodes sent gmin and source stepping astray in the whole top. Fix: the DAC map is one
  operating point a code, from ngspice's own start, with the DAC's outputs into 1.0 V sources
  instead of the rings (its cascodes hold the currents: the total moved 0.01% at tt); and every deck
  that holds the bias starts its nodes from the bias cell's own operating point at the corner
  (.nodeset, from a small deck run first in each bench). Both converged at the four corners.
- **The ring bench's mismatch samples stopped at once** (delvto = -inf): the bias's unsized PTAT trim
  at m = 0 (see Bias).
- **The ring bench's mismatch samples 1 and 2 found no operating point at some splits.** Cause: NaN in
  npn13G2's temperature limiting function (design review L8). Fix: see the entry on mismatch decks
  below; samples 1 to 5 give figures.
- **The loop bench timed out at tt and cold in the first whole run** (one hour of wall time, ten
  simulations on eight cores, 760 ns of the whole top). Fix: the loop split into a 489 ns lock run
  and a separate window bench; the CPU budget is in doc/cpu_budget.md.
- **A DAC map value read as missing in CI** ("code index 15 has no i(vsm)"). Cause: ngspice's notes
  go to stderr and landed inside a printed value in the merged log. Fix: every deck's stdout and
  stderr go to separate files (NAME.log, NAME.err).
- **The lock row missed at tt in the first whole loop runs (settle 58 cycles, hold 0).** The run ended
  4 cycles after the tracking window's power-down, which kicked the edge by 16 ps. Fix: the
  window-free lock run (design review L1).
- **The replica's pull read largest on its first segment**: that segment started 10 ns after the rings.
  Fix: a 20 ns lead-in and the odd part of +-d readings. The pull itself stays open (replica_pull).
- **The tracking window kicks the locked main** (still open). The first loop's power-down moved the
  edge 15 to 20 ps; with the replica path on its own supply branch, the kick left is the DAC's:
  a unary carry of the main's word moved the edge by more than a cycle at tt in a development run.
  A DAC with retiming latches was designed (see DAC) and held aside. Listed: window_disturb.
- **sg13_lv devices past 1.32 V in the first loop runs** were the benches' own: controls driven
  against node 0 while the chip's ground bounced (design review L7). Fix: ties and inverters on the
  chip's rails. The DAC's hv level shifters remained (see DAC) until the sink DAC removed them.
- **The inject chain stepped codes into short segments.** A fine-word step of 24 LSB kicks the free
  ring by -0.73 % and settles in about 3 ns at tt, so the old chain's spur windows, lock checks and
  between-pulse offsets read the kick: spur about -20 dBc, lock range 0, offsets 0.1 to 0.25 % off.
  Fix: one code a run, each offset set by the reference's period and read against the free
  frequency of the same run over 10 ns with the reference stopped.
- **Lock rungs of four periods behind a kick never settled** (moves of 26 to 46 ps). Fix: rungs of
  five then four pulses; a rung locks when each move is at most 0.8 of the one before and less than
  10 ps remains.
- **A spur window that ended before its segment's last pulse** read -39.8 or -35.7 dBc for one
  segment, by where it ended. Fix: the window ends 1 ns after the last pulse.
- **The 12.5 ps step scatters the free ring's frequency** by about 100 ppm over 10 ns windows
  (4 ppm at 6 ps), which moves each spur by about 1 dB and the replica's pull by tens of ppm.
  Attempts at the spur row (dBc at 0.06 %): old bench -20.4 / -20.2 / -20.6 / -19.0; main-ring
  deck with code steps, tt, -30.4; reference-period chain, tt, -32.56, cold -31.79; pulse width
  code 10 at tt, -30.85; the bench as released on the sink DAC -33.79 / -34.69 / -29.68 / -33.42.
  At 6 ps, tt, a hand run read -32.49.
  Attempts at the lock_range row (% tt / slow / fast / cold): the old chain 0 / 0 / 0 / 0; rungs of
  four pulses on the main-ring deck, 0 at slow; rungs of five then four pulses on the first DAC
  0.8 / 0.6 / 0.8 / 0.8; the same on the sink DAC 0.8 / 0 / 0.8 / 0.8, where at slow each pulse
  leaves 0.3 to 0.6 of the phase error and the -0.6 % rung does not settle in time.
  Attempts at the replica_pull row (ppm): the old +-d chain 676 / 830 / 293 / 2347; one code with
  five one-period readings and the drift taken out, first DAC, 22.8 / 9.6 / 53.8 / 9.2; four lead
  periods at fast, 31.8; the sink DAC 66.8 / 7.6 / 33.8 / 9.2; at 6 ps, fast, a hand run read 4.9.
  Listed: spur (fast), lock_range (slow), replica_pull (tt).
- **The lock rows were judged across the tracking window's power-down** (design review L1). Fix: the
  lock on its own window-free run (benches/loop_lock.sp) and the window on its own bench
  (benches/window_top.sp).
- **The lock criterion passed garbage** (L2): NaN, empty input and a drift that never locks passed,
  a settled +-1.9 ps alternation failed. Fix: the final value over a 20-injection hold window,
  a bound on the trend of its pair means, non-finite and short input rejected; tests/measure.
- **A settled alternation read as a drift.** A line fitted straight through the hold window reads a
  +-1.9 ps alternation as a 0.54 ps trend. Fix: the line is fitted to the means of adjacent pairs.
- **clean_rising dropped the first edge of a record that starts low.** Fix: armed at the start.
- **The DAC map's log split on a node table.** ngspice's initial-solution table pads the node name
  kidx, which the split read as an extra block. Fix: the block header matched as echo writes it.
- **The spur was measured at the wrong offset** (L5): a separate calibration at another time step set
  it, 382 ppm off. Fix: the offset read in the spur's own run, from the ring's periods between
  injections, at one time step.
- **Mismatch samples 1 and 2 found no operating point** (L8): NaN in the temperature limiting
  function at a diode-connected npn. Fix: each mismatch deck starts from the operating point
  solved with every npn13G2's self-heating off (.nodeset); samples 1 to 5 give figures.
- **The whole top's operating point fails at some codes and enables** (the bias's Q1 in the
  trouble report), with or without the bias's own nodesets. Fix: every transistor deck starts
  from the operating point without self-heating, tried from the bias's solution, then from
  ngspice's own start, then straight to gmin stepping; the lock run reuses its calibration's.
- **Stress measures named a subcircuit's own nodes** (v(y) - v(a)): the flattening took the X cards
  inside a bench's driver subcircuit as top-level instances. Fix: stress.top_instances.
- **Stress vectors were not saved** behind a .save card, so every measure failed. Fix: the nodes
  that the stress measures read are saved with the others.
- **The window run threw vss 0.69 V below node 0 at its first picosecond.** The logic's bridges,
  referred to node 0, stepped every control at once while the chip sat on its package inductance,
  and the bench's own drivers read 1.9 V gate to source. Fix: each bridge's level is carried onto
  the chip's vss before its driver; the first step moves vss by 45 mV.
- **The whole top had no operating point at fast with the sink DAC** from any of the four starts
  (NaN through the bias's Q1, a singular node in the powered-down prescaler). Fix: two more starts,
  1 nS on every node (.option rshunt=1e9) and that with a gmin of 1 nS, and the window bench's
  calibration with the replica at the main's word, with which the first converged where the
  replica's own word did not. The cause of the NaN is not found.
- **Nodesets on every named node made the whole top's operating point dear.** The lock deck at tt
  took 1174 Newton iterations and 55 s from its calibration's start (nodesets on 945 nodes and a
  gmin of 1e-10, about 45 ms an iteration), and 546 iterations and 3 s from ngspice's own start, to
  the same solution within 0.1 uV at the bias (a hand run of the lock deck cut to its operating
  point). Fix: every
  transistor deck first tries ngspice's own start, accepted where every bias node lies within
  50 mV of the bias cell's own solution (common.bias_state_error, with its tests); a bench whose
  own start failed once goes straight to the others.
- **Referred to the chip's vss, refin stopped every start at fast.** With the reference source's
  return moved from node 0 to vss (2 mV apart at DC) the lock bench's calibration deck found no
  operating point from any of its seven starts (trouble at the bias's Q1), and with the bias's
  nodes held by .ic it failed too. ngspice's pseudo-transient operating point (optran, 2 us in
  10 ns steps from every node at zero) powers the top up: the bias starts and settles, the rings
  stop oscillating in the long steps, and Newton from that state converged in 646 iterations with
  the bias within 2.1 mV of its own solution. Fix: the power-up is the first start after
  ngspice's own (common.Bench.power_up), checked against the bias as above.
- **The window bench's logic lines went 0.6 V past the rails** (stress_window 60 / 48 / 81 / 47).
  The logic's dac_bridge steps in zero time whatever its t_rise (seen in a hand run: 1.2 V to 0
  between two time points 0.01 ps apart), and each bench driver's output kicked through its
  gate-drain capacitance. Fix: each driver's input comes through 1 k and 20 fF, a logic cell's
  output and its wire; the loop deck's drivers already had 50 ps edges and read 49 mV past vss.
- **The powered-down replica's steering tails float to 1.34 V** (stress_window at tt: xrep.xma0
  and xmb0, source to bulk, at the power-up). With its tail off the node it0 sits at 1.12 V at tt,
  held only by leakage, and the power-up's first edges lift it 0.22 V further. Tried: a weak hv
  pull-down on each tail node, gated by the ring's own enable complement, which held it0 at 0.71 to
  0.75 V while off (hand runs of the ring alone at tt, fast and slow) and cut stress_window at tt
  to the reference buffer's two devices; but with it the whole top's operating point at fast failed
  from every start in the CI run of commit 1a9a617 (Newton from the power-up's state stopped on a
  singular matrix at an off device's internal node), and without it the same start converged in
  6 s. Reverted; the tails stay listed (stress_window).
- **The window run's main ran one unary unit off its preset** (the cause of its missed lock at slow,
  lock spread 224 ps, and of the static phase at the other corners). ngspice's Verilator shim
  (vlnggen, d_cosim) passed the logic's 36-bit code vector with its top five bits wrong: the band
  bits and mt7, which read 1 for every preset word tried (3071 and 3583, in a probe deck of the
  logic alone, against the same module under Icarus). At slow the main ran 0.40 % below its
  calibration. Fix: the code vector carries the two fine words alone (32 bits, read right in the
  same probe); the band comes from the bench's ties, as the logic holds it long before a window.
- **The inject bench's offsets, lock rungs and pull were read below their resolution** (signoff sim
  of commit 2893717 at tt and fast, schematic). The offsets were taken against a free reading after
  the pulses stopped, which ran about 100 ppm fast at tt while the ring recovered from the pulse
  generator's disable; a rung passed on the distance left after four or five pulses, which a sine
  phase transfer with a range 0.01 % short of the rung also shows; the pull's one-period readings
  scatter 100 ppm (tt) and 46 ppm (fast) about a fit of levels and a drift, since the replica's
  period over one reference period moves with its phase at the reference's edges. Fix: offsets from
  the ring's own periods between pulses, each spur moved to its row's offset by the sawtooth law
  (both figures printed), rungs of nine and eight pulses judged by a sustained geometric decay and
  ladder at their measured offsets, the pull's readings in a mirrored order with their spread, and
  replica_pull given only where the readings resolve 10 ppm. Found with it: at fast the main runs
  128 ppm slower between pulses, reference running, than in its calibration with the reference held
  low (10 ppm at tt), so each segment sat 0.013 % below its target; the spur at fast reads
  -31.98 dBc at 0.06 % (-30.30 dBc raw at -0.073 %), still past the -32 dBc limit. Listed: spur,
  replica_pull.

## Model (model/, benches/model.py, the loop bench's comparison)

- **The model stepped the main's frequency at once on a fine-code step.** In the loop bench at tt
  the transistor edge moved 3.0 ps at the first injection after the step where the model's moved
  12.8 ps: model_code_err_pct 63.7 % against 20 (signoff sim of the loop bench at tt, commit
  16df19f, schematic blocks and the C++ model). The DAC's outputs and the ring's input network
  settle over some 20 ns. Fix, first attempt: a run of the main on the bias and DAC alone through the
  same code step (benches/ring_step.sp, 60 ns), its edges fitted with one time constant
  (measure.settling_tau), passed to the model's step run as --dac-tau-s: 10.3 ns, 10.6 % at tt.
- **With the rings and DAC matched (larger mirrors, slower to settle) the 60 ns run could not
  resolve the settling.** The fit found 18.7 to 21.6 ns and left more than a tenth of the step
  at the run's last quarter, and the bench then stopped before its lock rows were printed (signoff
  sim of the loop bench at tt, slow, fast and cold, commit be9590d). Fix: the settling run to
  100 ns, and a comparison that cannot be made now leaves the lock rows standing. Second attempt's
  figures: dac_tau_ns 15.06 / 13.64 / 13.02 / 14.41 and model_code_err_pct 20.03 / 18.43 / - /
  24.11 % at tt / slow / fast / cold (commit aa4443f). The third attempt is the CI run named in
  doc/design_review.rst. The transistors' step has a kick of about 1 ns, a fast half in some 6 ns
  and a tail of some 20 ns, which one time constant cannot follow: the model's edge moves early at
  the first injection and late at the second. What would close it: the DAC's step response as a
  table (or two time constants) read from the same run, or a faster-settling DAC output.
- **A mismatch sample's calibration is sound but its residual is not.** Over samples 1 to 5 at tt
  the model locks every N within 563.87 us, but the main's offset through the ramps reaches 0.43 to
  0.51 % and the lock detector flags 6 to 32 losses (signoff sim of the model bench at tt, commit
  be9590d, schematic blocks). In sample 1 the stored offset D reads 66 LSB calibrated at -40 C and
  102 at 125 C at N = 20, and the fine gain changes 7.9 % over -40 to 125 C against 2.6 % at
  nominal: the rings' mismatch moves main against replica with temperature, which the stored
  offset cannot follow. The four attempts at matching the rings and the DAC (Ring, DAC) brought D
  from -134 to +1342 LSB down to -105 to +159 LSB at 3.2 GHz; residual and no_lock_loss stay pending.
- **A calibration that did not lock ended the model's run.** With a planted DAC mismatch the
  model exited on the first N that did not lock, so the bench printed no figure at all. Fix: an N
  that does not lock reads the run's own 1,000 us as its calibration time, a ramp that starts
  unlocked counts one loss and watches the main's offset from the calibration's end, and the
  ripple run reads the wandering edges.
