core bench: D1/D2 trips (slow ramps) at both straps, falling trips, hysteresis, drain at D1 - 20 mV, lag, early firing, power-up, STRAP draw, deciding-node currents
* Run: make -C /work/main block B=core CORNER=ss TEMP=0 VDD=0.4   (VDD plays no part: the core runs from VSTO alone)
*
* Every transient starts from every node at 0 V (uic) and brings VSTO up at 50 mV/us (the fastest 50 pF slope) or 5 mV/us.
* Trips are taken where DET crosses V(VSTO)/2 on ramps at 0.03 mV/us (300 nA into 10 nF), as in bench/det.sp; .dc is not
* used (two bistable detectors land in either state in a .dc sweep). Printed:
*   d1_09_v d2_09_v d1_12_v d2_12_v      rising trips, 0.03 mV/us from a 20 us hold at 0.6 V
*   d1f_09_v ... d2f_12_v                falling trips, 0.03 mV/us down from a 200 us hold at 1.45 V
*   d21_min_mv hyst_min_mv d21f_min_mv   D2 - D1, the smallest hysteresis, D2's falling trip less D1's
*   i_core_09_na i_core_12_na            mean current from VSTO over the last 200 us of a 1 ms hold at D1 - 20 mV
*   det_hold_09_v det_hold_12_v          highest DET1, DET2 in that hold (0 unless the detector fired during the hold)
*   (the currents of the deciding nodes are not printed yet: read them from an operating point of the hold)
*   d1_lag_mv                            VSTO where DET1 reaches 0.9 V(VSTO) on the 50 mV/us ramp from 0 V, less d1_12_v
*   d1_early_mv                          VSTO where DET1 first crosses V(VSTO)/2 on a 5 mV/us ramp from 0 V, less d1_12_v
*   pwrup_ratio                          highest DET/VSTO while 0.2 V < VSTO < D1 - 50 mV on the 50 and 5 mV/us ramps (1.2 V strap)
*   i_strap_na i_vsto_strap_na           STRAP at V(VSTO)/2 through 1 kOhm, VSTO held at 0.7 V and 1.45 V: the largest current
*                                        into STRAP and the largest change of the VSTO current against STRAP at VSS (DR15)
.include corner.spice
.include cells.spice
.options gmin=1e-15 abstol=1e-15 method=gear
.param strap=0
.param vr0=0.6 vr1=1.45 slew=30 thold=20u rup=50k
.param t1={vr0 / rup}
Vsto vsto 0 dc 0 PWL(0 0 {t1} {vr0} {t1 + thold} {vr0} {t1 + thold + abs(vr1 - vr0) / slew} {vr1})
xcore vsto 0 strap det1 det2 core
Rsth strap vsto {1k + (1 - strap) * 1T}
Rstl strap 0 {1k + strap * 1T}
* STRAP at V(VSTO)/2 for the strap-draw check only (1e15 ohm otherwise)
Bsh shalf 0 V = 0.5 * v(vsto)
Vsh shalf2 shalf 0
Rsh shalf2 strap 1e15
Bhalf lhalf 0 V = 0.5 * v(vsto)
Bhi2 hi2 0 V = v(det2) > 0.9 * v(vsto) ? 1 : 0
Bhi1 hi1 0 V = v(det1) > 0.9 * v(vsto) ? 1 : 0
Blo1 lo1 0 V = (time > {t1 + thold}) && (v(det1) < 0.1 * v(vsto)) ? 1 : 0
Bpr1 pr1 0 V = v(vsto) > 0.2 ? v(det1) / v(vsto) : 0
Bpr2 pr2 0 V = v(vsto) > 0.2 ? v(det2) / v(vsto) : 0
.save v(vsto) v(det1) v(det2) v(lhalf) v(hi1) v(hi2) v(lo1) v(pr1) v(pr2) i(vsto) i(vsh)
.control
set num_threads=1
* every figure that crosses analyses is kept as a shell variable; a figure whose measure failed is not printed
foreach s 0 1
  unset have
  alterparam strap = $s
* ---- rising trips
  alterparam vr0 = 0.6
  alterparam vr1 = 1.45
  alterparam thold = 20u
  alterparam slew = 30
  alterparam rup = 50k
  reset
  delete all
  stop when v(hi2) > 0.5
  tran 2u 30m 0 1u uic
  meas tran hmax max v(hi1)
  if hmax > 0.5
    meas tran d1r find v(vsto) when v(det1)=v(lhalf) rise=1
    set d1r_$s = $&d1r
    set have = 1
    let vh = d1r - 0.02
    set vhs = $&vh
  end
  meas tran hmax max v(hi2)
  if hmax > 0.5
    meas tran d2r find v(vsto) when v(det2)=v(lhalf) rise=1
    set d2r_$s = $&d2r
  end
* ---- falling trips (crossings taken after the hold only)
  alterparam vr0 = 1.45
  alterparam vr1 = 0.6
  alterparam thold = 200u
  reset
  delete all
  stop when v(lo1) > 0.5
  tran 2u 30m 0 1u uic
  let tf0 = 1.45 / 5e4 + 2e-4
  meas tran lmax max v(lo1)
  if lmax > 0.5
    meas tran d1f find v(vsto) when v(det1)=v(lhalf) fall=1 td=$&tf0
    meas tran d2f find v(vsto) when v(det2)=v(lhalf) fall=1 td=$&tf0
    set d1f_$s = $&d1f
    set d2f_$s = $&d2f
  end
