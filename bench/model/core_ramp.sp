* narkick model block run: the core alone on a storage source ramped at one slope (narkick/extract.py)
*
* Written by narkick/extract.py into its run folder after the corner's header and netlist; the words between at-signs are its numbers.
* The run starts from an operating point with VSTO at @v0@ V (both detectors low there: D1's falling trip lies
* above it at the 1.2 V strap), holds it @thold@ s, then ramps it at @slope@ V/s to @vtop@ V. With down = 1 it
* then holds the top 200 us (both detectors high) and ramps back down at the same slope to @vbot@ V. The run ends
* once both detectors are high (down = 0) or, after the top, both low (down = 1). The core is loaded as in the
* det bench (nothing on DET1 and DET2); STRAP goes to VSTO (@strap@ = 1) or VSS through 1 kOhm.
* ramp.txt (wrdata, one scale column with its names): time, VSTO, DET1, DET2.
Vsto vsto 0 PWL(0 @v0@ @t1@ @v0@ @t2@ @vtop@ @t3@ @vtop@ @t4@ @vbot@)
xcore vsto 0 strap det1 det2 core
Rsth strap vsto {1k + (1 - @strap@) * 1T}
Rstl strap 0 {1k + @strap@ * 1T}
* both detectors high (over 0.9 VSTO); both low (under 0.1 VSTO) after the top's hold
Bhi12 hi12 0 V = (v(det1) > 0.9 * v(vsto)) && (v(det2) > 0.9 * v(vsto)) ? 1 : 0
Blo12 lo12 0 V = (time > @t3@) && (v(det1) < 0.1 * v(vsto)) && (v(det2) < 0.1 * v(vsto)) ? 1 : 0
Bend fin 0 V = @down@ > 0.5 ? v(lo12) : v(hi12)
.save v(vsto) v(det1) v(det2) v(fin)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(fin) > 0.5
tran @tstep@ @tstop@ 0 @tmax@
wrdata ramp.txt v(vsto) v(det1) v(det2)
let n = length(time)
let fin_end = v(fin)[n-1]
echo "ended_on_event = $&fin_end"
.endc
.end
