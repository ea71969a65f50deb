* bias_tb: bandgap bias - start-up from en, output currents, compliance, power, off current
* Prints vbg_v, iref_ua, ib_rm_ua, ib_rr_ua, ib_mux_ua, ib_pre_ua, ib_buf_ua, power_mw,
* settle_us (en rising to every output within 1 % of its final value), compl_pct (iref's change
* from a 0.5 V to a 1.3 V port, in % of its value), ioff_ua (vcc + vddl current with en low).
* Timeline: en rises at 1 us; currents read over 23..24 us; iref's port ramps 0.5 -> 1.3 V over
* 25..35 us; en falls at 40 us; off current read over 55..59 us.
.include ../../cells/bias.sp
.param ten=1u
Vcc vcc 0 {vdd}
Vdl vddl 0 {vddl}
Ven en 0 pwl(0 0 {ten} 0 {ten+0.1n} {vddl} 40u {vddl} {40u+0.1n} 0)
* consumers: ideal 0.9 V sinks, each read through 1 kohm (the port sits 25 mV above 0.9 V) so that
* the measured current is a node-voltage difference, free of trapezoidal ringing on the port
V1 c1 0 pwl(0 0.9 24.9u 0.9 25u 0.5 35u 1.3 35.1u 0.9)
Rm1 iref c1 1k
V2 c2 0 0.9
Rm2 ib_rm c2 1k
V3 c3 0 0.9
Rm3 ib_rr c3 1k
V4 c4 0 0.9
Rm4 ib_mux c4 1k
V5 c5 0 0.9
Rm5 ib_pre c5 1k
V6 c6 0 0.9
Rm6 ib_buf c6 1k
* vbg monitor load
Cvbg vbg 0 10f
X1 vcc vddl 0 en iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg bias
* rshunt: the all-off operating point (en low) has nodes held only by sub-threshold leakage and
* does not converge without it; 1 pA/V is far below every current read here.
* xmu=0.49: slightly damped trapezoidal rule; the undamped rule leaves a step-to-step ringing of
* about 1 % on the output currents at 5 ns steps; 5 ns steps also keep the start-up (vbg briefly
* near 2 V) converging at every corner.
.options method=trap rshunt=1e12 xmu=0.49
.control
tran 5n 60u 0 5n
meas tran vbg_v avg v(vbg) from=23u to=24u
meas tran i1 avg i(v1) from=23u to=24u
meas tran i2 avg i(v2) from=23u to=24u
meas tran i3 avg i(v3) from=23u to=24u
meas tran i4 avg i(v4) from=23u to=24u
meas tran i5 avg i(v5) from=23u to=24u
meas tran i6 avg i(v6) from=23u to=24u
meas tran icc avg i(vcc) from=23u to=24u
meas tran idl avg i(vdl) from=23u to=24u
meas tran vcc_v avg v(vcc) from=23u to=24u
meas tran vdl_v avg v(vddl) from=23u to=24u
meas tran i05 avg i(v1) from=25.05u to=25.15u
meas tran i13 avg i(v1) from=34.85u to=34.95u
meas tran iccoff avg i(vcc) from=55u to=59u
meas tran idloff avg i(vdl) from=55u to=59u
let e1=abs(i(v1)/i1-1)
let e2=abs(i(v2)/i2-1)
let e3=abs(i(v3)/i3-1)
let e4=abs(i(v4)/i4-1)
let e5=abs(i(v5)/i5-1)
let e6=abs(i(v6)/i6-1)
let emax=(e1 gt e2)*e1+(e1 le e2)*e2
let emax=(emax gt e3)*emax+(emax le e3)*e3
let emax=(emax gt e4)*emax+(emax le e4)*e4
let emax=(emax gt e5)*emax+(emax le e5)*e5
let emax=(emax gt e6)*emax+(emax le e6)*e6
meas tran tset when emax=0.01 fall=last from=0 to=24u
let settle_us=(tset-1u)*1e6
let iref_ua=i1*1e6
let ib_rm_ua=i2*1e6
let ib_rr_ua=i3*1e6
let ib_mux_ua=i4*1e6
let ib_pre_ua=i5*1e6
let ib_buf_ua=i6*1e6
let power_mw=(-icc*vcc_v-idl*vdl_v)*1e3
let compl_pct=100*abs(i05-i13)/i1
let ioff_ua=(abs(iccoff)+abs(idloff))*1e6
print vbg_v iref_ua ib_rm_ua ib_rr_ua ib_mux_ua ib_pre_ua ib_buf_ua power_mw settle_us compl_pct ioff_ua
.endc
.end
