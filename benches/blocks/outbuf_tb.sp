* outbuf_tb: output buffer into 100 fF a side, driven as by the main ring's ob buffer
.include ../../cells/outbuf.sp
.param fin=3.2g
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
Vss vss 0 0
Ven en 0 {vddl}
Iib vcc ib 25u
* input common mode: ring EF high level vcc - Vbe(T), minus half the 300 mV swing
Bcm cm 0 V = v(vcc) - (0.85 - 1.0m*(temper-27)) - 0.15
Vip ip cm dc 0 ac 0.5 sin(0 0.15 {fin})
Vin in cm dc 0 ac 0.5 180 sin(0 -0.15 {fin})
Xdut vcc vddl vss ib en ip in op on outbuf
Clp op 0 100f
Cln on 0 100f
.options method=trap
.control
tran 1p 5n 0 3p
meas tran opmax max v(op) from=3n to=5n
meas tran opmin min v(op) from=3n to=5n
meas tran onmax max v(on) from=3n to=5n
meas tran onmin min v(on) from=3n to=5n
meas tran ivcc avg i(vvcc) from=3n to=5n
meas tran ivddl avg i(vvddl) from=3n to=5n
let vd = v(op)-v(on)
meas tran tr1 when vd=0 rise=6
meas tran tf1 when vd=0 fall=6
meas tran tr2 when vd=0 rise=7
let swp = $&opmax - $&opmin
let swn = $&onmax - $&onmin
let sw = min(swp,swn)*1000
echo "out_swing_mv = $&sw"
let duty = ($&tf1-$&tr1)/($&tr2-$&tr1)*100
echo "duty_pct = $&duty"
let pw = -($&ivcc*v(vcc)[0] + $&ivddl*v(vddl)[0])*1000
echo "power_mw = $&pw"
print opmax opmin onmax onmin
.endc
.end
