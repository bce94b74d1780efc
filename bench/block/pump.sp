narkick pump block bench: ring + pump, output current into a held VSTO, input power, charge-up of 50 pF
* Run: make -C /work/main block B=pump WITH="ring" CORNER=tt TEMP=27 VDD=0.3
* TEG: Voc = vdd (0 V until t = 0, then a 10 us ramp) behind 10 ohm. Per clock phase an estimated 0.1 pF
* for psc and 1.2 pF for the flying caps' met3 bottom plates (3 % of 5 x 8 pF, estimate). No .ic, no kick.
* Run 1: VSTO is brought up from 0 V to 1.0 V by a source behind 100 ohm (ramp 20 us, approached from below)
*   and held. Over whole CK periods 100..140: iout_na = mean current into the hold source (the pump's net
*   output), pin_uw = mean V(VIN) x I(VIN) (ring + buffers + pump), f_ck_khz; iout_prev_na over periods
*   60..100 shows whether the output had settled. Clock quality over the same periods: ck_lo_v, ck_hi_v,
*   ckb_lo_v, ckb_hi_v, duty_ck, duty_ckb (fraction above VIN / 2), both_hi, both_lo (fraction of time both
*   phases are above, or below, VIN / 2); vpin_v (the pump's input node after RP), vnb_v (the ring's starving
*   bias), vpin_min_v, vmim1_max_v (largest voltage across a first-stage flying cap); slope_mv_us = iout_na
*   on 50 pF. The 0.6 V / 0.3 V strength ratio is iout_na of two runs at one corner. Run 1b repeats run 1 at
*   1.26 V (iout_126_na, pin_126_uw).
* Simulator mode: signoff runs ngspice with ngbehavior=hsa (its .spiceinit); in ngspice's default mode the
* kit's pfet_01v8_lvt conducts up to 1.7x less and the fs figures of this bench differ 2-4x from signoff's.
* A run folder whose .spiceinit holds `set ngbehavior=hsa`, `set ng_nomodcheck`, `set norefvalue` gives
* signoff's figures (checked at fs 0 C 0.4 V: 153 nA here and in `signoff sim ... pump`).
* Run 2: hold source removed (1 Tohm), every node from 0 V, VSTO on 50 pF: t_up_us when
*   V(VSTO) >= V(VIN) + 0.3 V, t_13_us when V(VSTO) reaches 1.3 V, vfly_max_v the highest flying node.
* Every transient ends on counted CK edges or on its event (stop when); stop times are guards only
* (run 1: 400 periods, run 2: 3000 periods of the clock found by the probe).
.include corner.spice
.include cells.spice
Vteg teg 0 PWL(0 0 10u {vdd})
Rs teg VIN 10
Vhalt HALT 0 DC 0
X1 VIN 0 HALT CK CKB ring
X2 VIN 0 CK CKB VSTO pump
Csto VSTO 0 50p
Cpa CK 0 1.3p
Cpb CKB 0 1.3p
Vhold vh 0 PWL(0 0 20u 1.0)
Rm VSTO vh 100
* measurement helpers (bench only): CK as a fraction of VIN (held at 0.5 until VIN is within 10 % of
* vdd, so the ramp makes no false edges); VSTO above VIN; time
Bm m 0 V = v(VIN) > 0.9*vdd ? v(CK)/v(VIN) : 0.5
Bup up 0 V = v(VSTO) - v(VIN)
Btm tm 0 V = time
* clock quality: CK and CKB above VIN / 2, and both high or both low at once (loss in a cross-coupled pump)
Bdk dk 0 V = v(CK) > 0.5*v(VIN) ? 1 : 0
Bdkb dkb 0 V = v(CKB) > 0.5*v(VIN) ? 1 : 0
Bhh hh 0 V = (v(CK) > 0.5*v(VIN)) && (v(CKB) > 0.5*v(VIN)) ? 1 : 0
Bll ll 0 V = (v(CK) < 0.5*v(VIN)) && (v(CKB) < 0.5*v(VIN)) ? 1 : 0
* voltage across the first stage's flying caps (PIN may go below VSS at 0.6 V)
Bm1 vm1 0 V = max(abs(v(x2.a1) - v(CK)), abs(v(x2.b1) - v(CKB)))
.save v(CK) v(CKB) v(VIN) i(Vteg) i(Vhold) v(VSTO) v(m) v(up) v(x2.a5) v(x2.b5) v(dk) v(dkb) v(hh) v(ll) v(x2.pin) v(x1.nb) v(vm1)
.control
set num_threads=1
let tguard = 5e-3
* ---- probe: the 4th CK rise sizes the step of the runs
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
set tsv = $&tper
let ts = tper/200
set tsv = $&ts
let tg1 = tlast + 400*tper
set tgv1 = $&tg1
let tg2 = tlast + 3000*tper
set tgv2 = $&tg2
destroy all
delete all
* ---- run 1: held output
stop when v(m) > 0.7
tran $tsv $tgv1
let tr = vector(141)
let tr[0] = time[length(time)-1]
let nr = 1
while nr < 141
  delete all
  stop when v(m) < 0.3
  resume
  delete all
  stop when v(m) > 0.7
  resume
  let tr[nr] = time[length(time)-1]
  let nr = nr + 1
