core bench: D1/D2 trips at both straps (.dc up and down), hysteresis, drain at D1 - 20 mV, lag, power-up state, strap draw
* Run: make -C /work/main block B=core CORNER=tt TEMP=27 VDD=0.3   (VDD plays no part: the core runs from VSTO alone)
* Mismatch: CORNER=tt_mm (ss_mm ...) with "set rndseed=N" in the run folder's .spiceinit (read before the netlist is parsed).
.include corner.spice
.include cells.spice

* strap: 0 ties STRAP to VSS, 1 to VSTO (initial value; the control block measures both straps)
.param strap=1

* gmin: ngspice's default 1e-12 S across every junction is 1 pA per volt, as large as MT's off-current at
* 0 C; 1e-14 S keeps that error under 1 %. abstol: the default 1 pA is the size of the currents
* here at 0 C; 1 fA lets Newton converge to the real state (with 1 pA, .dc sweeps lost state).
.options gmin=1e-14 abstol=1e-15

* VSTO from a source through 10 ohm; .dc sweeps Vsto, the transients use its PWL (set by alter below)
Vsto vsrc 0 dc 0 pwl(0 0 1 0)
Rsrc vsrc vsto 10

* STRAP through 1 kOhm to VSS (0.9 V trips) or to VSTO (1.2 V trips); the unused resistor is 1e15 ohm
Rslo strap 0 {strap > 0.5 ? 1e15 : 1e3}
Rshi strap vsto {strap > 0.5 ? 1e3 : 1e15}

* DET loads: the switch block's gates (NAND input and level shifter), estimated 5 fF each
Cd1 det1 0 5f
Cd2 det2 0 5f
* STRAP drive for the strap-draw check: a source through 1 kOhm, open (1e15 ohm) except in that check
Vstr strp 0 0
Rstr strp strap 1e15
* Loop-opening resistors: 1e15 ohm (free); set to 1 ohm to hold one DET at VSS while the other detector
* is swept, so that the held detector has no hysteresis loop and cannot snap during the other's sweep
Rf1 det1 0 1e15
Rf2 det2 0 1e15

* VSTO/2, the logic threshold at which DET crossings are taken (bench only)
Bhalf half 0 V=0.5*v(vsto)

Xcore vsto 0 strap det1 det2 core

.control
set num_threads=1
save vsto half det1 det2 vsto#branch
* Every measured figure is copied at once into a control variable (a later analysis opens a new plot); each
* is preset to -1 in its plot, so a measure that fails shows as -1 and never as an older value.

* ===================== static trips: .dc sweeps, 0.5 mV steps, state kept point to point =====================
* ---- 0.9 V strap ----
alter rslo=1e3
alter rshi=1e15
alter rf1=1e15
alter rf2=1
dc Vsto 0 1.5 0.0005
let d1r_09 = -1
meas dc d1r_09 when v(det1)=v(half) rise=1
set d1r_09 = "$&d1r_09"
dc Vsto 1.5 0 -0.0005
let d1f_09 = -1
meas dc d1f_09 when v(det1)=v(half) fall=1
set d1f_09 = "$&d1f_09"
alter rf1=1
alter rf2=1e15
dc Vsto 0 1.5 0.0005
let d2r_09 = -1
meas dc d2r_09 when v(det2)=v(half) rise=1
set d2r_09 = "$&d2r_09"
dc Vsto 1.5 0 -0.0005
let d2f_09 = -1
meas dc d2f_09 when v(det2)=v(half) fall=1
set d2f_09 = "$&d2f_09"
* free core: the first detector to snap in each direction must match its loop-held sweep (state kept)
alter rf1=1e15
alter rf2=1e15
dc Vsto 0 1.5 0.0005
let c1r_09 = -1
meas dc c1r_09 when v(det1)=v(half) rise=1
set c1r_09 = "$&c1r_09"
dc Vsto 1.5 0 -0.0005
let c2f_09 = -1
meas dc c2f_09 when v(det2)=v(half) fall=1
set c2f_09 = "$&c2f_09"
* ---- 1.2 V strap ----
alter rslo=1e15
alter rshi=1e3
alter rf1=1e15
alter rf2=1
dc Vsto 0 1.5 0.0005
let d1r_12 = -1
meas dc d1r_12 when v(det1)=v(half) rise=1
set d1r_12 = "$&d1r_12"
dc Vsto 1.5 0 -0.0005
let d1f_12 = -1
meas dc d1f_12 when v(det1)=v(half) fall=1
set d1f_12 = "$&d1f_12"
alter rf1=1
alter rf2=1e15
dc Vsto 0 1.5 0.0005
let d2r_12 = -1
meas dc d2r_12 when v(det2)=v(half) rise=1
set d2r_12 = "$&d2r_12"
dc Vsto 1.5 0 -0.0005
let d2f_12 = -1
meas dc d2f_12 when v(det2)=v(half) fall=1
set d2f_12 = "$&d2f_12"
alter rf1=1e15
alter rf2=1e15
dc Vsto 0 1.5 0.0005
let c1r_12 = -1
meas dc c1r_12 when v(det1)=v(half) rise=1
set c1r_12 = "$&c1r_12"
dc Vsto 1.5 0 -0.0005
let c2f_12 = -1
meas dc c2f_12 when v(det2)=v(half) fall=1
set c2f_12 = "$&c2f_12"

