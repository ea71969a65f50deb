* pulsegen bench: pulse width per pw code, edges, power at 100 MHz, inj with en low
* The cell: cells/pulsegen.sp. ref is an ideal 100 MHz CMOS clock with 20 ps edges (what refbuf
* gives into its 30 fF); the load on inj is the ring's injection gate plus wire, 15 fF.
* Four ref periods, one per code (pw1 pw0 = 00, 01, 10, 11; pw changes while ref is low), then en
* goes low for two periods. Corner, models and the parameter vddl come from the header that the
* runner puts in front of this deck.
.include ../../cells/pulsegen.sp

Vdd  vddl 0 {vddl}
Vref ref  0 pulse(0 {vddl} 1n 20p 20p 4.98n 10n)
Ven  en   0 pwl(0 {vddl} 37n {vddl} 37.02n 0)
Vp0  pw0  0 pwl(0 0 7n 0 7.02n {vddl} 17n {vddl} 17.02n 0 27n 0 27.02n {vddl})
Vp1  pw1  0 pwl(0 0 17n 0 17.02n {vddl})
XPG  vddl 0 ref en pw0 pw1 inj pulsegen
Cinj inj 0 15f

.option method=trap
.tran 1p 60n 0 2p

.meas tran w0  trig v(inj) val='vddl/2' td=0n rise=1 targ v(inj) val='vddl/2' td=0n fall=1
.meas tran tr0 trig v(inj) val='0.2*vddl' td=0n rise=1 targ v(inj) val='0.8*vddl' td=0n rise=1
.meas tran tf0 trig v(inj) val='0.8*vddl' td=0n fall=1 targ v(inj) val='0.2*vddl' td=0n fall=1
.meas tran w1  trig v(inj) val='vddl/2' td=10n rise=1 targ v(inj) val='vddl/2' td=10n fall=1
.meas tran tr1 trig v(inj) val='0.2*vddl' td=10n rise=1 targ v(inj) val='0.8*vddl' td=10n rise=1
.meas tran tf1 trig v(inj) val='0.8*vddl' td=10n fall=1 targ v(inj) val='0.2*vddl' td=10n fall=1
.meas tran w2  trig v(inj) val='vddl/2' td=20n rise=1 targ v(inj) val='vddl/2' td=20n fall=1
.meas tran tr2 trig v(inj) val='0.2*vddl' td=20n rise=1 targ v(inj) val='0.8*vddl' td=20n rise=1
.meas tran tf2 trig v(inj) val='0.8*vddl' td=20n fall=1 targ v(inj) val='0.2*vddl' td=20n fall=1
.meas tran w3  trig v(inj) val='vddl/2' td=30n rise=1 targ v(inj) val='vddl/2' td=30n fall=1
.meas tran tr3 trig v(inj) val='0.2*vddl' td=30n rise=1 targ v(inj) val='0.8*vddl' td=30n rise=1
.meas tran tf3 trig v(inj) val='0.8*vddl' td=30n fall=1 targ v(inj) val='0.2*vddl' td=30n fall=1
.meas tran iavg avg i(Vdd) from=0.5n to=40.5n
.meas tran voff max v(inj) from=37.5n to=60n
.meas tran pw0_ps param='w0*1e12'
.meas tran pw1_ps param='w1*1e12'
.meas tran pw2_ps param='w2*1e12'
.meas tran pw3_ps param='w3*1e12'
.meas tran edge_ps param='max(max(max(tr0,tf0),max(tr1,tf1)),max(max(tr2,tf2),max(tr3,tf3)))*1e12'
* supply power of the cell alone over the four pulse periods (ref's gate charge is refbuf's)
.meas tran power_mw param='-iavg*vddl*1e3'
.meas tran inj_off_max_v param='voff'
.end
