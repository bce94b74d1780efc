narkick ring block bench: self-start from 0 V, clock frequency, input current, HALT
* Run: make -C /work/main block B=ring WITH="pump" CORNER=tt TEMP=27 VDD=0.3
* The ring drives the real pump (VSTO on the 50 pF storage cap, from 0 V), plus per phase an estimated
* 0.1 pF for psc and 1.2 pF for the flying caps' met3 bottom plates (3 % of 5 x 8 pF, estimate).
* No .ic and no kick: every node starts at 0 V, VIN ramps 0 -> vdd in 10 us behind 10 ohm.
* Figures: t_start_us = 3rd rising crossing of CK through 0.7 VIN; f_ck_khz, i_vin_ua (mean input current),
* ck_lo_v, ck_hi_v, ckb_lo_v, ckb_hi_v, vnb_v (the starving bias NB) over rises 10..30; then HALT goes to 1.2 V (100 kohm, 10 fF: a real edge) and
* i_halt_ua, ck_halt_pp_v are taken over the last 5 of 10 periods (of the running clock) after it.
* Each transient ends on counted CK edges (stop when); its stop time is only a guard for a ring that
* never starts. A probe run (step <= 2 ns) stops at the 4th rise and sizes the main run's step (T/200).
* Simulator mode: as bench/block/pump.sp, figures match signoff only with ngbehavior=hsa in the run folder's .spiceinit.
.include corner.spice
.include cells.spice
Vteg teg 0 PWL(0 0 10u {vdd})
Rs teg VIN 10
Vhs hs 0 DC 0
Rh hs HALT 100k
Ch HALT 0 10f
X1 VIN 0 HALT CK CKB ring
X2 VIN 0 CK CKB VSTO pump
Csto VSTO 0 50p
Cpa CK 0 1.3p
Cpb CKB 0 1.3p
* measurement helpers (bench only, no load on the circuit): CK as a fraction of VIN (held at 0.5 until
* VIN is within 10 % of vdd, so the ramp makes no false edges), and time
Bm m 0 V = v(VIN) > 0.9*vdd ? v(CK)/v(VIN) : 0.5
Btm tm 0 V = time
.save v(CK) v(CKB) v(VIN) i(Vteg) v(m) v(tm) v(X1.NB)
.control
set num_threads=1
let tguard = 5e-3
* ---- probe run
stop when v(m) > 0.7
tran 2n $&tguard
let tnow = time[length(time)-1]
if tnow > 0.99*tguard
  echo "FAIL: ring did not start within the guard time"
  quit
end
let nr = 0
while nr < 3
  delete all
  stop when v(m) < 0.3
  resume
  delete all
  stop when v(m) > 0.7
  resume
  let nr = nr + 1
end
let tlast = time[length(time)-1]
if tlast > 0.99*tguard
  echo "FAIL: CK stopped crossing 0.3 and 0.7 VIN before its 4th rise"
  quit
end
meas tran tprev when v(m)=0.7 rise=3
let tper = tlast - tprev
let ts = tper/200
let tg2 = tlast + 60*tper
set tsv = $&ts
set tgv = $&tg2
destroy all
delete all
* ---- main run
stop when v(m) > 0.7
tran $tsv $tgv
let tr = vector(32)
let nr = 1
let tr[0] = time[length(time)-1]
while nr < 31
  delete all
  stop when v(m) < 0.3
  resume
  delete all
  stop when v(m) > 0.7
  resume
  let tr[nr] = time[length(time)-1]
  let nr = nr + 1
end
let t_start_us = tr[2]*1e6
let t1 = tr[10]
let t2 = tr[30]
let f_ck_khz = 20/(t2 - t1)/1e3
meas tran iin avg i(Vteg) from=$&t1 to=$&t2
let i_vin_ua = -iin*1e6
meas tran ck_lo_v min v(CK) from=$&t1 to=$&t2
meas tran ck_hi_v max v(CK) from=$&t1 to=$&t2
meas tran ckb_lo_v min v(CKB) from=$&t1 to=$&t2
meas tran ckb_hi_v max v(CKB) from=$&t1 to=$&t2
meas tran vnb_v avg v(X1.NB) from=$&t1 to=$&t2
* ---- HALT high, 10 periods of the running clock
let tp = (t2 - t1)/20
let th1 = t2 + 5*tp
let th2 = t2 + 10*tp
alter vhs dc=1.2
delete all
stop when v(tm) > $&th2
resume
meas tran ih avg i(Vteg) from=$&th1 to=$&th2
meas tran ckmin max v(CK) from=$&th1 to=$&th2
meas tran ckmax min v(CK) from=$&th1 to=$&th2
let i_halt_ua = -ih*1e6
let ck_halt_pp_v = ckmin - ckmax
echo "results (ring, VIN behind 10 ohm, pump + 50 pF load)"
print t_start_us f_ck_khz i_vin_ua ck_lo_v ck_hi_v ckb_lo_v ckb_hi_v vnb_v i_halt_ua ck_halt_pp_v
.endc
.end
