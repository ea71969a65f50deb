* ring_tb: the ring's power-down, restart, port voltages and the injection's kick on its lines
*
* What it shows, at x = 0.45 (isig 110 uA, ilat 90 uA, ib 25 uA), 15 fF on each oa output and 20 fF
* on each ob output:
*   isig_v, ilat_v, ib_v   port voltages with en high, averaged over 30..36 ns (contract: 0.5 to 1.3 V)
*   ioff_ma                current into the cell's vcc pin with en low (buffers, bleed, bias chain)
*   ion_ma                 the same with en high, oscillating
*   isig_off_v             isig port with en low (the DAC's current shunted to vss)
*   restart_ns             from en rising to 100 mV of differential swing at oa
*   f_ghz                  free-running frequency after the restart
*   kick_mv                largest dip of the isig line during one injection pulse (0 / vddl, 100 ps)
*   vb_dip_mv              largest dip of the injection cascodes' base line during that pulse
* Models, temperature and the parameters vdd and vddl come from the corner header that the run
* puts before this deck.

.include ../../cells/ring.sp

.param x=0.45
.param itot=200u

Vcc  vcc  0 {vdd}
Vddl vddl 0 {vddl}
Vbs  vbs  0 {vdd}
Iis vbs isig {itot*(1-x)}
Iil vbs ilat {itot*x}
Iib vbs ib   25u
* en low for 3 ns, then high (the DAC's current recharges the 1.3 pF reference lines: about 15 ns);
* one injection pulse at 36 ns
Ven en  0 PWL(0 0 3n 0 3.02n {vddl})
Vin inj 0 PULSE(0 {vddl} 36n 20p 20p 80p 100n)

XR vcc vddl 0 isig ilat ib en inj oap oan obp obn ring
Cla oap 0 15f
Clb oan 0 15f
Clc obp 0 20f
Cld obn 0 20f

.option method=trap

.control
set noaskquit
tran 2p 37.5n 0 6p
let vd = v(oap) - v(oan)
meas tran ioff avg i(vcc) from=2n to=3n
meas tran isoff avg v(isig) from=2n to=3n
meas tran ion avg i(vcc) from=30n to=36n
meas tran isig_v avg v(isig) from=30n to=36n
meas tran ilat_v avg v(ilat) from=30n to=36n
meas tran ib_v avg v(ib) from=30n to=36n
let tst = 0
meas tran tst when vd=0.1 cross=1 td=3n
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 td=30n
meas tran tb when vd=0 rise=9 td=30n
meas tran is0 avg v(isig) from=35n to=36n
meas tran ismin min v(isig) from=36n to=37.5n
meas tran vb0 avg v(xr.vb) from=35n to=36n
meas tran vbmin min v(xr.vb) from=36n to=37.5n
let ioff_ma = -ioff*1e3
let ion_ma = -ion*1e3
let restart_ns = (tst - 3.02e-9)*1e9
let f_ghz = 8/(tb - ta)/1e9
let kick_mv = (is0 - ismin)*1e3
let vb_dip_mv = (vb0 - vbmin)*1e3
echo "isig_v = $&isig_v"
echo "ilat_v = $&ilat_v"
echo "ib_v = $&ib_v"
echo "ioff_ma = $&ioff_ma"
echo "ion_ma = $&ion_ma"
echo "isig_off_v = $&isoff"
echo "restart_ns = $&restart_ns"
echo "f_ghz = $&f_ghz"
echo "kick_mv = $&kick_mv"
echo "vb_dip_mv = $&vb_dip_mv"
.endc

.end