* ---- drain: up to D1 - 20 mV at 50 mV/us, held 1 ms, mean over the last 200 us
  if $?have
    alterparam vr0 = $vhs
    alterparam vr1 = $vhs
    alterparam thold = 1m
    reset
    delete all
    tran 2u 1.05m 0 1u uic
    let t2 = $vhs / 5e4 + 1e-3
    let t1a = t2 - 2e-4
    meas tran iq avg i(vsto) from=$&t1a to=$&t2
    meas tran dq1 max v(det1) from=$&t1a to=$&t2
    meas tran dq2 max v(det2) from=$&t1a to=$&t2
    let iqn = -iq * 1e9
    set iq_$s = $&iqn
    set dq1_$s = $&dq1
    set dq2_$s = $&dq2
  end
end
* ---- lag, early firing and power-up at the 1.2 V strap: ramps from 0 V at 50 and 5 mV/us
alterparam strap = 1
alterparam vr0 = 1.45
alterparam vr1 = 1.45
alterparam thold = 10u
foreach rk 1 2
  set r = 5e4
  if $rk = 2
    set r = 5e3
  end
  alterparam rup = $r
  reset
  delete all
  let tend = 1.45 / $r + 1e-5
  tran 5n $&tend 0 10n uic
  if $?d1r_1
    let vlim = $d1r_1 - 0.05
    meas tran tl when v(vsto)=$&vlim rise=1
    meas tran p1 max v(pr1) from=0 to=$&tl
    meas tran p2 max v(pr2) from=0 to=$&tl
    let pm = p1
    if p2 > p1
      let pm = p2
    end
    set pr_$rk = $&pm
    meas tran h1max max v(hi1)
    if h1max > 0.5
      meas tran v90 find v(vsto) when v(hi1)=0.5 rise=1
      meas tran v50 find v(vsto) when v(det1)=v(lhalf) rise=1
      let lg = (v90 - $d1r_1) * 1000
      let er = (v50 - $d1r_1) * 1000
      set lag_$rk = $&lg
      set early_$rk = $&er
    end
  end
end
* ---- STRAP at V(VSTO)/2 (DR15): VSTO held at 0.7 V and at 1.45 V, STRAP from its own source through 1 kOhm
alterparam thold = 200u
alterparam rup = 50k
foreach k 1 2
  set vhd = 0.7
  if $k = 2
    set vhd = 1.45
  end
  alterparam vr0 = $vhd
  alterparam vr1 = $vhd
  alter rstl = 1e15
  alter rsth = 1e15
  alter rsh = 1e3
  reset
  delete all
  let tend = $vhd / 5e4 + 2e-4
  let ta = tend - 5e-5
  set tends = $&tend
  set tas = $&ta
  tran 1u $tends 0 1u uic
  let ishv = abs(i(vsh))
  meas tran ish max ishv from=$tas to=$tends
  meas tran ivh avg i(vsto) from=$tas to=$tends
  set ivhs = $&ivh
  set ishs = $&ish
  alter rsh = 1e15
  alter rstl = 1e3
  reset
  delete all
  tran 1u $tends 0 1u uic
  meas tran ivl avg i(vsto) from=$tas to=$tends
  let x = $ishs * 1e9
  set ish_$k = $&x
  let x = abs($ivhs - ivl) * 1e9
  set ivd_$k = $&x
end
* ---- figures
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
if $?d2r_0 & $?d2r_1
  let g09 = ($d2r_0 - $d1r_0) * 1000
  let g12 = ($d2r_1 - $d1r_1) * 1000
  let gm = g09
  if g12 < g09
    let gm = g12
  end
  echo "d21_09_mv = $&g09"
  echo "d21_12_mv = $&g12"
  echo "d21_min_mv = $&gm"
end
if $?d1f_0 & $?d1f_1 & $?d2r_0 & $?d2r_1
  let h1 = ($d1r_0 - $d1f_0) * 1000
  let h2 = ($d2r_0 - $d2f_0) * 1000
  let h3 = ($d1r_1 - $d1f_1) * 1000
  let h4 = ($d2r_1 - $d2f_1) * 1000
  echo "hyst_d1_09_mv = $&h1"
  echo "hyst_d2_09_mv = $&h2"
  echo "hyst_d1_12_mv = $&h3"
  echo "hyst_d2_12_mv = $&h4"
  let hm = h1
  if h2 < hm
    let hm = h2
  end
  if h3 < hm
    let hm = h3
  end
  if h4 < hm
    let hm = h4
  end
  echo "hyst_min_mv = $&hm"
  let f1 = ($d2f_0 - $d1f_0) * 1000
  let f2 = ($d2f_1 - $d1f_1) * 1000
  let fm = f1
  if f2 < f1
    let fm = f2
  end
  echo "d21f_min_mv = $&fm"
end
if $?iq_0
  echo "i_core_09_na = $iq_0"
  echo "det_hold_09_v = $dq1_0 $dq2_0"
end
if $?iq_1
  echo "i_core_12_na = $iq_1"
  echo "det_hold_12_v = $dq1_1 $dq2_1"
end
if $?lag_1
  echo "d1_lag_mv = $lag_1"
end
if $?early_2
  echo "d1_early_mv = $early_2"
  echo "d1_lag_5mvus_mv = $lag_2"
end
if $?pr_1 & $?pr_2
  echo "pwrup_ratio_50mvus = $pr_1"
  echo "pwrup_ratio_5mvus = $pr_2"
end
echo "i_strap_07_na = $ish_1"
echo "i_strap_145_na = $ish_2"
echo "i_vsto_strap_07_na = $ivd_1"
echo "i_vsto_strap_145_na = $ivd_2"
.endc
.end
