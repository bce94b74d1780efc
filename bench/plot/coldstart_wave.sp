* narkick cold start with its waveform, for doc/coldstart_typ.png: bench/coldstart.sp's circuit, runs and stops
*
* The circuit of bench/coldstart.sp (every node at 0 V, no kick, 1.2 V strap, 50 pF storage, the TEG at {vdd}
* behind 10 ohm) and its two runs: D1's trip from the core's copy (bench/coreref.inc) with the TEG at 0 V, then
* the cold start from every node at 0 V (uic) that ends 1 us after the load switch closes, or after 5000 ring
* periods, or at 2.5 ms. Its waveform is interpolated onto 2000 even time points (linear) and written with
* wrdata to coldstart_wave.txt in the run folder: time, VIN, VSTO, VCTL, VLOAD, DET1, DET2 (s, V), one header
* line of names. Printed for the plot's marks:
*   d1_v        D1's rising trip at the 10 nF rate (the core's copy, as coldstart prints it)
*   t_pass_us   the armed rising crossing of VCTL through 0.9 V(VSTO) (as coldstart; armed at VIN + 0.3 V)
*   t_load_us   the same for VLOAD
*   vsto_max_v  the run's highest VSTO; t_end_us, periods: where and after how many ring periods it ended
*   wave_points the number of rows written
.include spice/narkick.spice
.include bench/ip.inc
.param strap=1 tegon=0
Vteg teg 0 PWL(0 0 10u {vdd * tegon})
Vforce vf 0 dc 0
Vfctl fctl 0 dc 1
* the run's event: storage over 0.5 V and the load switch closed (as bench/coldstart.sp)
Bdone done 0 V = (v(vsto) > 0.5) && (v(vload) > 0.9 * v(vsto)) ? 1 : 0
* the plotted nodes, the stop conditions' nodes and the arming and closed levels; nothing else
.save v(vsto) v(vin) v(vctl) v(vload) v(xdut.det1) v(xdut.det2) v(cnt) v(done) v(larm) v(l09)
.control
set num_threads=1
* D1's rising trip from the core's copy: its ramp from 0.6 V, the TEG at 0 V, until DET1 is high
stop when v(up1r) > 0.5
tran 2u 30m 0 10u
meas tran d1_v find v(vref) when v(dref1)=v(lhref) rise=1
set d1s = $&d1_v
* cold start: TEG on, force open, every node at 0 V
alterparam tegon = 1
reset
alter vfctl dc=0
delete all
stop when v(done) > 0.5
stop when v(cnt) > 5000
tran 20n 2.5m 0 50n uic
let n = length(time)
let tstop1 = time[n-1]
let fin = v(done)[n-1]
if fin > 0.5
  let t_more = tstop1 + 1u
  delete all
  stop when time > $&t_more
  resume
end
let n = length(time)
let t_end_us = time[n-1] * 1e6
let cnt_end = v(cnt)[n-1]
echo "d1_v = $d1s"
echo "periods = $&cnt_end"
echo "t_end_us = $&t_end_us"
meas tran vsto_max_v max v(vsto)
if fin > 0.5
  meas tran t_arm when v(vsto)=v(larm) rise=1
  meas tran t_pass when v(vctl)=v(l09) rise=1 td=$&t_arm
  meas tran t_load when v(vload)=v(l09) rise=1 td=$&t_arm
  let t_pass_us = t_pass * 1e6
  let t_load_us = t_load * 1e6
  echo "t_pass_us = $&t_pass_us"
  echo "t_load_us = $&t_load_us"
else
  echo "t_pass_us and t_load_us withheld: the load switch did not close (run ended at $&t_end_us us)"
end
* the waveform on 2000 even time points from 0 to the run's end, linear interpolation (polydegree 1)
set polydegree = 1
set cold = $curplot
let dtw = time[n-1] / 1999
setplot new
let time_s = vector(2000) * {$cold}.dtw
setscale time_s
let vin = interpolate({$cold}.v(vin))
let vsto = interpolate({$cold}.v(vsto))
let vctl = interpolate({$cold}.v(vctl))
let vload = interpolate({$cold}.v(vload))
let det1 = interpolate({$cold}.v(xdut.det1))
let det2 = interpolate({$cold}.v(xdut.det2))
set wr_singlescale
set wr_vecnames
wrdata coldstart_wave.txt vin vsto vctl vload det1 det2
let wave_points = length(vsto)
echo "wave_points = $&wave_points"
.endc
.end
