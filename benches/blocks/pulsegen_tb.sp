* pulsegen bench
.include ../../cells/pulsegen.sp
.include ../../cells/refbuf.sp
.include ../../cells/ring.sp
.include ../../top/chetrack_analog.sp

* supplies through the package, sources referred to the chip's own rails
Vvcc  vcc_pad  0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup  vcc_pad vddl_pad vcc vddl vss supply

* reference through 50 ohm and refbuf, one width code a period, then en low
Vrs  rs   vss pulse(0 {vddl} 1n 200p 200p 4.8n 10n)
Rrs  rs   refin 50
Xref vddl vss vddl refin ref refbuf
Cwref ref vss 20f ; wire estimate as in the top
Ven  en   vss pwl(0 {vddl} 37n {vddl} 37.02n 0)
Vp0  pw0  vss pwl(0 0 7n 0 7.02n {vddl} 17n {vddl} 17.02n 0 27n 0 27.02n {vddl})
Vp1  pw1  vss pwl(0 0 17n 0 17.02n {vddl})
XPG  vddl vss ref en pw0 pw1 inj pulsegen
Cwinj inj vss 3f ; wire estimate as in the top

* load: the main ring near 3.2 GHz
Ism  vcc sm 116u
Ilm  vcc lm 84u
Ibm  vcc bm 25u
Xmain vcc vddl vss sm lm bm vddl inj oap oan obp obn ring
Ca1 oap vss 25f
Ca2 oan vss 25f
Cb1 obp vss 26f
Cb2 obn vss 26f

.option method=trap
.tran 1p 60n 0 2p

.meas tran w0  trig v(inj,vss) val='vddl/2' td=0n rise=1 targ v(inj,vss) val='vddl/2' td=0n fall=1
.meas tran tr0 trig v(inj,vss) val='0.2*vddl' td=0n rise=1 targ v(inj,vss) val='0.8*vddl' td=0n rise=1
.meas tran tf0 trig v(inj,vss) val='0.8*vddl' td=0n fall=1 targ v(inj,vss) val='0.2*vddl' td=0n fall=1
.meas tran w1  trig v(inj,vss) val='vddl/2' td=10n rise=1 targ v(inj,vss) val='vddl/2' td=10n fall=1
.meas tran tr1 trig v(inj,vss) val='0.2*vddl' td=10n rise=1 targ v(inj,vss) val='0.8*vddl' td=10n rise=1
.meas tran tf1 trig v(inj,vss) val='0.8*vddl' td=10n fall=1 targ v(inj,vss) val='0.2*vddl' td=10n fall=1
.meas tran w2  trig v(inj,vss) val='vddl/2' td=20n rise=1 targ v(inj,vss) val='vddl/2' td=20n fall=1
.meas tran tr2 trig v(inj,vss) val='0.2*vddl' td=20n rise=1 targ v(inj,vss) val='0.8*vddl' td=20n rise=1
.meas tran tf2 trig v(inj,vss) val='0.8*vddl' td=20n fall=1 targ v(inj,vss) val='0.2*vddl' td=20n fall=1
.meas tran w3  trig v(inj,vss) val='vddl/2' td=30n rise=1 targ v(inj,vss) val='vddl/2' td=30n fall=1
.meas tran tr3 trig v(inj,vss) val='0.2*vddl' td=30n rise=1 targ v(inj,vss) val='0.8*vddl' td=30n rise=1
.meas tran tf3 trig v(inj,vss) val='0.8*vddl' td=30n fall=1 targ v(inj,vss) val='0.2*vddl' td=30n fall=1
.meas tran peak max v(inj,vss) from=1n to=2n
.meas tran voff max v(inj,vss) from=37.5n to=60n
.meas tran pw0_ps param='w0*1e12'
.meas tran pw1_ps param='w1*1e12'
.meas tran pw2_ps param='w2*1e12'
.meas tran pw3_ps param='w3*1e12'
.meas tran edge_ps param='max(max(max(tr0,tf0),max(tr1,tf1)),max(max(tr2,tf2),max(tr3,tf3)))*1e12'
.meas tran peak_v param='peak'
.meas tran inj_off_max_v param='voff'
.end
