* refbuf bench
* a corner header goes in front: models, .temp, vdd, vddl
.include ../../cells/refbuf.sp

* square (q) and sine (s) reference, own supplies
Vdq  vq 0 {vddl}
Vds  vs 0 {vddl}
Ven  en 0 pwl(0 {vddl} 41n {vddl} 41.02n 0)
Vsq  rq 0 pulse(0 {vddl} 1n 200p 200p 4.8n 10n)
Vsn  rs 0 sin({vddl/2} {vddl/2} 100meg 0 0 -90)
XQ   vq 0 en rq oq refbuf
XS   vs 0 en rs os refbuf
* pulse generator and logic
Cq   oq 0 30f
Cs   os 0 30f

.option method=trap
.tran 1p 60n 0 5p

* third period, 20 to 30 ns
.meas tran dq  trig v(rq) val='vddl/2' td=20n rise=1 targ v(oq) val='vddl/2' td=20n rise=1
.meas tran ds  trig v(rs) val='vddl/2' td=20n rise=1 targ v(os) val='vddl/2' td=20n rise=1
.meas tran rq  trig v(oq) val='0.2*vddl' td=20n rise=1 targ v(oq) val='0.8*vddl' td=20n rise=1
.meas tran fq  trig v(oq) val='0.8*vddl' td=20n fall=1 targ v(oq) val='0.2*vddl' td=20n fall=1
.meas tran rs  trig v(os) val='0.2*vddl' td=20n rise=1 targ v(os) val='0.8*vddl' td=20n rise=1
.meas tran fs  trig v(os) val='0.8*vddl' td=20n fall=1 targ v(os) val='0.2*vddl' td=20n fall=1
.meas tran hq  trig v(oq) val='vddl/2' td=20n rise=1 targ v(oq) val='vddl/2' td=20n fall=1
.meas tran hs  trig v(os) val='vddl/2' td=20n rise=1 targ v(os) val='vddl/2' td=20n fall=1
.meas tran tq  trig v(oq) val='vddl/2' td=20n rise=1 targ v(oq) val='vddl/2' td=20n rise=2
.meas tran ts  trig v(os) val='vddl/2' td=20n rise=1 targ v(os) val='vddl/2' td=20n rise=2
.meas tran iq  avg i(Vdq) from=10n to=40n
.meas tran is  avg i(Vds) from=10n to=40n
* en low from 41 ns
.meas tran offq max v(oq) from=42n to=60n
.meas tran offs max v(os) from=42n to=60n
.meas tran ioff avg i(Vds) from=45n to=60n

* figures
.meas tran delay_sq_ps   param='dq*1e12'
.meas tran delay_sine_ps param='ds*1e12'
.meas tran rise_sq_ps    param='rq*1e12'
.meas tran rise_sine_ps  param='rs*1e12'
.meas tran fall_sq_ps    param='fq*1e12'
.meas tran fall_sine_ps  param='fs*1e12'
.meas tran duty_sq_pct   param='100*hq/tq'
.meas tran duty_sine_pct param='100*hs/ts'
.meas tran power_sq_mw   param='-iq*vddl*1e3'
.meas tran power_sine_mw param='-is*vddl*1e3'
* worse of the two inputs
.meas tran delay_ps param='max(dq,ds)*1e12'
.meas tran rise_ps  param='max(rq,rs)*1e12'
.meas tran fall_ps  param='max(fq,fs)*1e12'
.meas tran duty_pct param='abs(hq/tq-0.5) > abs(hs/ts-0.5) ? 100*hq/tq : 100*hs/ts'
.meas tran power_mw param='max(-iq,-is)*vddl*1e3'
* en low
.meas tran ref_off_max_v param='max(offq,offs)'
.meas tran power_off_uw  param='-ioff*vddl*1e6'
.end
