* outbuf bench
* a corner header goes in front: models, .temp, vdd, vddl
.include ../../cells/outbuf.sp

* swing a side, common-mode shift, frequency
.param vswing=0.3 dcm=0 fin=3.2g

Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vss vss 0 0
Ven en 0 {vddl}
* ib_buf from vcc
Iib vcc ib 25u

* ring ob buffer levels, high level vcc - vbe(T)
Bcm cm 0 V = v(vcc) - (0.85 - 1.0m*(temper-27)) - {vswing/2} + {dcm}
Vip ip cm dc 0 ac 0.5 sin(0 {vswing/2} {fin})
Vin in cm dc 0 ac 0.5 180 sin(0 {-vswing/2} {fin})

Xdut vcc vddl vss ib en ip in op on outbuf

* pad load, 100 fF a side
Clp op 0 100f
Cln on 0 100f

* rshunt puts 1 Tohm from every node to ground, because without it the npn13G2 self-heating
* node makes the operating point depend on the solver's path and the unloaded cell did not converge
.options method=trap rshunt=1e12

.control
* 3.2 GHz, last 6.4 cycles, 1/100 of a period a step
tran 1p 5n 0 3p
meas tran opmax max v(op) from=3n to=5n
meas tran opmin min v(op) from=3n to=5n
meas tran onmax max v(on) from=3n to=5n
meas tran onmin min v(on) from=3n to=5n
meas tran ivcc avg i(vvcc) from=3n to=5n
meas tran ivddl avg i(vvddl) from=3n to=5n
let vd = v(op) - v(on)
meas tran tr1 when vd=0 rise=6
meas tran tr2 when vd=0 rise=7
meas tran tf1 when vd=0 fall=1 td=$&tr1
* swing the smaller of op and on, duty differential
let sw = min($&opmax - $&opmin, $&onmax - $&onmin)*1000
let duty = ($&tf1 - $&tr1)/($&tr2 - $&tr1)*100
let pw = -($&ivcc*v(vcc)[0] + $&ivddl*v(vddl)[0])*1000
echo "out_swing_mv = $&sw"
echo "duty_pct = $&duty"
echo "power_mw = $&pw"
* 2.0 GHz, last 6 cycles
alterparam fin = 2e9
reset
tran 1p 6n 0 3p
meas tran opmax2 max v(op) from=3n to=6n
meas tran opmin2 min v(op) from=3n to=6n
meas tran onmax2 max v(on) from=3n to=6n
meas tran onmin2 min v(on) from=3n to=6n
let sw2 = min($&opmax2 - $&opmin2, $&onmax2 - $&onmin2)*1000
echo "out_swing_2g_mv = $&sw2"
* input capacitance a side, balanced point, C = Im(I)/(2 pi f V)
ac lin 1 3.2e9 3.2e9
let cin = imag(-i(vip))/(2*pi*3.2e9*0.5)*1e15
echo "cin_ff = $&cin"
.endc
.end
