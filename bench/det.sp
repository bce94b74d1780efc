* narkick detectors: the core alone (D1, D2, range select) on VSTO from a source (rows d1_trip_09, d1_trip_12,
* d2_above_d1, d2_above_d1_mismatch)
*
* One core instance, both straps in the run (alterparam keeps the run's mismatch draw). For each strap:
* .dc sweeps of VSTO up from 0.2 V and down from 1.5 V in 1 mV steps (each point starts from the last, so
* the hysteresis shows); a trip is the sweep value where DET crosses V(VSTO)/2. Printed:
*   d1_09_v d2_09_v d1_12_v d2_12_v            rising trips, strap to VSS (0.9 V) and to VSTO (1.2 V)
*   d1f_09_v d2f_09_v d1f_12_v d2f_12_v        falling trips (DR2: D2's above D1's)
*   d21_min_mv                                 the smaller D2 - D1 of the two straps
* Then, at the 1.2 V strap, two transients from an operating point 100 mV below D1 (unique state there):
*   d1_lag_mv     VSTO at DET1's rise less D1's static trip, VSTO ramping at 50 mV/us (about the fastest
*                 slew of the 50 pF benches, DR4)
*   d1_12_slow_v  D1's trip with VSTO ramping at 0.03 mV/us (300 nA into 10 nF)
.param strap=0
.param vr0=1.0 slew=50k
Vsto vsto 0 dc 0 PWL(0 {vr0} 1u {vr0} {1u + 0.5 / slew} {vr0 + 0.5})
xcore vsto 0 strap det1 det2 core
Rsth strap vsto {1k + (1 - strap) * 1T}
Rstl strap 0 {1k + strap * 1T}
Bhalf lhalf 0 V = 0.5 * v(vsto)
Bup1 up1 0 V = v(det1) > 0.9 * v(vsto) ? 1 : 0
.save v(vsto) v(det1) v(det2) v(lhalf) v(up1)
.control
set num_threads=1
foreach s 0 1
  alterparam strap = $s
  reset
  dc vsto 0.2 1.5 1m
  meas dc d1r find v(vsto) when v(det1)=v(lhalf) rise=1
  meas dc d2r find v(vsto) when v(det2)=v(lhalf) rise=1
* each analysis makes a new plot: its figures go on as shell variables
  set d1r_$s = $&d1r
  set d2r_$s = $&d2r
  dc vsto 1.5 0.2 -1m
  meas dc d1f find v(vsto) when v(det1)=v(lhalf) fall=1
  meas dc d2f find v(vsto) when v(det2)=v(lhalf) fall=1
  set d1f_$s = $&d1f
  set d2f_$s = $&d2f
end
echo "d1_09_v = $d1r_0"
echo "d2_09_v = $d2r_0"
echo "d1_12_v = $d1r_1"
echo "d2_12_v = $d2r_1"
echo "d1f_09_v = $d1f_0"
echo "d2f_09_v = $d2f_0"
echo "d1f_12_v = $d1f_1"
echo "d2f_12_v = $d2f_1"
let g09 = ($d2r_0 - $d1r_0) * 1000
let g12 = ($d2r_1 - $d1r_1) * 1000
let d21_min_mv = g09
if g12 < g09
  let d21_min_mv = g12
end
echo "d21_09_mv = $&g09"
echo "d21_12_mv = $&g12"
echo "d21_min_mv = $&d21_min_mv"
let hy1 = ($d1r_1 - $d1f_1) * 1000
let hy2 = ($d2r_1 - $d2f_1) * 1000
echo "hyst_d1_12_mv = $&hy1"
echo "hyst_d2_12_mv = $&hy2"
let hy1 = ($d1r_0 - $d1f_0) * 1000
let hy2 = ($d2r_0 - $d2f_0) * 1000
echo "hyst_d1_09_mv = $&hy1"
echo "hyst_d2_09_mv = $&hy2"
* lag at the fastest 50 pF slew, 1.2 V strap
let v0 = $d1r_1 - 0.1
set v0s = $&v0
alterparam vr0 = $v0s
alterparam slew = 50k
reset
tran 1n 12u 0 5n
* a detector that has not risen by 0.5 V past its start gets no lag figure, and the run keeps its trips
meas tran up1max max v(up1)
if up1max > 0.5
  meas tran vlag find v(vsto) when v(det1)=v(lhalf) rise=1
  let d1_lag_mv = (vlag - $d1r_1) * 1000
  echo "d1_lag_mv = $&d1_lag_mv"
else
  echo "d1_lag_mv withheld: DET1 did not rise within 0.4 V above D1's static trip at 50 mV/us"
end
* trip at the 10 nF rate: 100 mV of ramp to D1 at 0.03 mV/us take 3.3 ms; the run ends once DET1 is high
alterparam slew = 30
reset
stop when v(up1) > 0.5
tran 1u 17m 0 2u
meas tran up1max max v(up1)
if up1max > 0.5
  meas tran vslow find v(vsto) when v(det1)=v(lhalf) rise=1
  echo "d1_12_slow_v = $&vslow"
else
  echo "d1_12_slow_v withheld: DET1 did not rise within 0.4 V above D1's static trip at 0.03 mV/us"
end
.endc
.end
