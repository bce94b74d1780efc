* narkick detectors: the core alone (D1, D2, range select) on VSTO from a source (rows d1_trip_09, d1_trip_12,
* d2_above_d1, d2_above_d1_mismatch)
*
* One core instance, both straps in the run (alterparam keeps the run's mismatch draw). For each strap:
*   .dc sweeps of VSTO up from 0.2 V and down from 1.5 V, 1 mV steps, printed as d1dc_09_v ... (DC
*       solutions of two bistable detectors land in either state at some corners: they are shown, not judged);
*   a ramp up from an operating point at 0.6 V (both detectors low, a unique state) and a ramp down from one
*       at 1.45 V (both high), each at 0.03 mV/us (300 nA into 10 nF, the hand-over rate of the product);
*       a trip is VSTO where DET crosses V(VSTO)/2. The up ramp ends once DET2 is high, the down ramp once
*       DET1 is low (DR13). Printed:
*   d1_09_v d2_09_v d1_12_v d2_12_v            rising trips, strap to VSS (0.9 V) and to VSTO (1.2 V)
*   d1f_09_v d2f_09_v d1f_12_v d2f_12_v        falling trips (DR2: D2's above D1's)
*   d21_min_mv                                 the smaller D2 - D1 of the two straps
* Then, at the 1.2 V strap, d1_lag_mv: VSTO where DET1 reaches 90 % of VSTO, less D1's rising trip, VSTO ramping at 50 mV/us
* (about the fastest slew of the 50 pF benches, DR4) from 300 mV below D1.
.param strap=0
.param vr0=0.6 vr1=1.45 slew=30
Vsto vsto 0 dc 0 PWL(0 {vr0} 1u {vr0} {1u + abs(vr1 - vr0) / slew} {vr1})
xcore vsto 0 strap det1 det2 core
Rsth strap vsto {1k + (1 - strap) * 1T}
Rstl strap 0 {1k + strap * 1T}
Bhalf lhalf 0 V = 0.5 * v(vsto)
Bhi2 hi2 0 V = v(det2) > 0.9 * v(vsto) ? 1 : 0
Blo1 lo1 0 V = v(det1) < 0.1 * v(vsto) ? 1 : 0
Bhi1 hi1 0 V = v(det1) > 0.9 * v(vsto) ? 1 : 0
.save v(vsto) v(det1) v(det2) v(lhalf) v(hi2) v(lo1) v(hi1)
.control
set num_threads=1
foreach s 0 1
  alterparam strap = $s
  reset
  dc vsto 0.2 1.5 1m
  meas dc d1r find v(vsto) when v(det1)=v(lhalf) rise=1
  meas dc d2r find v(vsto) when v(det2)=v(lhalf) rise=1
* each analysis makes a new plot: its figures go on as shell variables
  set d1dc_$s = $&d1r
  set d2dc_$s = $&d2r
* rising trips: 0.6 V -> 1.45 V at 0.03 mV/us, until DET2 is high
  alterparam vr0 = 0.6
  alterparam vr1 = 1.45
  reset
  delete all
  stop when v(hi2) > 0.5
  tran 2u 30m 0 10u
* a detector that never switched gets no trip (the rows that need it then go unmeasured); the others stand
  meas tran hmax max v(hi1)
  if hmax > 0.5
    meas tran d1r find v(vsto) when v(det1)=v(lhalf) rise=1
    set d1r_$s = $&d1r
  end
  meas tran hmax max v(hi2)
  if hmax > 0.5
    meas tran d2r find v(vsto) when v(det2)=v(lhalf) rise=1
    set d2r_$s = $&d2r
  end
* falling trips: 1.45 V -> 0.6 V, until DET1 is low
  alterparam vr0 = 1.45
  alterparam vr1 = 0.6
  reset
  delete all
  stop when v(lo1) > 0.5
  tran 2u 30m 0 10u
  meas tran lmax max v(lo1)
  if lmax > 0.5
    meas tran d1f find v(vsto) when v(det1)=v(lhalf) fall=1
    meas tran d2f find v(vsto) when v(det2)=v(lhalf) fall=1
    set d1f_$s = $&d1f
    set d2f_$s = $&d2f
  end
end
* figures print only where both their trips were found (ngspice's $?name: 1 if the variable is set)
if $?d1r_0
  echo "d1_09_v = $d1r_0"
end
if $?d2r_0
  echo "d2_09_v = $d2r_0"
end
if $?d1r_1
  echo "d1_12_v = $d1r_1"
end
if $?d2r_1
  echo "d2_12_v = $d2r_1"
end
if $?d1f_0
  echo "d1f_09_v = $d1f_0"
  echo "d2f_09_v = $d2f_0"
end
if $?d1f_1
  echo "d1f_12_v = $d1f_1"
  echo "d2f_12_v = $d2f_1"
end
echo "d1dc_09_v = $d1dc_0"
echo "d2dc_09_v = $d2dc_0"
echo "d1dc_12_v = $d1dc_1"
echo "d2dc_12_v = $d2dc_1"
if $?d2r_0 & $?d2r_1
  let g09 = ($d2r_0 - $d1r_0) * 1000
  let g12 = ($d2r_1 - $d1r_1) * 1000
  let d21_min_mv = g09
  if g12 < g09
    let d21_min_mv = g12
  end
  echo "d21_09_mv = $&g09"
  echo "d21_12_mv = $&g12"
  echo "d21_min_mv = $&d21_min_mv"
else
  echo "d21_min_mv withheld: D2 did not switch on its ramp at one of the straps"
end
if $?d1f_0 & $?d2r_0
  let hy = ($d1r_0 - $d1f_0) * 1000
  echo "hyst_d1_09_mv = $&hy"
  let hy = ($d2r_0 - $d2f_0) * 1000
  echo "hyst_d2_09_mv = $&hy"
  let gf = ($d2f_0 - $d1f_0) * 1000
  echo "d21f_09_mv = $&gf"
end
if $?d1f_1 & $?d2r_1
  let hy = ($d1r_1 - $d1f_1) * 1000
  echo "hyst_d1_12_mv = $&hy"
  let hy = ($d2r_1 - $d2f_1) * 1000
  echo "hyst_d2_12_mv = $&hy"
  let gf = ($d2f_1 - $d1f_1) * 1000
  echo "d21f_12_mv = $&gf"
end
if $?d1r_1 = 0
  quit
end
* lag at the fastest 50 pF slew, 1.2 V strap, from 300 mV below D1 (below the hysteresis band: one state, DR8)
let v0 = $d1r_1 - 0.3
let v1 = $d1r_1 + 0.4
set v0s = $&v0
set v1s = $&v1
alterparam vr0 = $v0s
alterparam vr1 = $v1s
alterparam slew = 50k
reset
delete all
* the run stops once DET1 is at 90 % of VSTO; VSTO there, less the rising trip, is the lag
stop when v(hi1) > 0.5
tran 1n 16u 0 5n
let n = length(time)
if n < 2
  echo "d1_lag_mv withheld: DET1 was high at the start of the ramp"
  quit
end
if v(hi1)[n-1] > 0.5
  let d1_lag_mv = (v(vsto)[n-1] - $d1r_1) * 1000
  echo "d1_lag_mv = $&d1_lag_mv"
else
  echo "d1_lag_mv withheld: DET1 did not rise within 0.4 V above its rising trip at 50 mV/us"
end
.endc
.end
