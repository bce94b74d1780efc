* narkick model block run: ring and pump, the pump's output held at one storage voltage (narkick/extract.py)
*
* Written by narkick/extract.py into its run folder after the corner's header and netlist; the words between at-signs are its numbers.
* The TEG (Voc = vdd, the corner's input, rising in 10 us) feeds VIN through 10 ohm; HALT is low. VSTO is brought
* from 0 V up to @vhold@ V in 20 us through 100 ohm (approached from below) and held. The clock phases carry the
* top level's wire loads (spice/narkick.spice: 1.23 pF each). No psc, core or switches: the pump's current alone
* (the drains come from the drain runs). The run ends after @periods@ ring periods (a smooth count of CK's
* crossings of VIN / 2, as on the whole-IP benches), or at the guard @tstop@ s.
* hold.txt (wrdata): time, CK, VIN, the current out of the hold source into VSTO, the count.
Vteg teg 0 PWL(0 0 10u {vdd})
Rteg teg vin 10
Vhalt halt 0 0
xring vin 0 halt ck ckb ring
xpump vin 0 ck ckb vsto pump
cwck ck 0 1.23p
cwckb ckb 0 1.23p
Vhold vh 0 PWL(0 0 20u @vhold@)
Rm vsto vh 100
Bck ckq 0 V = 0.5 * (1 + tanh((v(ck) - 0.5 * v(vin)) / 0.01))
Bcnt 0 cnt I = abs(ddt(v(ckq))) / 2
Ccnt cnt 0 1
Rcnt cnt 0 1e12
Biout iout 0 V = i(vhold)
.save v(ck) v(vin) v(iout) v(cnt) i(vhold)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(cnt) > @periods@
tran @tstep@ @tstop@ 0 @tmax@
wrdata hold.txt v(ck) v(vin) v(iout) v(cnt)
let n = length(time)
let cnt_end = v(cnt)[n-1]
echo "periods = $&cnt_end"
.endc
.end
