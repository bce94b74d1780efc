* narkick model block run: ring, psc, core and switches without the pump, storage held at one voltage
* (narkick/extract.py)
*
* Written by narkick/extract.py into its run folder after the corner's header and netlist; the words between
* at-signs are its numbers and node names.
* As the drain bench: the TEG (Voc = vdd) feeds VIN through 10 ohm, so that the ring clocks psc; the boost
* controller's 30 MOhm || 1 pF and the load's 1 MOhm || 1 pF hang on the switches; STRAP to VSTO (@strap@ = 1) or
* VSS through 1 kOhm. No wire loads: the leaves are placed here without the top level.
* The run starts from an operating point with VSTO held at @vhold@ V and the TEG on: the core's settled state at
* that level, which an approach from below reaches if it is slow enough for the core's bias (DR8). After a 50 mV/us
* approach and a stop the bias takes milliseconds to settle and the trips read 20-30 mV low meanwhile: held so at
* D1 - 20 mV, the fifth core fired DET1 (run M8). DET1 is low (det1 = 0: the switches open, VCTL at 0 V) or high
* (det1 = 1: the pass switch closed, VCTL at VSTO), here det1 = @det1@, and DET2 low. The outputs are set for the
* operating point (.ic), and so are each detector's second-stage nodes Z and Y (.nodeset): inside a hysteresis band
* the operating point has both solutions, and the outputs do not reach back to the nodes that hold the state (at
* D2 - 10 mV, with the outputs alone, the same deck landed on DET2 low in run M9 and on DET2 high in run M10).
* narkick/extract.py names those nodes as the netlist has them: xcore.x2.z in the schematic core, xcore.x2_z in the
* extracted one (x2 is det1, x3 det2). VLOAD at 0 V, VPSC 0.3 V over VSTO and one ring node kicked (.ic), as in
* bench/handover10n.sp.
* Ammeters at the IP's pins: Vam (from the hold source into the blocks at VSTO), Vac (out of VCTL to the boost
* controller). The drain, idr, is the current into VSTO, less with det1 = 1 the current that the closed pass switch
* passes to the boost controller (R_B is the model's own); with det1 = 0 the open switches' leakage into R_B and R_L
* is part of it. The run ends after @periods@ ring periods, at the guard @tstop@ s, or as soon as a detector leaves
* the state set for the operating point (left_state = 1: the level lies over that detector's settled trip).
* hold.txt (wrdata): time, CK, VIN, the drain, DET1, DET2, VSTO.
Vteg teg 0 dc {vdd}
Rteg teg vin 10
Vhold vs 0 dc @vhold@
Vam vs vsto 0
xring vin 0 halt ck ckb ring
xpsc  vsto 0 ck ckb vpsc psc
xcore vsto 0 strap det1 det2 core
xsw   vsto 0 vpsc det1 det2 vctlp vload halt sw
Vac vctlp vctl 0
Rb vctl 0 30Meg
Cb vctl 0 1p
Rl vload 0 1Meg
Cl vload 0 1p
Rsth strap vsto {1k + (1 - @strap@) * 1T}
Rstl strap 0 {1k + @strap@ * 1T}
.ic v(det1)={@det1@ * @vhold@} v(det2)=0
.nodeset v(@det1_z@)={@det1@ * @vhold@} v(@det1_y@)={(1 - @det1@) * @vhold@} v(@det2_z@)=0 v(@det2_y@)={@vhold@}
.ic v(xring.n0)=0 v(vctl)={@det1@ * @vhold@} v(vload)=0 v(vpsc)={@vhold@ + 0.3}
Bck ckq 0 V = 0.5 * (1 + tanh((v(ck) - 0.5 * v(vin)) / 0.01))
Bcnt 0 cnt I = abs(ddt(v(ckq))) / 2
Ccnt cnt 0 1
Rcnt cnt 0 1e12
* a detector out of the state that the operating point took (DR8): the run stops, and the hold gives no figure
Bbad bad 0 V = (abs(v(det1) - @det1@ * v(vsto)) > 0.5 * v(vsto)) || (v(det2) > 0.5 * v(vsto)) ? 1 : 0
Bidr idr 0 V = i(vam) - @det1@ * i(vac)
.save v(ck) v(vin) v(idr) v(det1) v(det2) v(vsto) v(cnt) v(bad) i(vam) i(vac)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(cnt) > @periods@
stop when v(bad) > 0.5
tran @tstep@ @tstop@ 0 @tmax@
wrdata hold.txt v(ck) v(vin) v(idr) v(det1) v(det2) v(vsto)
let n = length(time)
let bad_end = v(bad)[n-1]
echo "left_state = $&bad_end"
.endc
.end