* ===================== drain: transient hold at D1 - 20 mV approached from below =====================
* ramp 0 -> D1 - 20 mV in 100 us, hold 1 ms; mean current over the last 200 us (after 800 us of settling)
alter rslo=1e3
alter rshi=1e15
let vh = $d1r_09 - 0.02
alter @vsto[pwl] = [ 0 0 100u $&vh 1100u $&vh ]
tran 0.5u 1100u
let iq_09 = 1
meas tran iq_09 avg vsto#branch from=900u to=1100u
set iq_09 = "$&iq_09"
let q1_09 = -1
meas tran q1_09 max v(det1) from=900u to=1100u
set q1_09 = "$&q1_09"
let q2_09 = -1
meas tran q2_09 max v(det2) from=900u to=1100u
set q2_09 = "$&q2_09"
alter rslo=1e15
alter rshi=1e3
let vh = $d1r_12 - 0.02
alter @vsto[pwl] = [ 0 0 100u $&vh 1100u $&vh ]
tran 0.5u 1100u
let iq_12 = 1
meas tran iq_12 avg vsto#branch from=900u to=1100u
set iq_12 = "$&iq_12"
let q1_12 = -1
meas tran q1_12 max v(det1) from=900u to=1100u
set q1_12 = "$&q1_12"
let q2_12 = -1
meas tran q2_12 max v(det2) from=900u to=1100u
set q2_12 = "$&q2_12"

* ===================== lag and power-up: VSTO ramps 0 -> 1.45 V at the 1.2 V strap (the cold-start strap) =====================
* 50 mV/us, the fastest 50 pF slew (1.45 V at 29 us, held to 60 us)
alter @vsto[pwl] = [ 0 0 29u 1.45 60u 1.45 ]
tran 10n 60u
let vf = -1
meas tran vf find v(vsto) when v(det1)=v(half) rise=1
set vf = "$&vf"
let pu1f = -1
meas tran pu1f max v(det1) from=0 to=10u
set pu1f = "$&pu1f"
let pu2f = -1
meas tran pu2f max v(det2) from=0 to=10u
set pu2f = "$&pu2f"
* 0.5 mV/us, the 10 nF rate (1.45 V at 2.9 ms, held to 4 ms)
alter @vsto[pwl] = [ 0 0 2.9m 1.45 4m 1.45 ]
tran 1u 4m
let vs = -1
meas tran vs find v(vsto) when v(det1)=v(half) rise=1
set vs = "$&vs"
let pu1s = -1
meas tran pu1s max v(det1) from=0 to=1m
set pu1s = "$&pu1s"
let pu2s = -1
meas tran pu2s max v(det2) from=0 to=1m
set pu2s = "$&pu2s"

* ===================== strap draw (DR15): STRAP driven 0..VSTO through 1 kOhm, VSTO held by .dc =====================
* VSTO at 0.7 V (both detectors low at any strap level) and at 1.45 V (both high)
alter rslo=1e15
alter rshi=1e15
alter rstr=1e3
alter vsto dc=0.7
dc Vstr 0 0.7 0.005
let ist = -1e9*vsto#branch
let a = vecmax(ist)
set is07max = "$&a"
let a = vecmin(ist)
set is07min = "$&a"
alter vsto dc=1.45
dc Vstr 0 1.45 0.005
let ist = -1e9*vsto#branch
let a = vecmax(ist)
set is145max = "$&a"
let a = vecmin(ist)
set is145min = "$&a"

