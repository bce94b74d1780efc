* narkick model block run: ring, psc, core and switches without the pump, storage held at one voltage
* (narkick/extract.py)
*
* Written by narkick/extract.py into its run folder after the corner's header and netlist; the words between at-signs are its numbers.
* As the drain bench: the TEG (Voc = vdd) feeds VIN through 10 ohm, so that the ring clocks psc; VSTO comes from
* 0 V up to @vhold@ V at 50 mV/us (from below, DR8) and is held; the boost controller's 30 MOhm || 1 pF and the
* load's 1 MOhm || 1 pF hang on the switches; STRAP to VSTO (@strap@ = 1) or VSS through 1 kOhm. No wire
* loads: the leaves are placed here without the top level. The run ends after @periods@ ring periods or at the
* guard @tstop@ s. hold.txt (wrdata): time, CK, VIN, the current drawn from the hold source, DET1, DET2, VSTO.
Vteg teg 0 PWL(0 0 10u {vdd})
Rteg teg vin 10
Vhold vsto 0 PWL(0 0 @tr@ @vhold@)
xring vin 0 halt ck ckb ring
xpsc  vsto 0 ck ckb vpsc psc
xcore vsto 0 strap det1 det2 core
xsw   vsto 0 vpsc det1 det2 vctl vload halt sw
Rb vctl 0 30Meg
Cb vctl 0 1p
Rl vload 0 1Meg
Cl vload 0 1p
Rsth strap vsto {1k + (1 - @strap@) * 1T}
Rstl strap 0 {1k + @strap@ * 1T}
Bck ckq 0 V = 0.5 * (1 + tanh((v(ck) - 0.5 * v(vin)) / 0.01))
Bcnt 0 cnt I = abs(ddt(v(ckq))) / 2
Ccnt cnt 0 1
Rcnt cnt 0 1e12
Bidr idr 0 V = -i(vhold)
.save v(ck) v(vin) v(idr) v(det1) v(det2) v(vsto) v(cnt) i(vhold)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(cnt) > @periods@
tran @tstep@ @tstop@ 0 @tmax@
wrdata hold.txt v(ck) v(vin) v(idr) v(det1) v(det2) v(vsto)
let n = length(time)
let cnt_end = v(cnt)[n-1]
echo "periods = $&cnt_end"
.endc
.end
