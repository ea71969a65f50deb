* bias_tb
.include ../../cells/bias.sp

Vcc vcc 0 {vdd}
Vdl vddl 0 {vddl}
* en is high at t = 0, so the run starts from the en-high operating point that every larger deck
* starts from; the power cycle at 1 us and 15 us then checks the start-up.
Ven en 0 pwl(0 {vddl} 1u {vddl} 1.0001u 0 15u 0 15.0001u {vddl})

* consumers
* Each port is read through 1 k into 0.9 V, so that a current is a node-voltage difference free
* of trapezoidal ringing.
V1 c1 0 pwl(0 0.9 39.9u 0.9 40u 0.5 50u 1.3)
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
Cvbg vbg 0 10f

X1 vcc vddl 0 en iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg bias

* With en low some nodes are held only by leakage: rshunt (1 pA/V) gives them a DC path. xmu
* damps the step-to-step ringing of the trapezoidal rule on the output currents.
.options method=trap rshunt=1e12 xmu=0.49

.control
tran 5n 51u 0 5n

* currents after the power cycle
meas tran vbg_v avg v(vbg) from=38u to=39u
meas tran i1 avg i(v1) from=38u to=39u
meas tran i2 avg i(v2) from=38u to=39u
meas tran i3 avg i(v3) from=38u to=39u
meas tran i4 avg i(v4) from=38u to=39u
meas tran i5 avg i(v5) from=38u to=39u
meas tran i6 avg i(v6) from=38u to=39u
meas tran icc avg i(vcc) from=38u to=39u
meas tran idl avg i(vdl) from=38u to=39u
meas tran vcc_v avg v(vcc) from=38u to=39u
meas tran vdl_v avg v(vddl) from=38u to=39u

* currents straight from the operating point
meas tran o1 avg i(v1) from=0.5u to=0.9u
meas tran o2 avg i(v2) from=0.5u to=0.9u
meas tran o3 avg i(v3) from=0.5u to=0.9u
meas tran o4 avg i(v4) from=0.5u to=0.9u
meas tran o5 avg i(v5) from=0.5u to=0.9u
meas tran o6 avg i(v6) from=0.5u to=0.9u

* compliance, off current, npn voltages
meas tran i05 avg i(v1) from=40.05u to=40.15u
meas tran i13 avg i(v1) from=49.85u to=49.95u
meas tran iccoff avg i(vcc) from=10u to=14u
meas tran idloff avg i(vdl) from=10u to=14u
meas tran va_max max v(x1.a)
meas tran vq2_max max v(x1.q2)
meas tran vce_q5_max_v max v(x1.p5)
meas tran vce_q5_min_v min v(x1.p5) from=38u to=39u
meas tran vbe_q5_v avg v(x1.a) from=38u to=39u

* settling from en rising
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
meas tran tset when emax=0.01 fall=last from=15u to=38u
let settle_us=(tset-15u)*1e6

let d1=abs(o1/i1-1)
let d2=abs(o2/i2-1)
let d3=abs(o3/i3-1)
let d4=abs(o4/i4-1)
let d5=abs(o5/i5-1)
let d6=abs(o6/i6-1)
let dmax=(d1 gt d2)*d1+(d1 le d2)*d2
let dmax=(dmax gt d3)*dmax+(dmax le d3)*d3
let dmax=(dmax gt d4)*dmax+(dmax le d4)*d4
let dmax=(dmax gt d5)*dmax+(dmax le d5)*d5
let dmax=(dmax gt d6)*dmax+(dmax le d6)*d6
let op_dev_pct=100*dmax

let iref_ua=i1*1e6
let ib_rm_ua=i2*1e6
let ib_rr_ua=i3*1e6
let ib_mux_ua=i4*1e6
let ib_pre_ua=i5*1e6
let ib_buf_ua=i6*1e6
let power_mw=(-icc*vcc_v-idl*vdl_v)*1e3
let compl_pct=100*abs(i05-i13)/i1
let ioff_ua=(abs(iccoff)+abs(idloff))*1e6
let vbe_max_v=(va_max gt vq2_max)*va_max+(va_max le vq2_max)*vq2_max
let vbc_q5_v=vbe_q5_v-vce_q5_min_v
print vbg_v iref_ua ib_rm_ua ib_rr_ua ib_mux_ua ib_pre_ua ib_buf_ua power_mw op_dev_pct settle_us compl_pct ioff_ua vbe_max_v vce_q5_max_v vbc_q5_v

* iref and a Vbg/R output over the temperature range, at this corner's process and supplies
* These operating points come last: option temp holds for every analysis after it.
option temp=-40
op
let iref_m40_ua=i(v1)*1e6
let ib_m40_ua=i(v2)*1e6
print iref_m40_ua ib_m40_ua
option temp=27
op
let iref_27_ua=i(v1)*1e6
let ib_27_ua=i(v2)*1e6
print iref_27_ua ib_27_ua
option temp=125
op
let iref_125_ua=i(v1)*1e6
let ib_125_ua=i(v2)*1e6
print iref_125_ua ib_125_ua
.endc
.end
