* prescaler bench
* a corner header goes in front: models, .temp, vdd, vddl
.include ../../cells/prescaler.sp

* input as the mux gives it, 200 mV a side, the least allowed
.param vin_cm = {vdd - 1.05}
.param vin_a = 0.2
.csparam cm_cs = {vin_cm}
.csparam a_cs = {vin_a}
.csparam vddl_cs = {vddl}
Vvcc vcc 0 {vdd}
Vvddl vddl 0 {vddl}
* ib from vcc, counted in the power
Iib vcc ib 25u
* en rises at 1 ns from the off state, and falls at 45 ns in the 6 GHz run
Ven en 0 pwl(0 0 1n 0 1.05n {vddl})
Vip ip 0 dc {vin_cm} sin({vin_cm} {vin_a} 3.2g)
Vin in 0 dc {vin_cm} sin({vin_cm} {-vin_a} 3.2g)
Xdut vcc vddl 0 ib en ip in div prescaler
* wire to the counter and its clock pin
Cdiv div 0 20f
.options method=trap
.control
let pu_max = 0
* one run a frequency, div edges at vddl/2
foreach fin 1e9 3.2e9 6e9
  alter @vip[sin] = [ $&cm_cs $&a_cs $fin ]
  alter @vin[sin] = [ $&cm_cs -$&a_cs $fin ]
  let tin = 1/$fin
  let tstop = 1n + 30n + 2.6*32*tin
  let tmax = 6p
  if $fin < 2e9
    let tmax = 10p
  end
  if $fin > 5e9
    alter @ven[pwl] = [ 0 0 1n 0 1.05n $&vddl_cs 45n $&vddl_cs 45.05n 0 ]
    let tstop = 60n
  end
  tran 2p $&tstop 0 $&tmax
  let thr = v(vddl)[0]/2
  let tlim = tstop
  if $fin > 5e9
    let tlim = 45n
  end
  * crossings before tlim, odd ones rising
  * the crossings are counted first, so that no measure asks for an edge that is not there
  let sd = v(div) gt thr
  let n1 = length(sd) - 1
  let n2 = length(sd) - 2
  let dd = sd[1,$&n1] - sd[0,$&n2]
  let ncr = mean(abs(dd))*n1
  let k = 1
  let nedg = 0
  let tc = vector(60)
  while k le min(ncr, 60)
    meas tran tx when v(div)=thr cross=$&k
    if tx ge tlim
      break
    end
    let idx = k - 1
    let tc[idx] = tx
    let nedg = k
    let k = k + 1
  end
  * power-up, en to the first edge after which every period is 32 (+-0.5) and every half period
  * 16 (+-2.5, the duty limit of +-5% with margin)
  let ifirst = nedg
  let j = nedg - 1
  while j ge 1
    let h = (tc[j] - tc[j-1])/tin
    if abs(h - 16) gt 2.5
      break
    end
    if j lt nedg - 1
      let pp = (tc[j+1] - tc[j-1])/tin
      if abs(pp - 32) gt 0.5
        break
      end
    end
    let ifirst = j
    let j = j - 1
  end
  let pu = 999
  if nedg ge 2
    let pu = (tc[ifirst-1] - 1n)*1e9
  end
  * ratio over the last two periods, duty over the last one from a rising edge
  * fewer than five edges is a failed run: ratio and duty print 0, power-up 999
  let ratio = 0
  let duty = 0
  if nedg lt 5
    let nedg = 5
    let pu = 999
  else
    let ratio = (tc[nedg-1] - tc[nedg-5])/2/tin
  end
  let ir2 = nedg
  if nedg - 2*floor(nedg/2) = 0
    let ir2 = nedg - 1
  end
  let ir1 = ir2 - 2
  if ratio gt 0
    let duty = (tc[ir1] - tc[ir1-1])/(tc[ir2-1] - tc[ir1-1])*100
  end
  set lab = "3g2"
  if $fin < 2e9
    set lab = "1g"
  end
  if $fin > 5e9
    set lab = "6g"
  end
  echo "run $fin: $&nedg edges of div, every period right from edge $&ifirst"
  echo "ratio_$lab = $&ratio"
  echo "duty_pct_$lab = $&duty"
  echo "powerup_ns_$lab = $&pu"
  if $fin > 3e9
    if $fin < 4e9
      * power, last two periods at 3.2 GHz
      let t0 = tc[nedg-5]
      let t1 = tc[nedg-1]
      meas tran ivcc avg i(vvcc) from=$&t0 to=$&t1
      meas tran ivddl avg i(vvddl) from=$&t0 to=$&t1
      let pw = -(ivcc*v(vcc)[0] + ivddl*v(vddl)[0])*1000
      echo "power_mw = $&pw"
    end
  end
  if $fin > 5e9
    * div after en falls
    meas tran divoff max v(div) from=50n to=60n
    echo "div_off_max_v = $&divoff"
  end
  if pu gt pu_max
    let pu_max = pu
  end
end
* slowest of the three runs
echo "powerup_ns = $&pu_max"
* static current with en low, without ib
alter @ven[pwl] = [ 0 0 1 0 ]
op
let ioffua = -i(vvcc)*1e6 - 25 - i(vvddl)*1e6
echo "i_off_ua = $&ioffua"
.endc
.end
