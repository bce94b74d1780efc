* narkick model block run: the charge that the switch events take from the storage node (narkick/extract.py)
*
* Written by narkick/extract.py into its run folder after the corner's header and netlist; the words between
* at-signs are its numbers. Ring, psc, core and switches without the pump, as drain_hold.sp, with the boost
* controller's 30 MOhm || 1 pF and the load's 1 MOhm || 1 pF, STRAP to VSTO (@strap@ = 1) or VSS. The storage
* node vs carries @csto@ F and a charging current of @ichg@ A (the bench's stimulus in place of the pump); a
* switch holds it at @vhold@ V (from 0 V at 50 mV/us) for @periods@ ring periods, as the hand-over bench does,
* then opens (1e15 ohm). Ammeters at the IP's pins: Vam (VSTO, from the storage node into the blocks), Vac
* (VCTL, out to the boost controller), Val (VLOAD, out to the load). The run ends @tafter@ s after the load
* switch has closed (VLOAD over 0.9 VSTO), or at the guard @tstop@ s.
* events.txt (wrdata): time, VSTO, DET1, DET2, the currents at the three pins.
Vteg teg 0 PWL(0 0 10u {vdd})
Rteg teg vin 10
xring vin 0 halt ck ckb ring
xpsc  vsto 0 ck ckb vpsc psc
xcore vsto 0 strap det1 det2 core
xsw   vsto 0 vpsc det1 det2 vctlp vloadp halt sw
Vam vs vsto 0
Vac vctlp vctl 0
Val vloadp vload 0
Rb vctl 0 30Meg
Cb vctl 0 1p
Rl vload 0 1Meg
Cl vload 0 1p
Rsth strap vsto {1k + (1 - @strap@) * 1T}
Rstl strap 0 {1k + @strap@ * 1T}
Csto vs 0 @csto@
Ichg 0 vs @ichg@
Vhold vh 0 PWL(0 0 @tr@ @vhold@)
Sforce vs vh fctl 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e15
Bck ckq 0 V = 0.5 * (1 + tanh((v(ck) - 0.5 * v(vin)) / 0.01))
Bcnt 0 cnt I = abs(ddt(v(ckq))) / 2
Ccnt cnt 0 1
Rcnt cnt 0 1e12
* the force: closed (1) until @periods@ ring periods have passed and @tr@ s (smooth, no step in the count)
Bfctl fctl 0 V = 1 - 0.25 * (1 + tanh((v(cnt) - @periods@) / 0.5)) * (1 + tanh((time - @tr@) / 0.2u))
Bdone done 0 V = (v(vsto) > 0.5) && (v(vload) > 0.9 * v(vsto)) ? 1 : 0
Biam iam 0 V = i(vam)
Biac iac 0 V = i(vac)
Bial ial 0 V = i(val)
.save v(vsto) v(det1) v(det2) v(iam) v(iac) v(ial) v(done) v(cnt) i(vam) i(vac) i(val)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(done) > 0.5
tran @tstep@ @tstop@ 0 @tmax@
let n = length(time)
let fin = v(done)[n-1]
echo "ended_on_event = $&fin"
if fin > 0.5
  let t_more = time[n-1] + @tafter@
  delete all
  stop when time > $&t_more
  resume
end
wrdata events.txt v(vsto) v(det1) v(det2) v(iam) v(iac) v(ial)
.endc
.end
