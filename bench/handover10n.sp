* narkick hand-over at D2 on the product's 10 nF: pumping from D2 - 30 mV with the pass switch closed, TEG at 0.3 V
* (its open-circuit voltage), strap {strap} (row handover10n_d2; review finding R18)
*
* D1's and D2's rising trips come first from a ramp of the IP's own core (bench/ip.inc, 0.03 mV/us) with the TEG at
* 0 V and the force open, until DET2 is high. The hand-over run then starts from an operating point with C_STO 10 nF,
* C_B and C_L 200 pF (2 % of C_STO), the TEG on and VSTO forced to D2 - 30 mV: DET1 high (.nodeset), DET2 low
* (.nodeset: at that level the operating point has both solutions), VCTL at VSTO (the pass switch closed), VLOAD at
* 0 V, VPSC 0.3 V over VSTO and one ring node kicked (.ic, as in the hand-over bench). The operating point is the
* core's settled state: after a 50 mV/us approach and a stop, the bias takes milliseconds to settle, and D2 then
* fired 30 mV under its slow-ramp trip with no charge from the pump (Design failures, core entry 45). The force
* holds VSTO there for 40 ring periods and at least 40 us, and opens for good (a latch, rel) once the pass switch is
* closed (VCTL over 0.9 VSTO). From the release the pump alone must carry VSTO over D2: the run ends 1 us after the
* load switch closes, or 3000 ring periods after the release. load_periods (the ring periods from the release to
* the load's closure) is printed only if the pass switch was closed at the release, the load switch was open then
* and closed after it, and the pass switch is still closed over the 1 us after the load closed (DR2, DR3);
* vsto_max_v is the run's peak.
.include spice/narkick.spice
.include bench/ip.inc
.param strap=1 tegon=0 vst=1.0
Vteg teg 0 dc {vdd * tegon}
Vforce vf 0 dc {vst}
* the release latch: rel (1 F) charges to 1 in some 1 ns once 40 ring periods and 40 us have passed and VCTL is
* over 0.9 VSTO, and has no path back (1e12 ohm); the force is closed while rel is low, and open in the D1/D2 run
Brel 0 rel I = 1e9 * 0.5 * (1 + tanh((v(rctl) - 0.9) / 0.005)) * 0.5 * (1 + tanh((v(cnt) - 39.5) / 0.1)) * 0.5 * (1 + tanh((time - 40u) / 0.2u)) * (1 - v(rel))
Crel rel 0 1
Rrel rel 0 1e12
Bfctl fctl 0 V = (1 - {d1run}) * (1 - v(rel))
* the start: DET1 high, DET2 low; the pass switch closed, the load open, VPSC over VSTO, the ring kicked
.nodeset v(xdut.det1)={vst} v(xdut.det2)=0
.ic v(xdut.xring.n0)=0 v(vctl)={vst} v(vload)=0 v(xdut.vpsc)={vst + 0.3}
* the count at the release, held (1 F, charged to cnt while the force is closed)
Bcrel 0 crel I = 1e9 * (1 - v(rel)) * (v(cnt) - v(crel))
Ccrel crel 0 1
Rcrel crel 0 1e12
Bmore more 0 V = v(cnt) - v(crel)
Bdone done 0 V = (v(rel) > 0.5) && (v(vload) > 0.9 * v(vsto)) ? 1 : 0
* D2's rising trip in the D1/D2 run
Bup2r up2r 0 V = (time > 62u) && (v(xdut.det2) > 0.9 * v(vsto)) ? 1 : 0
.save v(up2r) v(xdut.det2)
.save v(vsto) v(vctl) v(vload) v(cnt) v(crel) v(more) v(done) v(rel) v(rctl) v(rld) v(l09)
.control
set num_threads=1
* D1's and D2's rising trips from the IP's own core: its ramp (bench/ip.inc), the TEG at 0 V, the force open,
* until DET2 is high
alterparam d1run = 1
reset
stop when v(up2r) > 0.5
tran 2u 30m 0 10u uic
meas tran d1_v find v(vsto) when v(xdut.det1)=v(lhalf) rise=1 td=62u
meas tran d2_v find v(vsto) when v(xdut.det2)=v(lhalf) rise=1 td=62u
let vst = d2_v - 0.03
echo "d1_v = $&d1_v"
echo "d2_v = $&d2_v"
echo "vst_v = $&vst"
* carried into the next run as a shell variable
set vsts = $&vst
* the hand-over on 10 nF: from the operating point at D2 - 30 mV, the TEG on, the force held, then released
alterparam d1run = 0
alterparam tegon = 1
alterparam csto = 10n
alterparam vst = $vsts
reset
delete all
stop when v(done) > 0.5
stop when v(more) > 3000
tran 50n 200m 0 100n
let n = length(time)
let fin = v(done)[n-1]
if fin > 0.5
  let t_more = time[n-1] + 1u
  delete all
  stop when time > $&t_more
  resume
end
let n = length(time)
let t_end = time[n-1]
let cnt_end = v(cnt)[n-1]
let more_end = v(more)[n-1]
echo "periods = $&cnt_end"
echo "periods_after_release = $&more_end"
meas tran vsto_max_v max v(vsto)
meas tran t_rel when v(rel)=0.5 rise=1
meas tran vsto_rel find v(vsto) at=t_rel
meas tran rctl_rel find v(rctl) at=t_rel
meas tran rld_rel find v(rld) at=t_rel
meas tran cnt_rel find v(cnt) at=t_rel
let t_rel_us = t_rel * 1e6
echo "t_rel_us = $&t_rel_us"
echo "vsto_rel_v = $&vsto_rel"
if fin > 0.5
  meas tran t_load when v(vload)=v(l09) rise=1 td=$&t_rel
  meas tran cnt_load find v(cnt) at=t_load
  meas tran vsto_load find v(vsto) at=t_load
  let t_after = t_load + 1u
  meas tran rctl_after min v(rctl) from=$&t_load to=$&t_after
  let t_load_ms = (t_load - t_rel) * 1e3
  echo "t_load_ms = $&t_load_ms"
  echo "vsto_load_v = $&vsto_load"
  let ok = (rctl_rel ge 0.9) and (rld_rel le 0.1) and (rctl_after ge 0.9)
  if ok > 0.5
    let load_periods = cnt_load - cnt_rel
    echo "load_periods = $&load_periods"
  else
    echo "load_periods withheld: the pass switch open or the load switch closed at the release, or the pass switch reopened"
  end
else
  echo "load_periods withheld: the load switch did not close (run ended at $&t_end s, $&more_end ring periods after the release)"
end
.endc
.end
