* cosim_tb: chetrack_ctrl inside ngspice through d_cosim (Icarus), ideal clocks, one 64-cycle window
*
* Shows that the logic runs in ngspice and that its count of a TEST window (win32 = 2, 64
* reference cycles) equals ngspice's own count of the same div_clk edges, measured from the
* logic's win output. An ideal 100 MHz reference and an ideal div_clk square (a 3.21 GHz ring
* divided by 32: 128.4 edges expected in 64 cycles) enter through adc_bridge; the logic's
* outputs come back through dac_bridge. Every bridge and co-simulation delay is set (XSPICE
* defaults them to 1 ns).
*
* Compile the logic first, in the folder where ngspice runs (file name lower case):
*   iverilog -g2012 -o ctrl.vvp -DN=32 -DPRESET_BAND=8 -DPRESET_FINE_M=2048 -DPRESET_FINE_R=2048
*            -DOFFSET=0 -DWIN32=2 -DSETTLE=20 -DTRACK_AT=20 -DINJ_EN=1 -DPW=2
*            benches/loop_ctrl.sv rtl/*.sv
* (tests/logic/run.sh --cosim does that and runs this deck.)
*
* Prints: the logic's own line (logic_count = .. at_ns = .. fine_r_before = .. fine_r_after = ..),
* then ngspice_count (div_clk edges in the same window, counted by ngspice from its waveforms),
* ideal_count (2 x fdiv x window) and window_ns. A bench compares logic_count with ngspice_count.
*
* Measured (this deck with the tt header, vddl = 1.2 V; Icarus 13, ngspice 45, one thread):
*   logic_count = 128 at_ns = 1062.0 fine_r_before = 2048 fine_r_after = 2048
*   ngspice_count = 128, ideal_count = 128.4, window_ns = 640; 10.2 s CPU (9.4 s transient;
*   without d_cosim the same 263,000 time points take 1.6 s, so Icarus costs about 30 us a time
*   point; the Verilator build of the wrapper runs the deck in 2.9 s CPU). With fring = 3.26g: 131 and 131, fine_r 2048 -> 2047;
*   3.14g: 126 and 126, 2048 -> 2049; 3.2g: 128 and 128, held.
*
* Counting rule (the logic's): edges in [first reference edge, last reference edge) of the window,
* each edge taken at the first time point after its crossing of vddl/2, as adc_bridge passes it.

.param fref = 100meg        ; reference
.param fring = 3.21g        ; ring frequency: div_clk = fring / 32, not locked to the reference
.param tdiv = 1.37n         ; div_clk's first rising edge
.param tedge = 20p          ; edge time of the ideal squares
.csparam vhalf = {vddl/2}
.csparam fdiv = {fring/32}

* ---- ideal clocks at VDDL levels ----
Vref ref 0 PULSE(0 {vddl} 2n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Vdiv div 0 PULSE(0 {vddl} {tdiv} {tedge} {tedge} {16/fring-tedge} {32/fring})

* ---- into the logic: input vector din = {div_clk, ref_clk}, most significant bit first ----
aadc [div ref] [div_d ref_d] adc_in
.model adc_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)

* ---- the logic: outputs dout_ctrl = {en_bias .. pw, win}, then dout_code = {band, fine_m, fine_r} ----
actrl [div_d ref_d]
+ [en_bias_d en_main_d en_rep_d en_mux_d sel_d en_pre_d en_out_d inj_en_d pw1_d pw0_d win_d
+  b3 b2 b1 b0 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] ctrl
.model ctrl d_cosim(simulation="ivlng" sim_args=["ctrl.vvp"] delay=1p)

* ---- back to VDDL levels: the window, the replica path's power and the replica's fine LSB ----
adac [win_d en_rep_d en_pre_d sel_d r0] [win en_rep en_pre sel fine_r0] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=10p t_fall=10p)

.control
tran 5p 1.3u 0 5p
rusage trantime
* window from the logic's win output, moved back onto the reference edges that made it
meas tran t_on  when v(win)=$&vhalf rise=1
meas tran t_off when v(win)=$&vhalf fall=1
let n   = length(time)
let n1  = n - 1
let n2  = n - 2
let tt  = time[1,$&n1]
let dv  = v(div) gt vhalf
let rv  = v(ref) gt vhalf
let de  = abs(dv[1,$&n1] - dv[0,$&n2])
let re  = (rv[1,$&n1] - rv[0,$&n2]) gt 0
let ta  = vecmax(tt * re * (tt le t_on))
let tb  = vecmax(tt * re * (tt le t_off))
let ngspice_count = mean(de * (tt ge ta) * (tt lt tb)) * length(de)
let window_ns = (tb - ta) * 1e9
let ideal_count = 2 * fdiv * (tb - ta)
echo "ngspice_count = $&ngspice_count"
echo "ideal_count = $&ideal_count"
echo "window_ns = $&window_ns"
.endc
