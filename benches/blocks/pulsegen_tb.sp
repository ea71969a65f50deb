* pulsegen bench
.include ../../cells/pulsegen.sp
.include ../../cells/refbuf.sp
.include ../../cells/ring.sp
.include ../../top/chetrack_analog.sp

* supplies through the package, sources referred to the chip's own rails
Vvcc  vcc_pad  0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup  vcc_pad vddl_pad vcc vddl vss vccr vssr supply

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
* the ring load's operating point stopped on the npn self-heating limiter at ss, 125 C without these
.nodeset v(xmain.vb)=1.85 v(xmain.vcb)=1.57 v(xmain.vq)=1.48 v(xmain.vm)=0.74 v(xmain.gi)=1.28 v(sm)=1.06 v(lm)=1.01
.control
set num_threads=1
tran 1p 60n 0 2p
let vi = v(inj) - v(vss)
let h = 0.5*(v(vddl)[0] - v(vss)[0])
let lo = 0.4*h
let hi = 1.6*h
meas tran w0 trig vi val=$&h td=0n rise=1 targ vi val=$&h td=0n fall=1
meas tran tr0 trig vi val=$&lo td=0n rise=1 targ vi val=$&hi td=0n rise=1
meas tran tf0 trig vi val=$&hi td=0n fall=1 targ vi val=$&lo td=0n fall=1
meas tran w1 trig vi val=$&h td=10n rise=1 targ vi val=$&h td=10n fall=1
meas tran tr1 trig vi val=$&lo td=10n rise=1 targ vi val=$&hi td=10n rise=1
meas tran tf1 trig vi val=$&hi td=10n fall=1 targ vi val=$&lo td=10n fall=1
meas tran w2 trig vi val=$&h td=20n rise=1 targ vi val=$&h td=20n fall=1
meas tran tr2 trig vi val=$&lo td=20n rise=1 targ vi val=$&hi td=20n rise=1
meas tran tf2 trig vi val=$&hi td=20n fall=1 targ vi val=$&lo td=20n fall=1
meas tran w3 trig vi val=$&h td=30n rise=1 targ vi val=$&h td=30n fall=1
meas tran tr3 trig vi val=$&lo td=30n rise=1 targ vi val=$&hi td=30n rise=1
meas tran tf3 trig vi val=$&hi td=30n fall=1 targ vi val=$&lo td=30n fall=1
meas tran peak max vi from=1n to=2n
meas tran voff max vi from=37.5n to=60n
let pw0_ps = w0*1e12
let pw1_ps = w1*1e12
let pw2_ps = w2*1e12
let pw3_ps = w3*1e12
let edge_ps = max(max(max(tr0,tf0),max(tr1,tf1)),max(max(tr2,tf2),max(tr3,tf3)))*1e12
echo "pw0_ps = $&pw0_ps"
echo "pw1_ps = $&pw1_ps"
echo "pw2_ps = $&pw2_ps"
echo "pw3_ps = $&pw3_ps"
echo "edge_ps = $&edge_ps"
echo "peak_v = $&peak"
echo "inj_off_max_v = $&voff"
.endc

.end
