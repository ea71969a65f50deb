* ring_split: free-running frequency of the ring against the latch fraction x = ilat / (isig + ilat)
*
* What it shows: the tuning law of R1. isig + ilat is held at 200 uA and x steps from 0.29 to 0.62
* (the DAC's range) in 12 points. Injection is off (inj tied to vss), ib = 25 uA, en tied high,
* 15 fF on each oa output (the mux input and its wire) and 20 fF on each ob output (outbuf's input).
* At each point the ring starts from its own operating point (it swings fully within 1 ns), runs
* 4.5 ns, and then 8 periods of v(oap) - v(oan) are timed. The period is still settling then
* (about 0.2 % long over 4.5..7 ns, tt: see the ring cell's note on its latch tails), so f reads
* about 0.2 % low.
* Prints, for k = 0..11: x<k> and f_x<k>_ghz; then split_ratio (fmax / fmin), split_monotonic
* (1 if f falls at every step), swing_mv (smallest single-ended peak-to-peak at oap),
* swing_max_mv (largest), supply_ma (largest current into the cell's vcc pin; the 0.225 mA that
* the bench sources into isig, ilat and ib comes from a separate source and is not in it).
* Models, temperature and the parameters vdd and vddl come from the corner header that the run
* puts before this deck.

.include ../cells/ring.sp

.param x=0.29
.param itot=200u

Vcc  vcc  0 {vdd}
Vddl vddl 0 {vddl}
Vbs  vbs  0 {vdd}
* the DAC and the bias, as ideal sources from their own supply node
Iis vbs isig {itot*(1-x)}
Iil vbs ilat {itot*x}
Iib vbs ib   25u
* en and inj as logic outputs tied to the rails through 1 k
Ren en  vddl 1k
Rin inj 0    1k

XR vcc vddl 0 isig ilat ib en inj oap oan obp obn ring
Cla oap 0 15f
Clb oan 0 15f
Clc obp 0 20f
Cld obn 0 20f

.option method=trap

.control
set noaskquit
let npt = 12
let fv = vector(12)
let xv = vector(12)
let swmin = 1e3
let swmax = 0
let imax = 0
let k = 0
while k < npt
  let xk = 0.29 + 0.03*k
  let xv[k] = xk
  alterparam x = $&xk
  reset
  tran 2p 10.5n 0 6p
  let vd = v(oap) - v(oan)
  let ta = -1
  let tb = -1
  let sw = 0
  let isup = 0
  meas tran ta when vd=0 rise=1 td=4.5n
  meas tran tb when vd=0 rise=9 td=4.5n
  meas tran sw pp v(oap) from=4.5n to=10.5n
  meas tran isup avg i(vcc) from=4.5n to=10.5n
  if (ta > 0) & (tb > ta)
    let fv[k] = 8/(tb - ta)/1e9
  else
    let fv[k] = 0
  end
  let swk = sw*1e3
  let ik = -isup*1e3
  if swk < swmin
    let swmin = swk
  end
  if swk > swmax
    let swmax = swk
  end
  if ik > imax
    let imax = ik
  end
  let k = k + 1
end
* report
let k = 0
let mono = 1
let fmx = 0
let fmn = 1e3
while k < npt
  let fk = fv[k]
  let xk = xv[k]
  set kk = $&k
  echo "x{$kk} = $&xk"
  echo "f_x{$kk}_ghz = $&fk"
  if fk > fmx
    let fmx = fk
  end
  if fk < fmn
    let fmn = fk
  end
  if k > 0
    let kp = k - 1
    if fv[k] >= fv[kp]
      let mono = 0
    end
  end
  if fk <= 0
    let mono = 0
  end
  let k = k + 1
end
if fmn > 0
  let ratio = fmx/fmn
else
  let ratio = 0
end
echo "split_ratio = $&ratio"
echo "split_monotonic = $&mono"
echo "swing_mv = $&swmin"
echo "swing_max_mv = $&swmax"
echo "supply_ma = $&imax"
.endc

.end
