sw block bench (with psc): drain with DET1 = DET2 = 0, switch on-resistances, order of closure, power-up gates
* psc makes VPSC from the clocks; sw drives the pass switch (VSTO -> VCTL, boost controller 30 MOhm || 1 pF),
* the load switch (VSTO -> VLOAD, 1 MOhm || 1 pF) and HALT (one ring NMOS gate, 2 fF).
* VSTO comes from a PWL source through 1 kOhm; CK, CKB as in psc.sp (PWL through 3 kOhm, 5 % edges);
* DET1, DET2 are VSTO-domain PWL steps with 5 us edges through 10 kOhm. Every node starts at 0 V:
* hold points are approached from below. Runs:
*   A  clock at fhi (300 MHz at VIN >= 0.55 V, 30 MHz at 0.35..0.55 V, 3 MHz below), VSTO 0 -> 1.25 V
*      in 10 us, DETs low, run to max(50 us, 40 us + 400 periods) (VPSC settles in ~30 us at 30 MHz):
*      i_drain_na = mean current from VSTO over the last 300 periods (psc + sw, all leakage into VCTL
*      and VLOAD included), i_drain_drift_na = the mean over the 100 periods before, minus it; i_vctl_na, i_vload_na (leak through the open switches);
*      pg_min_fast_mv = min(V(pass gate) - V(VSTO)) during the ramp
*   B  clock at 1 MHz, VSTO 0 -> 1.2 V in 20 us, DETs low: pg_min_mv, lg_min_mv (power-up, DR16),
*      vctl_open_max, vload_open_max = max V(VCTL)/V(VSTO), V(VLOAD)/V(VSTO) once VSTO > 0.6 V (DR1)
*   C  clock at 1 MHz, VSTO 0 -> 0.75 V in 20 us; DET2 rises first (40 us), DET1 at 60 us (DR3 race);
*      a 1 uA bench sink on VCTL and on VLOAD from 80 us: ron_pass_ohm, ron_load_ohm at VSTO = 0.75 V;
*      t_pass_us, t_load_us (V(VCTL), V(VLOAD) rise through 0.9 V(VSTO)), lead_us = t_load - t_pass (> 0)
*   D  as C at VSTO = 0.9 V: ron_pass_09_ohm, ron_load_09_ohm
.include corner.spice
.include cells.spice

.param fsel=0 vsto=1.25 tramp=2e-6 tdet2=1 tdet1=1 tsink=1 isink=1e-6
.param flo=1e6 fhi={vdd >= 0.55 ? 300e6 : (vdd >= 0.35 ? 30e6 : 3e6)}
.param fck={fsel > 0.5 ? fhi : flo}
.param tp={1/fck} tr={0.05/fck} tedge=5e-6
vsto vs 0 pwl(0 0 {tramp} {vsto})
rsto vs VSTO 1k
vck ckx 0 pwl(0 0 {tp/2-tr} 0 {tp/2} {vdd} {tp-tr} {vdd} {tp} 0) r=0
vckb ckbx 0 pwl(0 {vdd} {tp/2-tr} {vdd} {tp/2} 0 {tp-tr} 0 {tp} {vdd}) r=0
rck ckx CK 3k
rckb ckbx CKB 3k
vd1 d1x 0 pwl(0 0 {tdet1} 0 {tdet1+tedge} {vsto})
vd2 d2x 0 pwl(0 0 {tdet2} 0 {tdet2+tedge} {vsto})
rd1 d1x DET1 10k
rd2 d2x DET2 10k
xpsc VSTO 0 CK CKB VPSC psc
xsw VSTO 0 VPSC DET1 DET2 VCTL VLOAD HALT sw
* boost controller, load, HALT's ring gate
rb VCTL 0 30meg
cb VCTL 0 1p
rl VLOAD 0 1meg
cl VLOAD 0 1p
ch HALT 0 2f
* bench sinks for the on-resistance (off until tsink)
isc VCTL 0 pwl(0 0 {tsink} 0 {tsink+1u} {isink})
isl VLOAD 0 pwl(0 0 {tsink} 0 {tsink+1u} {isink})

