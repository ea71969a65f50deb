* chetrack behavioural loop: phase oscillator with injection, ideal pulse generator, divide-by-32

* one pulse of width pw corrects the phase by about beta sin(e), beta = kinj pw, so per injection
* e(k+1) = e(k) - beta sin e(k) + 2 pi N alpha: the phase transfer function to first order

.param fref=100e6 nn=32 alpha=0.0015 beta=1.3 pw=100p
.param f0={nn*fref*(1+alpha)} w0={2*3.141592653589793*f0} kinj={beta/pw} tq={0.25/(nn*fref)}
.param t1=5n kstep=20 ncyc=44 tsw={t1+(kstep-0.5)/fref} tstop={t1+(kstep+ncyc)/fref}

* reference edges at t1 + k/fref, a quarter output period later from edge kstep on
Vra ra 0 PULSE(0 1 {t1} 20p 20p {0.5/fref} {1/fref})
Vrb rb 0 PULSE(0 1 {t1+tq} 20p 20p {0.5/fref} {1/fref})
Bref ref 0 V = {time < tsw ? v(ra) : v(rb)}
* ideal pulse generator: pw at each rising reference edge
Vpa pa 0 PULSE(0 1 {t1} 10p 10p {pw} {1/fref})
Vpb pb 0 PULSE(0 1 {t1+tq} 10p 10p {pw} {1/fref})
Bp p 0 V = {time < tsw ? v(pa) : v(pb)}

* phase oscillator
Cx x 0 1
Cy y 0 1
Bw w 0 V = {w0 - kinj*v(p)*v(y)/sqrt(v(x)*v(x)+v(y)*v(y)+1e-12)}
Bx 0 x I = {-v(w)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x)}
By 0 y I = { v(w)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y)}
.ic v(x)=1 v(y)=0

* prescaler: divide-by-32, both edges counted by the logic
Aadc [x] [xd] adcb
.model adcb adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
Adiv xd dd div32
.model div32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1p fall_delay=1p)
Adac [dd] [div] dacb
.model dacb dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

.option method=trap
.tran 2p {tstop} 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_behav.dat v(x) v(ref) v(div)
.endc
.end
