* cosim bench
* a corner header goes in front for vddl, and ctrl.vvp must lie in the folder where ngspice runs,
* compiled from the repository's root as tests/logic/run.sh --cosim does
*   iverilog -g2012 -o ctrl.vvp -DN=32 -DPRESET_BAND=8 -DPRESET_FINE_M=2048 -DPRESET_FINE_R=2048
*            -DOFFSET=0 -DWIN32=2 -DSETTLE=20 -DTRACK_AT=20 -DINJ_EN=1 -DPW=2
*            benches/loop_ctrl.sv rtl/*.sv

.param fref = 100meg        ; reference
.param fring = 3.21g        ; ring, not locked to the reference
.param tdiv = 1.37n         ; div_clk's first rising edge
.param tedge = 20p          ; edge time of the ideal squares
.csparam vhalf = {vddl/2}
.csparam fdiv = {fring/32}

* ideal clocks at vddl levels
Vref ref 0 PULSE(0 {vddl} 2n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Vdiv div 0 PULSE(0 {vddl} {tdiv} {tedge} {tedge} {16/fring-tedge} {32/fring})

* into the logic, din = {div_clk, ref_clk}
* every bridge and co-simulation delay is set, because xspice defaults them to 1 ns
aadc [div ref] [div_d ref_d] adc_in
.model adc_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)

* the logic, dout_ctrl = {en_bias .. pw, win}, then dout_code = {band, fine_m, fine_r}
actrl [div_d ref_d]
+ [en_bias_d en_main_d en_rep_d en_mux_d sel_d en_pre_d en_out_d inj_en_d pw1_d pw0_d win_d
+  b3 b2 b1 b0 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] ctrl
.model ctrl d_cosim(simulation="ivlng" sim_args=["ctrl.vvp"] delay=1p)

* back to vddl levels: window, replica path's power, replica's fine lsb
adac [win_d en_rep_d en_pre_d sel_d r0] [win en_rep en_pre sel fine_r0] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=10p t_fall=10p)

.control
tran 5p 1.3u 0 5p
rusage trantime
* window from win, moved back onto the reference edges that made it
* the logic counts div_clk edges from the window's first reference edge up to its last, each at
* the first time point after its crossing, as adc_bridge passes it, and so does ngspice here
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