* ===================== figures (max(a,b) = (a+b+|a-b|)/2, min likewise) =====================
let d21_09 = 1000*($d2r_09 - $d1r_09)
let d21_12 = 1000*($d2r_12 - $d1r_12)
let d21min = (d21_09 + d21_12 - abs(d21_09 - d21_12))/2
let h1_09 = 1000*($d1r_09 - $d1f_09)
let h2_09 = 1000*($d2r_09 - $d2f_09)
let h1_12 = 1000*($d1r_12 - $d1f_12)
let h2_12 = 1000*($d2r_12 - $d2f_12)
let ha = (h1_09 + h2_09 - abs(h1_09 - h2_09))/2
let hb = (h1_12 + h2_12 - abs(h1_12 - h2_12))/2
let hmin = (ha + hb - abs(ha - hb))/2
let fo_09 = 1000*($d2f_09 - $d1f_09)
let fo_12 = 1000*($d2f_12 - $d1f_12)
let fomin = (fo_09 + fo_12 - abs(fo_09 - fo_12))/2
let ea = abs($c1r_09 - $d1r_09) + abs($c2f_09 - $d2f_09)
let eb = abs($c1r_12 - $d1r_12) + abs($c2f_12 - $d2f_12)
let dcc = 1000*(ea + eb)
let i09 = -1e9*$iq_09
let i12 = -1e9*$iq_12
let iqmax = (i09 + i12 + abs(i09 - i12))/2
let qa = ($q1_09 + $q2_09 + abs($q1_09 - $q2_09))/2
let qb = ($q1_12 + $q2_12 + abs($q1_12 - $q2_12))/2
let detq = (qa + qb + abs(qa - qb))/2
* a ramp on which DET1 never rises (vf or vs = -1) prints the bound 1.45 V - D1 and its *_open flag = 1
let lagf = 1000*(1.45 - $d1r_12)
let lags = 1000*(1.45 - $d1r_12)
let openf = 1
let opens = 1
let vfv = $vf
let vsv = $vs
if vfv > 0
  let lagf = 1000*(vfv - $d1r_12)
  let openf = 0
end
if vsv > 0
  let lags = 1000*(vsv - $d1r_12)
  let opens = 0
end
let pa = ($pu1f + $pu2f + abs($pu1f - $pu2f))/2
let pb = ($pu1s + $pu2s + abs($pu1s - $pu2s))/2
let pumax = 1000*(pa + pb + abs(pa - pb))/2
echo "d1_09_v = $d1r_09"
echo "d2_09_v = $d2r_09"
echo "d1_12_v = $d1r_12"
echo "d2_12_v = $d2r_12"
echo "d21_09_mv = $&d21_09"
echo "d21_12_mv = $&d21_12"
echo "d21_min_mv = $&d21min"
echo "d1f_09_v = $d1f_09"
echo "d2f_09_v = $d2f_09"
echo "d1f_12_v = $d1f_12"
echo "d2f_12_v = $d2f_12"
echo "hyst1_09_mv = $&h1_09"
echo "hyst2_09_mv = $&h2_09"
echo "hyst1_12_mv = $&h1_12"
echo "hyst2_12_mv = $&h2_12"
echo "hyst_min_mv = $&hmin"
echo "d2f_minus_d1f_min_mv = $&fomin"
echo "dc_check_mv = $&dcc"
echo "i_core_09_na = $&i09"
echo "i_core_12_na = $&i12"
echo "i_core_na = $&iqmax"
echo "det_hold_max_v = $&detq"
echo "d1_lag_mv = $&lagf"
echo "d1_lag_open = $&openf"
echo "d1_lag_slow_mv = $&lags"
echo "d1_lag_slow_open = $&opens"
echo "det_early_max_mv = $&pumax"
echo "i_strap07_max_na = $is07max"
echo "i_strap07_min_na = $is07min"
echo "i_strap145_max_na = $is145max"
echo "i_strap145_min_na = $is145min"
.endc
.end
