* ring bench
.include ../../cells/ring.sp
.include ../../cells/pulsegen.sp
.include ../../cells/refbuf.sp
.include ../../top/chetrack_analog.sp

.param x=0.45
.param itot=200u
* run 1: en low until ten, then high; run 2 (ehi=1, ten=1p, tinj=0.1n): en high throughout
.param ehi=0 ten=3n tinj=36n

* supplies through the package, sources referred to the chip's own rails
Vvcc  vcc_pad  0 {vdd}
Vvddl vddl_pad 0 {vddl}
Xsup  vcc_pad vddl_pad vcc vddl vss vccr vssr supply
Iis vcc isig {itot*(1-x)}
Iil vcc ilat {itot*x}
Iib vcc ib   25u
* the dac's current recharges the 1.3 pF reference lines after en rises: about 15 ns
Ven en  vss PWL(0 {ehi*vddl} {ten} {ehi*vddl} {ten+20p} {vddl})

* one reference edge through 50 ohm, refbuf and the pulse generator at pw 00
Vrs rs vss PULSE(0 {vddl} {tinj} 100p 100p 2n 100n)
Rrs rs refin 50
Xref vddl vss vddl refin ref refbuf
Cwref ref vss 20f ; wire estimate as in the top
Xpg vddl vss ref vddl vss vss inj pulsegen
Cwinj inj vss 3f ; wire estimate as in the top

XR vcc vddl vss isig ilat ib en inj oap oan obp obn ring
Cla oap vss 25f ; mux input and wire (estimate)
Clb oan vss 25f
Clc obp vss 26f ; output buffer input and wire (estimate)
Cld obn vss 26f

.option method=trap
* the operating point with en low stopped on the npn self-heating limiter without these
.nodeset v(xr.vb)=1.85 v(xr.vcb)=1.57 v(xr.vq)=1.48 v(xr.vm)=0.74 v(xr.gi)=1.28 v(isig)=1.06 v(ilat)=1.01
.control
set noaskquit
set num_threads=1
tran 2p 38n 0 6p
let vd = v(oap) - v(oan)
let visig = v(isig) - v(vss)
let vilat = v(ilat) - v(vss)
let vib = v(ib) - v(vss)
let vgi = v(xr.gi) - v(vss)
let vvb = v(xr.vb) - v(vss)
meas tran ioff avg i(vvcc) from=2n to=3n
meas tran isoff avg visig from=2n to=3n
meas tran ion avg i(vvcc) from=30n to=36n
meas tran isig_v avg visig from=30n to=36n
meas tran ilat_v avg vilat from=30n to=36n
meas tran ib_v avg vib from=30n to=36n
meas tran gi_v avg vgi from=30n to=36n
let tst = 0
meas tran tst when vd=0.1 cross=1 td=3n
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=30n
meas tran tb when vd=0 rise=9 td=30n
meas tran is0 avg visig from=35n to=36n
meas tran is1 avg visig from=36.5n to=37.5n
meas tran il0 avg vilat from=35n to=36n
meas tran il1 avg vilat from=36.5n to=37.5n
meas tran gi0 avg vgi from=35n to=36n
meas tran gimin min vgi from=36n to=38n
meas tran vb0 avg vvb from=35n to=36n
meas tran vbmin min vvb from=36n to=38n
let ioff_ma = -ioff*1e3
let ion_ma = -ion*1e3
let restart_ns = (tst - 3.02e-9)*1e9
let f_ghz = 8/(tb - ta)/1e9
let kick_mv = (is0 - is1)*1e3
let ilat_kick_mv = (il0 - il1)*1e3
let gi_dip_mv = (gi0 - gimin)*1e3
let vb_dip_mv = (vb0 - vbmin)*1e3
echo "isig_v = $&isig_v"
echo "ilat_v = $&ilat_v"
echo "ib_v = $&ib_v"
echo "gi_v = $&gi_v"
echo "ioff_ma = $&ioff_ma"
echo "ion_ma = $&ion_ma"
echo "isig_off_v = $&isoff"
echo "restart_ns = $&restart_ns"
echo "f_ghz = $&f_ghz"
echo "kick_mv = $&kick_mv"
echo "ilat_kick_mv = $&ilat_kick_mv"
echo "gi_dip_mv = $&gi_dip_mv"
echo "vb_dip_mv = $&vb_dip_mv"
* run 2: the start-up kick
alterparam ehi=1
alterparam ten=1e-12
alterparam tinj=1e-10
reset
tran 2p 16.5n 0 6p
let vd = v(oap) - v(oan)
meas tran tsa when vd=0 rise=1 td=3n
meas tran tsb when vd=0 rise=5 td=3n
meas tran tea when vd=0 rise=1 td=13n
meas tran teb when vd=0 rise=9 td=13n
let start_per_ppm = (((tsb - tsa)/4)/((teb - tea)/8) - 1)*1e6
echo "start_per_ppm = $&start_per_ppm"
.endc

.end