end
let t0 = tr[60]
let t1 = tr[100]
let t2 = tr[140]
let f_ck_khz = 40/(t2 - t1)/1e3
meas tran io avg i(Vhold) from=$&t1 to=$&t2
meas tran iop avg i(Vhold) from=$&t0 to=$&t1
let pinst = v(VIN)*i(Vteg)
meas tran pav avg pinst from=$&t1 to=$&t2
meas tran vsto_held avg v(VSTO) from=$&t1 to=$&t2
let iout_na = io*1e9
let iout_prev_na = iop*1e9
let pin_uw = -pav*1e6
meas tran ck_lo_v min v(CK) from=$&t1 to=$&t2
meas tran ck_hi_v max v(CK) from=$&t1 to=$&t2
meas tran ckb_lo_v min v(CKB) from=$&t1 to=$&t2
meas tran ckb_hi_v max v(CKB) from=$&t1 to=$&t2
meas tran duty_ck avg v(dk) from=$&t1 to=$&t2
meas tran duty_ckb avg v(dkb) from=$&t1 to=$&t2
meas tran both_hi avg v(hh) from=$&t1 to=$&t2
meas tran both_lo avg v(ll) from=$&t1 to=$&t2
meas tran vpin_v avg v(x2.pin) from=$&t1 to=$&t2
meas tran vnb_v avg v(x1.nb) from=$&t1 to=$&t2
meas tran vpin_min_v min v(x2.pin) from=$&t1 to=$&t2
meas tran vmim1_max_v max v(vm1) from=$&t1 to=$&t2
let slope_mv_us = iout_na/50e3*1e3
echo "results of run 1 (pump + ring, VSTO held)"
print f_ck_khz iout_na iout_prev_na pin_uw vsto_held slope_mv_us
* ---- run 1b: held at 1.26 V (D2 trip at the 1.2 V strap; the pump current that the hand-over needs at tt 0.3 V)
destroy all
delete all
alter @vhold[pwl] = [ 0 0 20u 1.26 ]
stop when v(m) > 0.7
tran $tsv $tgv1
let tr = vector(141)
let tr[0] = time[length(time)-1]
let nr = 1
while nr < 141
  delete all
  stop when v(m) < 0.3
  resume
  delete all
  stop when v(m) > 0.7
  resume
  let tr[nr] = time[length(time)-1]
  let nr = nr + 1
end
let t0 = tr[60]
let t1 = tr[100]
let t2 = tr[140]
meas tran io avg i(Vhold) from=$&t1 to=$&t2
meas tran iop avg i(Vhold) from=$&t0 to=$&t1
let pinst = v(VIN)*i(Vteg)
meas tran pav avg pinst from=$&t1 to=$&t2
meas tran vsto_held avg v(VSTO) from=$&t1 to=$&t2
let iout_126_na = io*1e9
let iout_126_prev_na = iop*1e9
let pin_126_uw = -pav*1e6
echo "results of run 1b (VSTO held at 1.26 V)"
print iout_126_na iout_126_prev_na pin_126_uw vsto_held
* ---- run 2: from 0 V into 50 pF
destroy all
delete all
alter rm = 1e12
stop when v(up) > 0.3
tran $tsv $tgv2
let tnow = time[length(time)-1]
let upnow = v(up)[length(time)-1]
if upnow > 0.3
  let t_up_us = tnow*1e6
  print t_up_us
  delete all
  stop when v(VSTO) > 1.3
  resume
  let tnow = time[length(time)-1]
  let vnow = v(VSTO)[length(time)-1]
  if vnow > 1.3
    let t_13_us = tnow*1e6
    print t_13_us
  else
    echo "t_13_us withheld: VSTO did not reach 1.3 V before the guard time"
    let vsto_end_v = vnow
    print vsto_end_v
  end
else
  echo "t_up_us withheld: VSTO did not reach VIN + 0.3 V before the guard time"
  let vsto_end_v = v(VSTO)[length(time)-1]
  print vsto_end_v
end
meas tran vfa max v(x2.a5)
meas tran vfb max v(x2.b5)
let vfly_max_v = vfa
if vfb > vfa
  let vfly_max_v = vfb
end
print vfly_max_v
echo "end of run 2 (pump + ring, 50 pF from 0 V)"
.endc
.end
