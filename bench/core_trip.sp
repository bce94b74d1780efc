* narkick core alone, drawn: D1's rising trip at the 1.2 V strap (row d1_trip_12_drawn of signoff/core.toml)
*
* The method of bench/det.sp: STRAP tied to VSTO through 1 kOhm; VSTO held at 0.6 V (both detectors low, a unique
* state), then ramped at 0.03 mV/us (300 nA into 10 nF, the product's hand-over rate) towards 1.45 V; the trip is
* VSTO where DET1 crosses V(VSTO)/2. The ramp stops once DET1 is at 90 % of VSTO (DR13). Printed: d1_12_v.
Vsto vsto 0 dc 0 PWL(0 0.6 1u 0.6 {1u + 0.85 / 30} 1.45)
xcore vsto 0 strap det1 det2 core
Rst strap vsto 1k
Bhalf lhalf 0 V = 0.5 * v(vsto)
Bhi1 hi1 0 V = v(det1) > 0.9 * v(vsto) ? 1 : 0
.save v(vsto) v(det1) v(det2) v(lhalf) v(hi1)
.control
set num_threads=1
stop when v(hi1) > 0.5
tran 2u 30m 0 10u
meas tran hmax max v(hi1)
if hmax > 0.5
  meas tran d1r find v(vsto) when v(det1)=v(lhalf) rise=1
  echo "d1_12_v = $&d1r"
else
  echo "d1_12_v withheld: DET1 did not rise before VSTO reached 1.45 V"
end
.endc
.end
