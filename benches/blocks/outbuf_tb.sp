* outbuf_tb: clock output buffer into 100 fF a side, driven as by the main ring's ob buffer
* Prints: out_swing_mv (3.2 GHz, single-ended peak-to-peak, the smaller of op and on),
* out_swing_2g_mv (same at 2.0 GHz), duty_pct (differential, op - on, at 3.2 GHz),
* power_mw (vcc and vddl, the 25 uA of ib included), cin_ff (input capacitance of one side,
* small signal at the balanced point, differential drive, 3.2 GHz).
* Models, temperature and the parameters vdd, vddl come from the corner header read before it.
.include ../../cells/outbuf.sp

* vswing: input swing a side; dcm: shift of the input common mode; fin: input frequency
.param vswing=0.3 dcm=0 fin=3.2g

Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vss vss 0 0
Ven en 0 {vddl}
* the bias block's ib_buf: 25 uA from vcc into the port
Iib vcc ib 25u

* ring ob buffer levels: high level vcc - Vbe(T) of its emitter follower (0.85 V at 27 C,
* -1 mV/K), swing vswing a side, common mode half a swing below the high level
Bcm cm 0 V = v(vcc) - (0.85 - 1.0m*(temper-27)) - {vswing/2} + {dcm}
Vip ip cm dc 0 ac 0.5 sin(0 {vswing/2} {fin})
Vin in cm dc 0 ac 0.5 180 sin(0 {-vswing/2} {fin})

Xdut vcc vddl vss ib en ip in op on outbuf

* the datasheet load: 100 fF on each output
Clp op 0 100f
Cln on 0 100f

* rshunt: 1 Tohm from every node to ground (2.5 pA at most); the npn13G2 self-heating node
* otherwise makes the operating point depend on the solver's path (see the cell's notes)
.options method=trap rshunt=1e12

.control
* 3.2 GHz: 16 cycles, measured over the last 6.4 (3 to 5 ns); 3 ps steps, 1/100 of a period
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
let sw = min($&opmax - $&opmin, $&onmax - $&onmin)*1000
let duty = ($&tf1 - $&tr1)/($&tr2 - $&tr1)*100
let pw = -($&ivcc*v(vcc)[0] + $&ivddl*v(vddl)[0])*1000
echo "out_swing_mv = $&sw"
echo "duty_pct = $&duty"
echo "power_mw = $&pw"
* 2.0 GHz: 12 cycles, measured over the last 6 (3 to 6 ns)
alterparam fin = 2e9
reset
tran 1p 6n 0 3p
meas tran opmax2 max v(op) from=3n to=6n
meas tran opmin2 min v(op) from=3n to=6n
meas tran onmax2 max v(on) from=3n to=6n
meas tran onmin2 min v(on) from=3n to=6n
let sw2 = min($&opmax2 - $&opmin2, $&onmax2 - $&onmin2)*1000
echo "out_swing_2g_mv = $&sw2"
* input capacitance: 0.5 V ac on ip (and -0.5 V on in), C = Im(I)/(2 pi f V)
ac lin 1 3.2e9 3.2e9
let cin = imag(-i(vip))/(2*pi*3.2e9*0.5)*1e15
echo "cin_ff = $&cin"
.endc
.end
