* narkick pump output against the storage voltage, for doc/pump_iv.png: ring + pump, VSTO held at 0.3 .. 1.5 V
*
* The ring and the pump as in the IP (spice/narkick.spice): the TEG at {vdd} behind 10 ohm (10 us ramp), HALT
* at 0 V, the IP's estimated wire loads on CK, CKB (1.23 pF each: flying caps' bottom plates, psc, met2) and
* VSTO (45 fF). Nothing else of the IP: the detectors would halt the ring above D2, and psc's and the core's
* draws are the drain bench's. VSTO is held by an ideal source at 13 levels, 0.3 V to 1.5 V in 0.1 V steps,
* ascending; the level steps by the ring's own period count (bench/ip.inc's counter on CK), smoothly over about
* two periods, every np periods after s0 start-up periods. At level k (k = 0 .. 12):
*   iout_<mV>mv_na   mean current out of the pump into VSTO over the whole periods s0 + k np + 58 .. + 78
*   drift_max_na     largest change of that mean from the 20 periods before it (periods + 38 .. + 58), over
*                    all levels: how well the flying caps had settled after the step
*   f_ck_khz         the clock over the periods s0 + 18 .. s0 + 58 (at 0.3 V)
* Runs: a probe from every node at 0 V (uic, no kick: the ring starts itself, 50 ns steps as bench/startup.sp)
* until the counter passes 6 periods sizes the main run's step (period / 200, as bench/block/pump.sp); the main
* run starts again from 0 V and ends on the count s0 + 13 np + 1 (stop time a guard: twice that many periods).
.param s0=20 np=80 lstep=0.1 l0=0.3
Vteg teg 0 PWL(0 0 10u {vdd})
Rteg teg vin 10
Vhalt halt 0 dc 0
xring vin 0 halt ck ckb ring
xpump vin 0 ck ckb vsto pump
* wire loads of spice/narkick.spice on the clock phases and the storage rail
cwck  ck  0 1.23p
cwckb ckb 0 1.23p
cwsto vsto 0 45f
cwin  vin 0 30f
* the hold: the level of segment floor((cnt - s0) / np), ramped in over the first 20 us; its current out of the
* pump is i(Vi) (into Vi's + node from VSTO). Parameters by name in parentheses: ngspice drops the braces of
* {a + b} inside a B source's expression without adding parentheses, so x - {a + b} read as x - a + b.
Bhold vh 0 V = min(1, time / 20u) * (l0 + 0.5 * lstep * (
+ (1 + tanh((v(cnt) - (s0 + 1 * np)) / 0.5)) + (1 + tanh((v(cnt) - (s0 + 2 * np)) / 0.5))
+ + (1 + tanh((v(cnt) - (s0 + 3 * np)) / 0.5)) + (1 + tanh((v(cnt) - (s0 + 4 * np)) / 0.5))
+ + (1 + tanh((v(cnt) - (s0 + 5 * np)) / 0.5)) + (1 + tanh((v(cnt) - (s0 + 6 * np)) / 0.5))
+ + (1 + tanh((v(cnt) - (s0 + 7 * np)) / 0.5)) + (1 + tanh((v(cnt) - (s0 + 8 * np)) / 0.5))
+ + (1 + tanh((v(cnt) - (s0 + 9 * np)) / 0.5)) + (1 + tanh((v(cnt) - (s0 + 10 * np)) / 0.5))
+ + (1 + tanh((v(cnt) - (s0 + 11 * np)) / 0.5)) + (1 + tanh((v(cnt) - (s0 + 12 * np)) / 0.5))))
Vi vsto vh dc 0
* ring periods so far (as bench/ip.inc): a smooth comparator of CK against VIN / 2, whose total swing over 2 is
* the number of whole clock periods; the 1e12 ohm gives the count node a DC path
Bck ckq 0 V = 0.5 * (1 + tanh((v(ck) - 0.5 * v(vin)) / 0.01))
Bcnt 0 cnt I = abs(ddt(v(ckq))) / 2
Ccnt cnt 0 1
Rcnt cnt 0 1e12
.save v(vsto) v(vin) v(ck) v(cnt) i(vi)
.control
set num_threads=1
* the .param values above, for the count's arithmetic here (the control language does not read .param)
let s0 = 20
let np = 80
let l0 = 0.3
let lstep = 0.1
* ---- probe: 6 periods from 0 V
stop when v(cnt) > 6
tran 20n 5m 0 50n uic
let n = length(time)
if v(cnt)[n-1] < 6
  echo "iout withheld: the ring did not run 6 periods within 5 ms"
  quit
end
meas tran tp4 when v(cnt)=4 rise=1
meas tran tp6 when v(cnt)=6 rise=1
let tper = (tp6 - tp4) / 2
let ts = tper / 200
set tsv = $&ts
let nend = s0 + 13 * np + 1
set nendv = $&nend
let tg = 2 * nend * tper
set tgv = $&tg
* ---- main run: from 0 V again, step period / 200, until the last level's last counted period
reset
delete all
stop when v(cnt) > $nendv
tran $tsv $tgv 0 $tsv uic
let n = length(time)
if v(cnt)[n-1] < $nendv
  echo "iout withheld: the run reached its guard time before $nendv periods"
  quit
end
let c0 = s0 + 18
let c1 = s0 + 58
meas tran tf0 when v(cnt)=$&c0 rise=1
meas tran tf1 when v(cnt)=$&c1 rise=1
let f_ck_khz = 40 / (tf1 - tf0) / 1000
echo "f_ck_khz = $&f_ck_khz"
let drift_max_na = 0
let k = 0
while k < 13
  let ca = s0 + k * np + 38
  let cb = ca + 20
  let cc = cb + 20
  meas tran ta when v(cnt)=$&ca rise=1
  meas tran tb when v(cnt)=$&cb rise=1
  meas tran tc when v(cnt)=$&cc rise=1
  meas tran i1 avg i(vi) from=$&ta to=$&tb
  meas tran i2 avg i(vi) from=$&tb to=$&tc
  let lmv = 1000 * (l0 + k * lstep)
  set lmvs = $&lmv
  let i2na = i2 * 1e9
  echo "iout_{$lmvs}mv_na = $&i2na"
  let d = abs(i2 - i1) * 1e9
  if d > drift_max_na
    let drift_max_na = d
  end
  let k = k + 1
end
echo "drift_max_na = $&drift_max_na"
.endc
.end
