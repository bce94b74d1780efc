# tests/cases

Test inputs that the project writes itself. Waveforms for tests/test_measure.py (narkick/measure.py). Every `.dat` file here is
written by `tests/cases/make_cases.py` (`python tests/cases/make_cases.py`), in the ASCII layout of ngspice's
`wrdata` (fields "% .15e ", no comment lines), and `test_cases_written_by_generator` fails when a file differs
from what the generator writes. The function of make_cases.py that writes each file:

| File | Written by | What it is |
|---|---|---|
| signals.dat | `case_signals` (signals) | v(ramp), v(sine), v(ref), v(glitch), 0-10 us on an uneven grid; the scale before every vector |
| signals_single.dat | `case_signals_single` (signals) | the same run in the `set wr_singlescale` layout |
| periods.dat | `case_periods` (periods) | v(clk) (edges at 1, 2, 3, 4 us) and v(out) (0.5 V over any whole period), single scale |
| header.dat | `case_header` (small) | v(a), v(b) with the `set wr_vecnames` header line, single scale |
| small.dat | `case_small` (small) | v(a) = 1 V/us * t, v(b) = 0.2 V, six points, single scale |
| empty.dat | `case_empty` | no bytes (a run that wrote nothing) |
| truncated.dat | `case_truncated` (small) | the last line cut after two of its three fields, no newline |
| cut_number.dat | `case_cut_number` (small) | the last line cut inside its last number, fields still parse, no newline |
| padded.dat | `case_padded` (small) | line 3 without its v(b) (spaces instead) |
| garbled.dat | `case_garbled` (small) | line 4's v(a) with a stray `#` in its mantissa |
| nan.dat | `case_nan` (small) | line 2's v(b) is `nan` |
| decreasing.dat | `case_decreasing` (small) | lines 4 and 5 swapped: the scale falls at line 5 |
| one_point.dat | `case_one_point` (small) | one data line |
| scale_mismatch.dat | `case_scale_mismatch` (small) | the default layout with line 3's second scale column 1 ns off its first |

## The model's closed-form checks

Parameter files of the real-number model whose answer is known in closed form, for model/tb_checks.sv
(`make model-check`), written by hand; the first line of each gives its case and answer.

- model_const_current.txt: 100 nA flat into 50 pF to D1 = 1.0 V after 100 ring periods at 1 MHz: t_pass = 600 us (t = N / f + C dV / I).
- model_pump_cap.txt: as model_const_current.txt with the pump's C_pump = 25 pF while the clock runs: t_pass = 100 us + 75 pF x 1 V / 100 nA = 850 us.
- model_thevenin.txt: pump Voc 2.0 V behind 10 MOhm into 50 pF to D1 = 1.2 V: t_pass = R C ln(Voc / (Voc - D1)) = 458.1 us.
- model_passon_cb0.txt: 50 pF at D1 = 1.0 V shares with C_B = 10 pF at 0 V: V1 = C_STO V0 / (C_STO + C_B) = 0.8333 V.
- model_passon_q.txt: as model_passon_cb0.txt, the switching taking 5 pC: V1 = (50 pC - 5 pC) / 60 pF = 0.75 V.
- model_passon_cbv.txt: 50 pF at D1 = 1.0 V shares with C_B = 50 pF, decayed from 0.5 V through R_B for 250 us: V1 = 0.6516 V.
- model_thevenin_rb.txt: after the pass-on (V1 = 1.0 V), Thevenin 1.6 V behind 8 MOhm (pump || R_B) into 60 pF to D2 + lag = 1.45 V: t_load - t_pass = 480 us ln 4 = 665.4 us.
- model_drain1.txt: 100 nA into 50 pF; under D1 = 1.0 V a 10 nA drain: t_pass = 50 pC / 90 nA = 555.6 us; with DET1 high the drain rises 400 nS through 40 nA at D1 and 80 nA at D2 = 1.1 V (no C_B, R_B 10 TOhm): t_load - t_pass = (50 pF / 400 nS) ln(60 / 20) = 137.3 us.
