* pulsegen bench
.include ../../cells/pulsegen.sp
.include ../../cells/refbuf.sp
.include ../../cells/ring.sp
.include ../../top/chetrack_analog.sp

* supplies through the package, sources referred to the chip's own rails
Vvcc  vcc_pad  0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup  vcc_pad vddl_pad vcc vddl vss vccr vssr supply

* reference through 50 ohm with the lock deck's 100 ps edges, one width code a period, then en low
Vrs  rs   vss pulse(0 {vddl} 1n 100p 100p 4.9n 10n)
Rrs  rs   refin 50
Vmr  vddl vddl_ref 0
Xref vddl_ref vss vddl_ref refin ref refbuf
Cwref ref vss 20f ; wire estimate as in the top

* controls as logic outputs through 1 k
Ven  ens  vss pwl(0 {vddl} 37n {vddl} 37.02n 0)
Rden ens  en 1k
Vp0  pw0s vss pwl(0 0 7n 0 7.02n {vddl} 17n {vddl} 17.02n 0 27n 0 27.02n {vddl})
Rdp0 pw0s pw0 1k
Vp1  pw1s vss pwl(0 0 17n 0 17.02n {vddl})
Rdp1 pw1s pw1 1k
Vmp  vddl vddl_pg 0
XPG  vddl_pg vss ref en pw0 pw1 inj pulsegen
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
let vr = v(ref) - v(vss)
let vin = v(refin) - v(vss)
let h = 0.5*(v(vddl)[0] - v(vss)[0])
let lo = 0.4*h
let hi = 1.6*h

* width, edges and delays, one code a period
let k = 0
while k < 4
  let td = k*10n
  meas tran w trig vi val=$&h td=$&td rise=1 targ vi val=$&h td=$&td fall=1
  meas tran tr trig vi val=$&lo td=$&td rise=1 targ vi val=$&hi td=$&td rise=1
  meas tran tf trig vi val=$&hi td=$&td fall=1 targ vi val=$&lo td=$&td fall=1
  meas tran dr trig vr val=$&h td=$&td rise=1 targ vi val=$&h td=$&td rise=1
  meas tran di trig vin val=$&h td=$&td rise=1 targ vi val=$&h td=$&td rise=1
  let pw_ps = w*1e12
  let rise_ps = tr*1e12
  let fall_ps = tf*1e12
  let ref_inj_ps = dr*1e12
  let refin_inj_ps = di*1e12
  echo "pw$&k: width_ps = $&pw_ps rise_ps = $&rise_ps fall_ps = $&fall_ps ref_to_inj_ps = $&ref_inj_ps refin_to_inj_ps = $&refin_inj_ps"
  let k = k + 1
end

* power of each block over the first three periods
meas tran iref avg i(Vmr) from=1n to=31n
meas tran ipg avg i(Vmp) from=1n to=31n
let refbuf_mw = iref*v(vddl)[0]*1e3
let pulsegen_mw = ipg*v(vddl)[0]*1e3
echo "refbuf_mw = $&refbuf_mw"
echo "pulsegen_mw = $&pulsegen_mw"

* every lv node against vss while en is high
* The limits are vddl - 1.32 V and vss + 1.32 V, because every lv device has a terminal on a rail.
foreach node refin xref.x1 xref.s1 xref.x2 xref.x3 ref xpg.rn xpg.x1 xpg.a xpg.m xpg.b0 xpg.b1 xpg.db xpg.pn xpg.x2 inj xmain.injb
  let vn = v($node) - v(vss)
  meas tran top max vn from=0.5n to=37n
  meas tran bottom min vn from=0.5n to=37n
  echo "node $node max_v = $&top min_v = $&bottom"
end
let rail = v(vddl) - v(vss)
meas tran rail_top max rail from=0.5n to=37n
meas tran rail_bottom min rail from=0.5n to=37n
echo "vddl max_v = $&rail_top min_v = $&rail_bottom"

meas tran voff max vi from=37.5n to=60n
echo "inj_off_max_v = $&voff"
.endc

.end
