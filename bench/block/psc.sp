psc block bench: VPSC - VSTO while clocked, net draw from VSTO, clamp level, hold with no clock
* psc drives its load (sw's level shifter, leakage only, stood for by 50 fF). VSTO comes from a source
* through 1 kOhm. CK and CKB are complementary VIN-amplitude clocks from PWL sources through 3 kOhm
* with edges of 5 % of the period (the ring's buffers). Each run ends at a fixed time set by its clock:
*   flo = 1 MHz (tt 0.3 V ring rate; the weakest pumping): VSTO = 0.3 and 1.2 V -> vpsc_mv_lo1, _lo2;
*     vpsc_mv is their min. Mean over the last 20 periods; drift_mv = that mean minus the 20 before.
*   fhi (the ring rate at this supply: 300 MHz at VIN >= 0.55 V, 30 MHz at 0.35..0.55 V, 3 MHz below):
*     VSTO = 1.25 V -> i_vsto_na, net mean draw from VSTO over the last 300 periods (DR6);
*     VSTO = 1.45 V -> vpsc_max_v, vpsc_mv_hi (DR5: VPSC <= 1.8 V)
*   VSTO ramped 0 -> 1.2 V in 20 us, clock at flo -> vpsc_ramp_min_mv (power-up, DR16)
*   no clock (CK = CKB = 0), VSTO ramped 0 -> 1.2 V in 200 us -> vpsc_noclk_min_mv (DR16)
.include corner.spice
.include cells.spice

.param fsel=0 vsto=1.2 v0=1.2 ckon=1 tramp=200e-6
.param flo=1e6 fhi={vdd >= 0.55 ? 300e6 : (vdd >= 0.35 ? 30e6 : 3e6)}
.param fck={fsel > 0.5 ? fhi : flo}
.param tp={1/fck} tr={0.05/fck}
* VSTO: a ramp from v0 to vsto (v0 = vsto: a DC level)
vsto vs 0 pwl(0 {v0} {tramp} {vsto})
rsto vs VSTO 1k
vck ckx 0 pwl(0 0 {tp/2-tr} 0 {tp/2} {vdd*ckon} {tp-tr} {vdd*ckon} {tp} 0) r=0
vckb ckbx 0 pwl(0 {vdd*ckon} {tp/2-tr} {vdd*ckon} {tp/2} 0 {tp-tr} 0 {tp} {vdd*ckon}) r=0
rck ckx CK 3k
rckb ckbx CKB 3k
xpsc VSTO 0 CK CKB VPSC psc
* load: level-shifter gates and wiring of sw
cl VPSC 0 50f

.control
set num_threads=1
set noaskquit
save v(VSTO) v(VPSC) i(vsto)
* ---- flo = 1 MHz, two VSTO levels ----
let lo_min = 10
let k = 0
foreach vv 0.3 1.2
  let k = k + 1
  alterparam fsel=0
  alterparam vsto=$vv
  alterparam v0=$vv
  alterparam ckon=1
  reset
  tran 5n 80u
  let d = v(VPSC) - v(VSTO)
  meas tran dlo avg d from=60u to=80u
  meas tran dlo0 avg d from=40u to=60u
  meas tran ilo avg i(vsto) from=60u to=80u
  let dmv = dlo*1000
  let drift = (dlo-dlo0)*1000
  let ina = -ilo*1e9
  echo "vpsc_mv_lo$&k = $&dmv"
  echo "drift_mv_lo$&k = $&drift"
  echo "i_vsto_na_lo$&k = $&ina"
  if dlo < lo_min
    let lo_min = dlo
  end
  destroy all
end
let dmv = lo_min*1000
echo "vpsc_mv = $&dmv"
* ---- fhi: VSTO = 1.25 V (drain) and 1.45 V (clamp) ----
foreach vv 1.25 1.45
  alterparam fsel=1
  alterparam vsto=$vv
  alterparam v0=$vv
  alterparam ckon=1
  reset
  let tend = 3000*@vck[pwl][8]
  let t1 = tend - 300*@vck[pwl][8]
  let t0 = t1 - 300*@vck[pwl][8]
  let tstep = @vck[pwl][8]/100
  tran $&tstep $&tend
  let d = v(VPSC) - v(VSTO)
  meas tran dhi avg d from=$&t1 to=$&tend
  meas tran dhi0 avg d from=$&t0 to=$&t1
  meas tran ihi avg i(vsto) from=$&t1 to=$&tend
  meas tran vmax max v(VPSC) from=$&t1 to=$&tend
  let dmv = dhi*1000
  let drift = (dhi-dhi0)*1000
  let ina = -ihi*1e9
  let fmhz = 1e-6/@vck[pwl][8]
  if $vv = 1.25
    echo "fhi_mhz = $&fmhz"
    echo "vpsc_mv_hi125 = $&dmv"
    echo "drift_mv_hi125 = $&drift"
    echo "i_vsto_na = $&ina"
  end
  if $vv = 1.45
    echo "vpsc_mv_hi = $&dmv"
    echo "drift_mv_hi = $&drift"
    echo "i_vsto_na_hi145 = $&ina"
    echo "vpsc_max_v = $&vmax"
  end
  destroy all
end
* ---- clocked power-up ramp: VSTO 0 -> 1.2 V in 20 us at flo ----
alterparam fsel=0
alterparam vsto=1.2
alterparam v0=0
alterparam ckon=1
alterparam tramp=20e-6
reset
tran 5n 30u
let d = v(VPSC) - v(VSTO)
meas tran dra min d from=0.1u to=30u
let dmv = dra*1000
echo "vpsc_ramp_min_mv = $&dmv"
destroy all
* ---- no clock: VSTO ramp 0 -> 1.2 V in 200 us ----
alterparam ckon=0
alterparam tramp=200e-6
reset
tran 50n 250u
let d = v(VPSC) - v(VSTO)
meas tran dnc min d from=0.1u to=250u
let dmv = dnc*1000
echo "vpsc_noclk_min_mv = $&dmv"
.endc
.end
