narkick: design review table
============================

Each finding of the design review of the plan (narkick: design review of the plan, findings DR1-DR16), each
repair of the review of the first landing (R1-R7, and R1-b, R8 and R9 found in this work), each finding of the model's work (M1-M3),
each planted fault that moves a figure of the model (F1, F2), each finding of the plot runs (P1), the reading of the typical waveform (RT1), each crossing case (X1-X6,
narkick: crossing runs), the findings of the review of the plan's stage 4 and 5 that the core's fourth design answers (PR4, PR5) and of the
review of the third landing (R10-R12, R15), the fourth design's findings on its sign-off runs (R16, R17) and the hand-over's stall at D2 (R18), and each finding of the fourth design's own reviewer (V1-V9), with the
failing case, its severity, the fix or the reason for none, and the bench, row or run that covers it with its latest
result. Severity: **high** breaks a locked row or overstresses a device; **medium** makes a figure untrustworthy or
hides a failure; **low** costs time or clarity. Results are from the sign-off run S19 (the README names it; S8 is the run of the fourth core before its second stage was lengthened, S6 the run before its start-up change) unless another run is named;
S5 is the run of the third core design, S2 that of the second. Rows DR1-X6 keep the results of the run they name; where a later
design changed what they cover, the fourth design's rows below say so.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 42

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by; latest result
   * - DR1
     - Switch-closed tests true at t = 0: in the cold start VCTL = VLOAD = VSTO = 0, so V(VCTL) >= 0.9 V(VSTO) holds at once
     - high
     - a switch is closed at the armed rising crossing of its output through 0.9 V(VSTO), armed once VSTO > VIN + 0.3 V (hand-over: D1 - 0.1 V) with both ratios at most 0.1
     - bench/coldstart.sp, bench/handover.sp print vctl_open_max and vload_open_max and withhold t_ready_us / t_load_us above 0.1. S5: at most 0.023 (pass) and 0.00067 (load) in all 21 cold starts; all 40 hand-overs armed (R8)
   * - DR2
     - Load closing collapses VSTO below D1's falling trip (C_L = 10 pF on 51 pF)
     - high
     - bench C_L = 1 pF, R_L = 1 MOhm (2 % of C_STO, as C_B); hysteresis >= 50 mV; D2's falling trip above D1's; t_ready/t_load only if the pass switch is still closed 1 us after the load closed
     - det prints falling trips and d21f_*; S5: hysteresis 130-218 mV (1.2 V strap, 70 C), D2's falling trip 69-78 mV above D1's at 70 C; at 0 C the down ramp finds no falling trip above 0.6 V (listed: core_dynamics)
   * - DR3
     - D1/D2 race: the load can close before the pass switch
     - high
     - sw gates the load's level shifter with NOT(pass gate) and DET2
     - coldstart prints lead_us; S5: 6.1-117.5 us, positive in all 21 cold starts
   * - DR4
     - Detector lag on the 50 pF benches: VSTO overshoots D2
     - high
     - compensated divider and a ramp-proportional bias in the third core design, a capacitor on the mirror node (R9); lag figure and the project rows pass_late and vsto_peak
     - det prints d1_lag_mv at 50 mV/us; S5: 390 mV at ff 70 C, more at the other corners (aim 10 mV: not met; Design failures, core entry 31); pass_late and the peak rows pending
   * - DR5
     - VPSC = VSTO + VIN overstresses 1.8 V devices
     - high
     - psc's diode clamp and series resistor; rows vsto_peak <= 1.45 V, vpsc_peak and vdev_peak <= 1.8 V in the cold start and the hand-over
     - S5: typical 1.355 / 1.598 / 1.598 V, met; corners up to 1.844 / 2.268 / 2.268 V (pending)
   * - DR6
     - psc clocked by the ring drains VSTO at ff
     - medium
     - psc takes its charge from CK/CKB (VIN side); the drain bench runs ring, psc, core and sw at 70 C
     - bench/drain.sp; S5: 1.36-6.42 nA at every corner, both straps (met)
   * - DR7
     - psc switches lose drive near D1
     - medium
     - psc's NMOS in deep n-well with the p-well on VSTO
     - drain and coldstart print vpsc_min_mv; S5: 236-310 mV in the drain holds
   * - DR8
     - Holding VSTO inside a hysteresis band is bistable
     - medium
     - hold points approached from below; D1 from a ramp of a core copy in each deck; figures withheld unless DET1 and DET2 stay low and the ring runs
     - S5: no figure withheld in the pump and drain benches; holds longer than the benches' (40 ms) fire the core below its slow-ramp trip at 0 C and tt 27 C (listed: core_dc_trip)
   * - DR9
     - Drain split left out the detectors' output stages
     - medium
     - the drain bench measures the whole of sw, psc and the core at D1 - 100 .. - 20 mV
     - see DR6
   * - DR10
     - Model and hand-over bench time different things
     - medium
     - the hand-over bench starts pumping at D1 - 0.3 V and times from VSTO's rising crossing of D1 - 0.1 V; the model bench runs that bench and the model from the same start (the bench's own D1); the model conserves charge at each switch event, takes the detectors' lag, and fits the pump without drains (M1, M2)
     - bench `model` (narkick/extract.py), row model_agreement; S5: 16.0 % (model 289.8 us, transistors 345.2 us), met
   * - DR11
     - Input power grows with the ring's corner spread
     - medium
     - ring starved by a pull-down current that levels off above 0.4 V; pump fed through 550 kOhm
     - startup prints f_ck_khz; S5: 203 kHz at typical; input power 0.814 uW (see the README)
   * - DR12
     - D1 accuracy needs tracking device flavours
     - high
     - nfet_01v8 against nfet_01v8_lvt in W 1 L 1 units (flat 80-92 mV over corners); D2's offset from its own cascode and mirror sizes
     - det at every corner, extracted; S5: D1 0.824-0.938 V (0.9 V strap), 1.123-1.221 V (1.2 V strap), met
   * - DR13
     - CI time: runs that never end
     - low
     - every transient ends on its event or on a count of periods; det without .dc sweeps (10 s a run)
     - Makefile prints each configuration's time; S5: 26.4 minutes on 8 cores for both configurations, every run inside half of its bench's minutes (the longest 287 s, a pump run; the model bench 68 s)
   * - DR14
     - Bench start conditions hide self-start
     - medium
     - startup and coldstart start from every node at 0 V (uic), no kick; det starts its ramps from 0 V too
     - S5: start-up from 0 V at all 21 points, 10.7-186.6 us
   * - DR15
     - STRAP mis-tied or floating crowbars rsel
     - medium
     - STRAP drives one PMOS gate only; datasheet: STRAP to VSS or VSTO only
     - crossing run X4 (doc/crossings.md): STRAP at VSTO/2 draws at most 12 pA and the core 2.2 nA
   * - DR16
     - Undefined switch gates at power-up
     - medium
     - sw is static CMOS on VSTO; gates at VSTO or VPSC while DET1 = DET2 = 0
     - covered by DR1's open ratios and the project row pwrup_ratio; S5: pwrup_ratio 0.064-0.091, met
   * - R1
     - D1 fires late on the bench's own ramp (tt 0.3 V: 250 mV late)
     - high
     - third core design: compensated divider (200 fF MIM across each element), W 1 L 1 comparison, ramp-proportional bias; project rows pass_late
     - S5: pass_late 173.9 mV at typical and 133-479 mV at the corners (pending; S2: 71.2 mV at typical, met): the fix of R9 costs lag (Design failures, core entries 30, 31); the typical cold start's saved waveform shows DET1 208 mV and DET2 some 165 mV above their slow-ramp trips, both rising only where VSTO stalls at the pump's ceiling (listed: core_dynamics)
   * - R1-b
     - The third design's DC trip lies 80-130 mV below its slow-ramp trip (found in this work)
     - high
     - the tail on tap N6 (one LVT, W 0.42 L 1: about 100x the LVT off-current at 0 C) and 50 fF on the mirror node (R9; Design failures, core entry 30); the 50 fF ramp capacitor of entry 29 was not kept
     - S5: pump_out, drain and coldstart_corners met at every corner; holds of 40 ms still fire 20-150 mV under the slow-ramp trip at 0 C and tt 27 C (listed: core_dc_trip)
   * - R2
     - Overshoot at 0.6 V overstresses devices (VSTO 2.74 V, VPSC 3.17 V in S1)
     - high
     - pump fed through 550 kOhm (2.3-2.5 uA at 0.6 V), ring starved
     - S5: VSTO at most 1.844 V, VPSC 2.268 V (pending: the detectors' lag); the pump's input node falls to -1.678 V at 0.6 V (listed: pump_pin)
   * - R3
     - Core fires at power-up at sf 0 C
     - high
     - third core design: a ramp-proportional pull-down on Y holds the outputs low while VSTO ramps
     - project row pwrup_ratio; S5: 0.064-0.091 at every corner, met
   * - R4
     - CK's low level at fs: pump 61.7 nA at fs 0 C
     - high
     - fourth attempt: ring starved, pump output PMOS 30 um (Design failures, ring and pump entry 11)
     - S5: pump_out 229.9 nA at fs 0 C, 229.9-1377 nA over all 10 runs, met
   * - R5
     - det's operating point by transient fallback
     - low
     - every det transient starts from every node at 0 V (uic)
     - bench/det.sp; S5: no fallback note on det
   * - R6
     - Runs near their time limit (drain at ff 70 C 0.6 V: 483 s of 10 minutes)
     - low
     - ring bounded at 0.6 V (1.5-5.2 MHz in S2's start-up runs); drain holds capped at 200 periods; det without .dc; pump and drain benches 20 minutes
     - S5: the longest runs 287 s (pump) and 275 s (drain) of 1200 s, 269 s (hand-over) of 900 s
   * - R7
     - Review table path and naming
     - low
     - this table at doc/design_review.rst; no project file names an issue, a brief or a lead
     - this file
   * - R8
     - The hand-over's starting point (found in this work): from an operating point VPSC lies below VSTO, the pass switch conducts and VCTL reaches 11-66 % of VSTO before arming (ff 70 C, fs): 11 of 40 hand-overs withheld in S2 and 12 in the run of commit 99a8cdb
     - medium
     - the hand-over starts from the pumping state: VSTO held 40 ring periods and at least 40 us, VCTL and VLOAD at 0 V, VPSC at 1.25 V (psc's clamp takes it to its level)
     - bench/handover.sp; S5: all 40 hand-overs armed and closed, 20.3-259.9 us (met)
   * - R9
     - A VSTO ramp that stops below the trip fires the third core design (found in a hold probe): the reference mirror's gates ride up with VSTO, and D1 latches when the ramp ends
     - high
     - 50 fF from the mirror node PM to VSS sets the mirror up while VSTO ramps, and the tail on tap N6 (R1-b); cost: more lag (Design failures, core entries 30, 31)
     - bench/block/core.sp: every hold clean at eight corner points; S5: drain, pump_out, coldstart_corners, handover_corners met
   * - M1
     - The model's pump from held currents alone (found in this work): the 50 pF hand-over 48 % fast (179.2 against 345.2 us)
     - high
     - the pump's own charge as a capacitance C_pump on VSTO while the clock runs, from a block run of ring and pump charging 50 pF (36.9 pF at tt); closed-form case pump_cap (make model-check)
     - bench `model`; Design failures, model entry M1; S5: c_pump_pf 36.94
   * - M2
     - The switch events take more charge from VSTO than C_B and C_L (found in this work): 53 mV lost at DET1 where C_B alone gives 26 mV; err_pct 26.6 % with C_pump alone
     - high
     - the charge that the blocks take within 5 us of each DET edge, from a block run on 50 pF charged by 100 nA (q_pass 1.95 pC, q_load 2.68 pC), taken from the node as each switch shares; closed-form case passon_q
     - bench `model`; Design failures, model entry M2; S5: err_pct 16.0 %, met
   * - M3
     - The model reads the lag at the present slope; the core's lag has memory (found in this work): the model's load closes 74.8 us after its pass switch, the transistors' 113.3 us
     - low
     - none yet: err_pct is within 20 % without it; a detector state that follows VSTO through the exponential law of the core's taps would carry the memory
     - listed: model_lag_memory; Design failures, model entry M3
   * - F1
     - Planted circuit fault d1_cascode_as_d2 (tests/faults/d1_cascode_as_d2.patch): D1's cascode at D2's one unit in det1.sch and the drawing
     - (fault)
     - signoff's faults check applies it to a copy and reruns d2_above_d1, which must fail; the model's block runs take D1 from the same circuit, so the model moves with it
     - S5: caught (d2_above_d1 -70.2 to -40.3 mV at the 10 corners). Run F1 (`signoff sim signoff/narkick.toml model --corner tt` on a clean clone of commit a720492 with the patch applied, netlists, core and model rebuilt): the model's D1 1.1236 -> 1.2434 V (over D2's 1.1914 V), the transistors' hand-over 345.2 -> 273.6 us and the model's 289.8 -> 227.2 us (both 21-22 % shorter; err_pct 16.04 -> 16.96 %); t_ready_10nf_ms 70.05 -> 70.04 (on 10 nF the load closes as D1 trips, so the later trip is offset by the pass switch's R_B load that no longer runs before D2)
   * - F2
     - Planted circuit fault d1_ratio_as_d2 (tests/faults/d1_ratio_as_d2.patch): D1's MR at D2's 34 units in det1.spice and the drawing, as if det1 had been copied from det2
     - (fault)
     - signoff's faults check applies it to a copy and reruns d2_above_d1, which must fail; D1's trip is the model's parameter d1_v (narkick/extract.py's core_ref), so the model moves with it
     - S19: caught, d2_above_d1 -0.57 to 0 mV at the ten points, D1 at tt moved from 1.159 to 1.232 V (0 C) and from 1.171 to 1.262 V (70 C): the model's d1_v moves with it. In S6 and S7 it went unjudged: a det run of the patched copy passed det's 4 and then 8 minutes (the hold runs, now bench/dethold.sp, which the faults do not rerun; Design failures, CI cost). No model run with the fault was made
   * - P1
     - Start-up at 0.3 V, ss 0 C takes 1117 us (found in the plot run P1): no row covers 0.3 V at the corners, whose rows run 0.4-0.6 V
     - medium
     - none yet; the datasheet states it
     - runs P1 and P2 (doc/plots.md, doc/startup_vin.png): 1116.8 us; listed: startup_ss_0c_300mv
   * - RT1
     - Device ratings in the typical cold start, which no row bounds device by device: a met row can hide a late event or an overstress
     - medium
     - none needed at typical: read from S5's tt cold-start deck rerun with every node saved, each of the 293 devices' terminal pairs taken from the flattened netlist
     - run RT1: widest span 1.688 V (sw's MPA, MPB: PGB to VPSC at the pass closure, 689.5 us), highest node 1.628 V (psc), lowest -0.26 V for 6 ns (sw, 807 us); DET1 at 689.4 us with VSTO at 1.32 V, 210 mV over its slow-ramp trip, DET2 at 807.0 us (R1; listed: core_dynamics)
   * - X1
     - Crossing: the core fires inside the drain hold at ss 0 C (0.6 V, and 0.4 V with low passives)
     - high
     - see R1-b and R9
     - run X1, doc/crossings.md: fired; run CX2 (the design of S4 and S5): every hold low; holds of 40 ms still fire at 0 C (listed: core_dc_trip)
   * - X2
     - Crossing: the pump bench past its 10 minutes at ss 0 C
     - low
     - the detectors stay low in the 1.0 V hold (R9); the sign-off's pump bench has 20 minutes
     - run CX2: both ss crossings inside 10 minutes (2296 and 310 nA); S5: the longest pump run 287 s
   * - X3
     - Crossing: no start at 250 mV, ff 70 C
     - low
     - none: the stretch row startup_250mv gates nothing
     - run X1
   * - X4
     - Crossing: STRAP at VSTO/2 (DR15)
     - medium
     - STRAP drives one gate
     - run X1: 12 pA into STRAP, 2.2 nA from VSTO
   * - X5
     - Crossing: passives against transistors
     - medium
     - none needed
     - run X1: D1 within its rows at ff with high passives and ss with low
   * - X6
     - psc's res_xhigh_po has no temperature coefficient and no noise in ngspice
     - low
     - effect measured and recorded; no design change: VPSC moves under 4 mV
     - bench/block/res.sp and bench/block/psc.sp, doc/crossings.md X6
   * - PR4
     - V_REG above D2 and the 1.45 V peak cannot both hold at the stage-4 trips: D1 1.30 V + (D2 - D1) 0.11 + 0.04 + ripple 0.05 = 1.50 V
     - high
     - the fourth core design: D1 <= 1.25 V at every corner at the 1.2 V strap (MT 20 units against MR 16, re-centred, V7), D2 - D1 nominal 65-80 mV from a ratio (MR 34 against 16); V_REG belongs to the boost stage (stage 5)
     - det at the ten det points; S19: D1 0.805-0.903 V (0.9 V strap) and 1.087-1.242 V (1.2 V strap) at the ten det points, extracted; D2 - D1 63.9-90.7 mV; D2 - D1 is PTAT (n VT ln 2.125 x 8/3): 65-80 mV cannot hold at both 0 and 70 C (listed: d21_window)
   * - PR5
     - The lag target at 1 mV/us misses the 0.6 V ramp on 50 pF: the pump lifts 50 pF at 45-50 mV/us at ss 0 C, 0.6 V
     - high
     - one lag row at the fastest ramp (d1_lag, 50 mV/us, <= 100 mV) and a current-limited pump feed (0.6 V current at most 3x the 0.4 V one)
     - dethold's d1_lag_mv; S19: 400 mV at tt 0 C and ss 70 C, DET1 not risen within the 120 us run at the eight others (pending); three attempts recorded (Design failures, core entries 38-40); the pump's feed: not merged, it made the 0.6 V runs 4 times slower (ring and pump entry 18; listed: pump_limit)
   * - R10
     - CI's cost leaves no room on a slower or smaller machine: 565 CPU-minutes of simulation in S5's clean-clone run
     - medium
     - the core copy out of every whole-IP deck (D1 from the IP's own core, bench/ip.inc), the power bench's settling at 100 periods; a looser abstol and fewer ring periods at MHz were measured and moved figures (Design failures, CI cost)
     - user time: S5 14299 s (make test, 4 cores); S6 19971 s, S8 18171 s, S19 25628 s (.ci/run, 8 cores; S19 56.3 minutes wall): 179 %, not the 40 % asked, and some 214 minutes on 2 cores, over CI's 120 (listed: ci_cpu); the core copy's 30 % came off, but det's 300 extracted samples, the hold and lag runs (now bench/dethold.sp), the exact period count and the 10 nF and mismatch cold-start rows added more; the planted faults rerun the trips alone (36 s in S19)
   * - R11
     - D2 - D1 under mismatch is set by an 8x gain and unrelated sizes: S5 87 of 300 samples under 30 mV, worst -9.1 mV
     - high
     - one tap and one VREF for both detectors, D2 - D1 from the ratio of their MR units (34 against 16): divider and reference errors are common; sigma(D2 - D1) 8.7 mV at tt 27 C (V7, 20 samples)
     - d2_above_d1_mismatch, 300 samples, extracted; S19: 300 of 300 at or over 30 mV, 49.1 mV the least (met; S6: 296, the 4 under at sf 0 C, 0.9 V strap, where the reference came up inside D1's range: Design failures, core entries 27 and 44); sigma(D1) 80.8-87.9 mV at VSTO (1.2 V strap) against the plan's 7 mV (listed: core_sigma_d1)
   * - R12
     - DC and ramp trips disagree: 40 ms holds fire D1 20-150 mV under its 0.03 mV/us trip at 0 C
     - high
     - a beta-multiplier bias with R as long LVT PMOS in triode (nA at ss 0 C, a weaker temperature coefficient than an off-current); CX 0.7 -> 0.17 pF and CNB 150 -> 75 fF, so that the bias does not dip after a fast ramp (Design failures, core entry 42); the start-up lets go at a bias level set by R (core entry 44); dethold's hold figure: each hold 10 times the core's settling, read from its supply current
     - rows d1_hold_lo, d1_hold_hi at the ten det points; S19: d1_hold_hi 1.00 and d1_hold_lo 4.0e-8 to 1.2e-6 at all ten points (met; S6: d1_hold_lo 1.00 at sf 0 C); the drain row's holds after the bench's fast power-up still fire at ss and sf 70 C, 0.9 V strap (pending: drain; core entry 43)
   * - R15
     - The model cannot be parameterised at 0 C: the down ramp finds no falling trip at ss 0 C 0.6 V
     - medium
     - falling trips at every corner (fourth design: the second stage an inverter on Z, V2)
     - det's falling trips: S19: found at all ten points at both straps, D2's 68.6-110.5 mV above D1's; the model bench outside CI (run R15a: narkick.extract at ss 0 C 0.6 V on S6's circuits, commit 213c1a1, with the up-ramps' 200 us top of 6da811d): every block run ended on its event, the down ramp found D1 and D2 falling at 0.997 and 1.067 V (rising 1.080, 1.152 V); its transistor hand-over had not ended when this was written, so it gave no err_pct. Both runs again with the drain hold's window (Design failures, model entry M5), `python3 -m narkick.extract` with signoff's header and netlist for each point, commit 58d2764's circuits (the fourth core before the start-up of core entry 44), outside CI: R15a2 at ss 0 C 0.6 V: every block run ended (D1 1.080 V, D2 1.152 V, falling 0.997 and 1.067 V; lag 180 mV at 1 mV/us, 522 mV at 10 mV/us), the transistor hand-over t_load 76.88 us (pass_late 684.8 mV); the model refused its parameter file, since the switch-event run's load charge came out negative (q_load_c -0.146 pC, outside the file's 0-1 nC): no err_pct (1428 s of CPU); R15b at ff 70 C 0.6 V: every block run ended but the switch-event run, stopped after 42 minutes of CPU without its load closure; the transistor hand-over t_load 44.03 us (pass_late 340.4 mV); no err_pct. Both stay open under model_agreement
   * - R16
     - Found on S6's mismatch samples: at sf 0 C the core's reference came up only at VSTO 0.70-0.80 V, with VREF overshooting, inside the 0.9 V strap's D1 range, so D1 and D2 fired together in 4 of 30 samples
     - high
     - the start-up lets go at a bias level set by R (PXC against PBV on BV), MLD/MLO at W 2 L 4 for the VOK path's headroom, MSU at L 8 (Design failures, core entry 44; drawn: layout entry L13)
     - d2_above_d1_mismatch; S19: 300 of 300 at or over 30 mV, 49.1 mV the least; the comparator's margin at sf 0 C is 0.29 against a sigma of 0.14, and one draw of 30 with a device added fails (core entry 43's W1 probes)
   * - R17
     - Found on the drain bench at ss 70 C, 0.9 V strap: after a fast power-up the start-up's kick and two slow nodes (the sink line NR, the loads' gate DT) fire D1 in a hold under its trip
     - high
     - open: a first cut (sink line at 2 I_B, 0.3 pF on VOK; branch vref-sag) removes it there but misses the drain row at ff and fs 70 C, 1.2 V strap; not merged (Design failures, core entry 43)
     - drain; S19: withheld at ss and sf 70 C, 0.9 V strap (pending); the other eight points 4.55-19.28 nA
   * - R18
     - 10 nF hand-over stalled at D2, 0.3 V: the second stage drew 172 nA (T24)
     - high
     - second stage W 0.42 L 12 a side: 37.6 nA (T26); core entry 45
     - handover10n_d2, coldstart_mismatch; S19: met, 12 of 12
   * - V1
     - Reviewer of the fourth design: power-up at 70 C, a detector tail biased before VREF stands fires DET1 on the way up
     - high
     - VOK: the tails take their bias from the VREF chain's last cell, so no tail flows before VREF stands (Design failures, core entry 34)
     - pwrup_ratio at the ten det points; S19: pwrup_ratio 0.029-0.073 (met)
   * - V2
     - Reviewer: a second stage referred to S pulls down only with the tail's nA, so DET stays high after a fall at ff 70 C
     - high
     - the second stage is an inverter on Z to VSS, enabled by BV (entry 36)
     - det's falling trips at the ten points; S19: found at all ten points at both straps, D2's 68.6-110.5 mV above D1's
   * - V3
     - Reviewer: sigma(VREF) and sigma(D1): four chain cells of W 1 L 1 devices at x 8/3 to VSTO
     - medium
     - none yet: D2 - D1 does not see it (both read one VREF); D1's spread does
     - S19: sigma(D1) 80.8-87.9 mV at VSTO (1.2 V strap) and 55.0-63.7 mV (0.9 V strap), 30 samples a point, extracted; listed: core_sigma_d1
   * - V4
     - Reviewer: the tap's share on ramps is loaded by the pair's gates (about 30 fF), so N5 sags under 3/8 VSTO and the trips lag
     - medium
     - the bottom MIM is C/3 less 30 fF (rsel)
     - d1_lag pending (S19: 400 mV at two points, DET1 not risen within the 120 us run at the eight others); the slow-ramp trips equal the holds' (S19: d1_hold_lo and d1_hold_hi met at all ten points)
   * - V5
     - Reviewer: R's channel charge (1.4 pF of gate area) lags the beta multiplier on ramps
     - medium
     - CX across R: 0.7 pF (half the charge) made the bias dip after fast ramps with CNB, so it is 0.17 pF, with CNB 75 fF (entry 42); the lag stays listed
     - d1_lag pending; S19: d1_hold_lo and d1_hold_hi met at all ten points
   * - V6
     - Reviewer: at ss 0 C the hold below D1 may fire once the bias settles
     - high
     - the hold figure with its count from the core's own settling (R12)
     - d1_hold_lo at ss 0 C: S19: 1.2e-7 (met)
   * - V7
     - Reviewer: D1 at ff 70 C over 1.25 V with MT and MR of equal size
     - high
     - MT 20 units against MR 16 re-centres D1; at the 0.9 V strap MSS opens 5 of D2's MT units so D2 - D1 stays a ratio
     - d1_trip_12 at the ten points; S19: D1 0.805-0.903 V (0.9 V strap) and 1.087-1.242 V (1.2 V strap) at the ten det points, extracted; D2 - D1 63.9-90.7 mV
   * - V8
     - Reviewer: DET couples up through the output PMOS's drain on a 50 mV/us power-up ramp under 0.3 V
     - medium
     - MDL (LVT W 1 L 1 x 2, gate on VSS) and CDET 10 fF hold DET low
     - pwrup_ratio; S19: pwrup_ratio 0.029-0.073 (met)
   * - V9
     - Reviewer: trips read from ramps alone can hide a DC trip elsewhere; trips from holds and ramps must agree
     - medium
     - det's hold figure at D1 -/+ 30 mV (R12)
     - rows d1_hold_lo, d1_hold_hi (bench/dethold.sp); S19: both met at all ten points
