* narkick detectors' rising trips, for doc/trips_temp.png: the core alone on VSTO from a source, both straps
*
* bench/det.sp's rising-trip runs and nothing else (no falling trips, power-up or lag runs), so that the 15
* corners of bench/plots.toml cost half of det's time. For each strap (0: STRAP to VSS, 0.9 V trips; 1: STRAP
* to VSTO, 1.2 V trips), from every node at 0 V (uic): VSTO up at 50 mV/us to 0.6 V (both detectors low), held
* 20 us, then up at 0.03 mV/us (300 nA into 10 nF, the hand-over rate of the product) until DET1 and DET2 are
* both high. A trip is VSTO where DET crosses V(VSTO)/2 (rising). Printed:
*   d1_09_v d2_09_v d1_12_v d2_12_v    rising trips, strap to VSS (0.9 V) and to VSTO (1.2 V)
* A detector that never switched below 1.45 V prints "<name> withheld" in place of its figure.
.param strap=0
.param vr0=0.6 vr1=1.45 slew=30 thold=20u
* from 0 V at 50 mV/us to vr0, held thold, then to vr1 at slew (V/s)
.param t1={vr0 / 50k}
Vsto vsto 0 dc 0 PWL(0 0 {t1} {vr0} {t1 + thold} {vr0} {t1 + thold + abs(vr1 - vr0) / slew + 1n} {vr1})
xcore vsto 0 strap det1 det2 core
* STRAP through 1 kOhm to VSTO or to VSS (the other side 1 TOhm), as the whole-IP benches tie it
Rsth strap vsto {1k + (1 - strap) * 1T}
Rstl strap 0 {1k + strap * 1T}
Bhalf lhalf 0 V = 0.5 * v(vsto)
Bhi1 hi1 0 V = v(det1) > 0.9 * v(vsto) ? 1 : 0
Bhi2 hi2 0 V = v(det2) > 0.9 * v(vsto) ? 1 : 0
* both detectors high: the ramp ends here, so that a D2 that trips first still lets D1 be found
Bhi12 hi12 0 V = v(hi1) * v(hi2)
.save v(vsto) v(det1) v(det2) v(lhalf) v(hi1) v(hi2) v(hi12)
.control
set num_threads=1
foreach s 0 1
  alterparam strap = $s
  reset
  delete all
  stop when v(hi12) > 0.5
  tran 2u 30m 0 20u uic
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
end
if $?d1r_0
  echo "d1_09_v = $d1r_0"
else
  echo "d1_09_v withheld: DET1 did not rise below 1.45 V at the 0.9 V strap"
end
if $?d2r_0
  echo "d2_09_v = $d2r_0"
else
  echo "d2_09_v withheld: DET2 did not rise below 1.45 V at the 0.9 V strap"
end
if $?d1r_1
  echo "d1_12_v = $d1r_1"
else
  echo "d1_12_v withheld: DET1 did not rise below 1.45 V at the 1.2 V strap"
end
if $?d2r_1
  echo "d2_12_v = $d2r_1"
else
  echo "d2_12_v withheld: DET2 did not rise below 1.45 V at the 1.2 V strap"
end
.endc
.end