.control
set num_threads=1
set noaskquit
save v(VSTO) v(VPSC) v(VCTL) v(VLOAD) v(HALT) v(xsw.pg) v(xsw.lg) i(vsto)
* ---- A: drain at fhi, VSTO = 1.25 V, DETs low ----
alterparam fsel=1
alterparam vsto=1.25
alterparam tramp=10e-6
reset
let tpk = @vck[pwl][8]
let tend = 40e-6 + 400*tpk
if tend < 50e-6
  let tend = 50e-6
end
let t1 = tend - 300*tpk
let t0 = t1 - 100*tpk
let tstep = tpk/50
tran $&tstep $&tend
meas tran ia avg i(vsto) from=$&t1 to=$&tend
meas tran ia0 avg i(vsto) from=$&t0 to=$&t1
meas tran vc avg v(VCTL) from=$&t1 to=$&tend
meas tran vl avg v(VLOAD) from=$&t1 to=$&tend
let dpg = v(xsw.pg) - v(VSTO)
meas tran pgf min dpg from=0.05u to=$&tend
meas tran hmax max v(HALT) from=0.05u to=$&tend
let ina = -ia*1e9
let idrift = (ia0-ia)*1e9
let ictl = vc/30e6*1e9
let ild = vl/1e6*1e9
let pgmv = pgf*1000
let fmhz = 1e-6/tpk
echo "fhi_mhz = $&fmhz"
echo "i_drain_na = $&ina"
echo "i_drain_drift_na = $&idrift"
echo "i_vctl_na = $&ictl"
echo "i_vload_na = $&ild"
echo "pg_min_fast_mv = $&pgmv"
echo "halt_max_a_v = $&hmax"
destroy all
* ---- B: power-up at 1 MHz, VSTO 0 -> 1.2 V in 20 us ----
alterparam fsel=0
alterparam vsto=1.2
alterparam tramp=20e-6
reset
tran 5n 30u
let dpg = v(xsw.pg) - v(VSTO)
let dlg = v(xsw.lg) - v(VSTO)
meas tran pgm min dpg from=0.05u to=30u
meas tran lgm min dlg from=0.05u to=30u
meas tran t06 when v(VSTO)=0.6 rise=1
let rc = v(VCTL)/v(VSTO)
let rl = v(VLOAD)/v(VSTO)
meas tran rcm max rc from=$&t06 to=30u
meas tran rlm max rl from=$&t06 to=30u
let pgmv = pgm*1000
let lgmv = lgm*1000
echo "pg_min_mv = $&pgmv"
echo "lg_min_mv = $&lgmv"
echo "vctl_open_max = $&rcm"
echo "vload_open_max = $&rlm"
destroy all
* ---- C, D: closure at VSTO = 0.75 V and 0.9 V ----
let k = 0
foreach vv 0.75 0.9
  let k = k + 1
  alterparam fsel=0
  alterparam vsto=$vv
  alterparam tramp=20e-6
  alterparam tdet2=40e-6
  alterparam tdet1=60e-6
  alterparam tsink=80e-6
  reset
  tran 5n 100u
  let gc = v(VCTL) - 0.9*v(VSTO)
  let gl = v(VLOAD) - 0.9*v(VSTO)
  meas tran tpass when gc=0 rise=1 from=20u
  meas tran tload when gl=0 rise=1 from=20u
  let dvc = v(VSTO) - v(VCTL)
  let dvl = v(VSTO) - v(VLOAD)
  meas tran dvc1 avg dvc from=90u to=100u
  meas tran dvl1 avg dvl from=90u to=100u
  meas tran vc1 avg v(VCTL) from=90u to=100u
  meas tran vl1 avg v(VLOAD) from=90u to=100u
  meas tran hl avg v(HALT) from=90u to=100u
  let rp = dvc1/(vc1/30e6 + 1e-6)
  let rld = dvl1/(vl1/1e6 + 1e-6)
  let tpu = tpass*1e6
  let tlu = tload*1e6
  let lead = tlu - tpu
  if k = 1
    echo "ron_pass_ohm = $&rp"
    echo "ron_load_ohm = $&rld"
    echo "t_pass_us = $&tpu"
    echo "t_load_us = $&tlu"
    echo "lead_us = $&lead"
    echo "halt_on_v = $&hl"
  else
    echo "ron_pass_09_ohm = $&rp"
    echo "ron_load_09_ohm = $&rld"
  end
  destroy all
end
.endc
.end
