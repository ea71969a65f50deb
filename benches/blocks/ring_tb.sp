* ring_tb: the ring's power-down, restart, port voltages, and what one injection pulse does to its lines
*
* What it shows, at x = 0.45 (isig 110 uA, ilat 90 uA, ib 25 uA), 15 fF on each oa output and 20 fF
* on each ob output. Run 1: en low for 3 ns, then high; one injection pulse (0 / vddl, 80 ps) at 36 ns.
*   isig_v, ilat_v, ib_v   port voltages with en high, averaged over 30..36 ns (contract: 0.5 to 1.3 V)
*   gi_v                   the injection copy's own gate node, same window
*   ioff_ma                current into the cell's vcc pin with en low (buffers, bias chain)
*   ion_ma                 the same with en high, oscillating
*   isig_off_v             isig port with en low (the DAC's current shunted to vss)
*   restart_ns             from en rising to 100 mV of differential swing at oa
*   f_ghz                  free-running frequency after the restart (30..33 ns)
*   kick_mv, ilat_kick_mv  how far the pulse moves the isig and ilat lines: their mean over
*                          0.5..1.5 ns after the pulse against 35..36 ns (the tails follow the
*                          lines, so a move here moves the frequency for as long as it lasts)
*   gi_dip_mv, vb_dip_mv   largest dip of the copy's own gate node and of the cascodes' base line
* Run 2: en high from the start, the ring started by one 100 ps kick on inj at 0.1 ns.
*   start_per_ppm          the period over 4 cycles from 3 ns, against 8 cycles from 13 ns
* Models, temperature and the parameters vdd and vddl come from the corner header that the run
* puts before this deck.

.include ../../cells/ring.sp

.param x=0.45
.param itot=200u
* run 1: en low until ten, then high; run 2 (ehi=1, ten=1p, tinj=0.1n): en high throughout
.param ehi=0 ten=3n tinj=36n

Vcc  vcc  0 {vdd}
Vddl vddl 0 {vddl}
Vbs  vbs  0 {vdd}
Iis vbs isig {itot*(1-x)}
Iil vbs ilat {itot*x}
Iib vbs ib   25u
* the DAC's current recharges the 1.3 pF reference lines after en rises: about 15 ns
Ven en  0 PWL(0 {ehi*vddl} {ten} {ehi*vddl} {ten+20p} {vddl})
Vin inj 0 PULSE(0 {vddl} {tinj} 20p 20p 80p 100n)

XR vcc vddl 0 isig ilat ib en inj oap oan obp obn ring
Cla oap 0 15f
Clb oan 0 15f
Clc obp 0 20f
Cld obn 0 20f

.option method=trap

.control
set noaskquit
tran 2p 38n 0 6p
let vd = v(oap) - v(oan)
meas tran ioff avg i(vcc) from=2n to=3n
meas tran isoff avg v(isig) from=2n to=3n
meas tran ion avg i(vcc) from=30n to=36n
meas tran isig_v avg v(isig) from=30n to=36n
meas tran ilat_v avg v(ilat) from=30n to=36n
meas tran ib_v avg v(ib) from=30n to=36n
meas tran gi_v avg v(xr.gi) from=30n to=36n
let tst = 0
meas tran tst when vd=0.1 cross=1 td=3n
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=30n
meas tran tb when vd=0 rise=9 td=30n
meas tran is0 avg v(isig) from=35n to=36n
meas tran is1 avg v(isig) from=36.5n to=37.5n
meas tran il0 avg v(ilat) from=35n to=36n
meas tran il1 avg v(ilat) from=36.5n to=37.5n
meas tran gi0 avg v(xr.gi) from=35n to=36n
meas tran gimin min v(xr.gi) from=36n to=38n
meas tran vb0 avg v(xr.vb) from=35n to=36n
meas tran vbmin min v(xr.vb) from=36n to=38n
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
