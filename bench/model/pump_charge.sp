* narkick model block run: ring and pump charging the storage capacitor from a held start (narkick/extract.py)
*
* Written by narkick/extract.py into its run folder after the corner's header and netlist; the words between
* at-signs are its numbers. As pump_hold.sp (TEG at vdd behind 10 ohm, HALT low, the clock phases' wire loads),
* with @csto@ F on VSTO: a switch holds VSTO at @vhold@ V (from 0 V in 20 us) for @periods@ ring periods, then
* opens (1e15 ohm), and the pump charges the capacitor alone. The run ends when VSTO reaches @vend@ V, or at the
* guard @tstop@ s. charge.txt (wrdata): time, VSTO.
Vteg teg 0 PWL(0 0 10u {vdd})
Rteg teg vin 10
Vhalt halt 0 0
xring vin 0 halt ck ckb ring
xpump vin 0 ck ckb vsto pump
cwck ck 0 1.23p
cwckb ckb 0 1.23p
Csto vsto 0 @csto@
Vhold vh 0 PWL(0 0 20u @vhold@)
Sforce vsto vh fctl 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e15
Bck ckq 0 V = 0.5 * (1 + tanh((v(ck) - 0.5 * v(vin)) / 0.01))
Bcnt 0 cnt I = abs(ddt(v(ckq))) / 2
Ccnt cnt 0 1
Rcnt cnt 0 1e12
* the force: closed (1) until @periods@ ring periods have passed (smooth, so that no step enters the count)
Bfctl fctl 0 V = 0.5 * (1 - tanh((v(cnt) - @periods@) / 0.5))
Bend fin 0 V = v(vsto) > @vend@ ? 1 : 0
.save v(vsto) v(cnt) v(fin)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(fin) > 0.5
tran @tstep@ @tstop@ 0 @tmax@
wrdata charge.txt v(vsto)
let n = length(time)
let fin_end = v(fin)[n-1]
echo "ended_on_event = $&fin_end"
.endc
.end
