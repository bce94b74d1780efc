* narkick core with STRAP at mid-level (DR15; a crossing run outside CI): STRAP held at V(VSTO)/2 through
* 1 kOhm while VSTO rises from 0 V at 1 mV/us to 1.45 V, every node at 0 V at the start.
* Printed: strap_i_na, the largest current through the STRAP pin; vsto_i_na, the largest current from VSTO
* below 0.7 V (under both straps' D1: the core's own draw, no detector switching); the VSTO levels where DET1
* and DET2 rise (a mid-level STRAP picks neither strap reliably: the datasheet allows VSS or VSTO only).
Vsto vsto 0 dc 0 PWL(0 0 1.45m 1.45)
xcore vsto 0 strap det1 det2 core
Bmid mid 0 V = 0.5 * v(vsto)
Vsm mid2 mid dc 0
Rstm mid2 strap 1k
Bhalf lhalf 0 V = 0.5 * v(vsto)
* the two currents as voltages (1 V per A), for the measures
Bist ist 0 V = abs(i(vsm))
Bivs ivs 0 V = abs(i(vsto))
.save v(vsto) v(det1) v(det2) v(lhalf) v(ist) v(ivs)
.control
set num_threads=1
tran 1u 1.45m 0 2u uic
meas tran ist max v(ist)
meas tran t07 when v(vsto)=0.7 rise=1
meas tran ivs max v(ivs) to=$&t07
let strap_i_na = ist * 1e9
let vsto_i_na = ivs * 1e9
echo "strap_i_na = $&strap_i_na"
echo "vsto_i_na = $&vsto_i_na"
meas tran m1 max v(det1)
meas tran m2 max v(det2)
meas tran vm max v(vsto)
if m1 > 0.5 * vm
  meas tran d1mid_v find v(vsto) when v(det1)=v(lhalf) rise=1
end
if m2 > 0.5 * vm
  meas tran d2mid_v find v(vsto) when v(det2)=v(lhalf) rise=1
end
.endc
.end
