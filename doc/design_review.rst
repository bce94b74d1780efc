narkick: design review table
============================

Each finding of the design review of the plan (narkick: design review of the plan, findings DR1-DR16), each
repair of the review of the first landing (R1-R7, and R1-b found in this work) and each crossing case (X1-X6, narkick: crossing runs), with the
failing case, its severity, the fix or the reason for none, and the bench, row or run that covers it with its latest
result. Severity: **high** breaks a locked row or overstresses a device; **medium** makes a figure untrustworthy or
hides a failure; **low** costs time or clarity. Results are from the sign-off run S2 (the README names it) unless another run is named.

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
     - bench/coldstart.sp, bench/handover.sp print vctl_open_max and vload_open_max and withhold t_ready_us / t_load_us above 0.1. S2: at most 0.023 (pass) and 0.00067 (load) in the 17 cold starts that hand over; ff 0 C and sf 0 C at 0.4 V withheld (the pass switch closed below D1 - 20 mV: pending)
   * - DR2
     - Load closing collapses VSTO below D1's falling trip (C_L = 10 pF on 51 pF)
     - high
     - bench C_L = 1 pF, R_L = 1 MOhm (2 % of C_STO, as C_B); hysteresis >= 50 mV; D2's falling trip above D1's; t_ready/t_load only if the pass switch is still closed 1 us after the load closed
     - det prints falling trips and d21f_*; S2: hysteresis 152-283 mV (1.2 V strap, 70 C), D2's falling trip 26-68 mV above D1's at 70 C; at 0 C the down ramp finds no falling trip above 0.6 V (listed: core_dynamics)
   * - DR3
     - D1/D2 race: the load can close before the pass switch
     - high
     - sw gates the load's level shifter with NOT(pass gate) and DET2
     - coldstart prints lead_us; S2: 2.4-438 us, positive wherever the pass switch closed
   * - DR4
     - Detector lag on the 50 pF benches: VSTO overshoots D2
     - high
     - compensated divider and a ramp-proportional bias in the third core design; lag figure and the project rows pass_late and vsto_peak
     - det prints d1_lag_mv at 50 mV/us; S2: 78-368 mV (aim 10 mV: not met); pass_late and the peak rows at 70 C and 0.6 V pending
   * - DR5
     - VPSC = VSTO + VIN overstresses 1.8 V devices
     - high
     - psc's diode clamp and series resistor; rows vsto_peak <= 1.45 V, vpsc_peak and vdev_peak <= 1.8 V in the cold start and the hand-over
     - S2: typical 1.418 / 1.663 / 1.663 V, met; corners up to 1.675 / 2.002 / 2.002 V (pending)
   * - DR6
     - psc clocked by the ring drains VSTO at ff
     - medium
     - psc takes its charge from CK/CKB (VIN side); the drain bench runs ring, psc, core and sw at 70 C
     - bench/drain.sp; S2: 1.02-5.37 nA where a figure was printed; ss 70 C (both straps) and fs 70 C (0.9 V strap) withheld: the core fires inside the hold (pending, R1-b)
   * - DR7
     - psc switches lose drive near D1
     - medium
     - psc's NMOS in deep n-well with the p-well on VSTO
     - drain and coldstart print vpsc_min_mv; S2: 222-306 mV in the drain holds; -61 to 408 mV over the cold starts, the -61 mV at sf 0 C 0.4 V, a run withheld because the pass switch closed below D1 - 20 mV
   * - DR8
     - Holding VSTO inside a hysteresis band is bistable
     - medium
     - hold points approached from below; D1 from a ramp of a core copy in each deck; figures withheld unless DET1 and DET2 stay low and the ring runs
     - S2: pump figures withheld at tt, ff and fs 0 C and drain at ss 70 C and fs 70 C (0.9 V strap): the third design's DC trip lies below its slow-ramp trip, so it fires inside holds (R1-b)
   * - DR9
     - Drain split left out the detectors' output stages
     - medium
     - the drain bench measures the whole of sw, psc and the core at D1 - 100 .. - 20 mV
     - see DR6
   * - DR10
     - Model and hand-over bench time different things
     - medium
     - the hand-over bench times from VSTO's rising crossing of D1 - 0.1 V, as the model will
     - hand-over bench built; the model is the next stage (pending: model)
   * - DR11
     - Input power grows with the ring's corner spread
     - medium
     - ring starved by a pull-down current that levels off above 0.4 V; pump fed through 550 kOhm
     - startup prints f_ck_khz; S2: 203 kHz at typical, 180 kHz at sf 0 C 0.4 V; input power: see the README
   * - DR12
     - D1 accuracy needs tracking device flavours
     - high
     - nfet_01v8 against nfet_01v8_lvt in W 1 L 1 units (flat 80-92 mV over corners); D2's offset from its own cascode and mirror sizes
     - det at every corner, extracted; S2: D1 0.859-0.968 V (0.9 V strap), 1.157-1.248 V (1.2 V strap), met
   * - DR13
     - CI time: runs that never end
     - low
     - every transient ends on its event or on a count of periods; det without .dc sweeps (10 s a run)
     - Makefile prints each configuration's time; S2: see the closing figures of the run; pump at ss and sf 0 C ran past its 10 minutes in S2 (listed: ci_time)
   * - DR14
     - Bench start conditions hide self-start
     - medium
     - startup and coldstart start from every node at 0 V (uic), no kick; det starts its ramps from 0 V too
     - S2: start-up from 0 V at all 21 points, 10.7-186.6 us
   * - DR15
     - STRAP mis-tied or floating crowbars rsel
     - medium
     - STRAP drives one PMOS gate only; datasheet: STRAP to VSS or VSTO only
     - crossing run X4 (doc/crossings.md): STRAP at VSTO/2 draws at most 12 pA and the core 2.2 nA
   * - DR16
     - Undefined switch gates at power-up
     - medium
     - sw is static CMOS on VSTO; gates at VSTO or VPSC while DET1 = DET2 = 0
     - covered by DR1's open ratios and the project row pwrup_ratio; S2: pwrup_ratio 0.063-0.090, met
   * - R1
     - D1 fires late on the bench's own ramp (tt 0.3 V: 250 mV late)
     - high
     - third core design: compensated divider (200 fF MIM across each element), W 1 L 1 comparison, ramp-proportional bias; project rows pass_late
     - S2: pass_late 71.2 mV at typical (met); -167 to 261 mV at the corners (pending); the typical cold start's waveform shows D2 switching about 130 mV above its slow-ramp trip, at 1125 us after VSTO peaked at the pump's ceiling (1.418 V): listed, core_dynamics
   * - R1-b
     - The third design's DC trip lies 80-130 mV below its slow-ramp trip (found in this work)
     - high
     - none yet: at 0 C the tail's zero-Vgs current is pA and the ramp-proportional part sets the trip; a smaller ramp capacitor (50 fF) put D1 at 0.749 V and 1.416 V at ss 0 C (Design failures, core entry 29)
     - S2: pump withheld at 0 C, drain withheld at ss 70 C and fs 70 C (0.9 V strap), cold start withheld at ff, sf and fs 0 C 0.4 V (pending)
   * - R2
     - Overshoot at 0.6 V overstresses devices (VSTO 2.74 V, VPSC 3.17 V in S1)
     - high
     - pump fed through 550 kOhm (2.3-2.5 uA at 0.6 V), ring starved
     - S2: VSTO at most 1.675 V, VPSC 2.002 V (pending: the detectors' lag at 70 C); the pump's input node falls to -1.68 V at 0.6 V (listed: pump_pin)
   * - R3
     - Core fires at power-up at sf 0 C
     - high
     - third core design: a ramp-proportional pull-down on Y holds the outputs low while VSTO ramps
     - project row pwrup_ratio; S2: 0.063-0.090 at every corner, met
   * - R4
     - CK's low level at fs: pump 61.7 nA at fs 0 C
     - high
     - fourth attempt: ring starved, pump output PMOS 30 um (Design failures, ring and pump entry 11)
     - S2: pump_out 528 nA at fs 70 C; fs 0 C withheld by R1-b (pending)
   * - R5
     - det's operating point by transient fallback
     - low
     - every det transient starts from every node at 0 V (uic)
     - bench/det.sp; S2: no fallback note on det
   * - R6
     - Runs near their time limit (drain at ff 70 C 0.6 V: 483 s of 10 minutes)
     - low
     - ring bounded at 0.6 V (1.5-5.2 MHz in S2's start-up runs); drain holds capped at 200 periods; det without .dc; pump and drain benches 20 minutes
     - S2: the pump bench at ss and sf 0 C ran past its 10 minutes (listed: ci_time)
   * - R7
     - Review table path and naming
     - low
     - this table at doc/design_review.rst; no project file names an issue, a brief or a lead
     - this file
   * - X1
     - Crossing: the core fires inside the drain hold at ss 0 C (0.6 V, and 0.4 V with low passives)
     - high
     - see R1-b
     - run X1, doc/crossings.md (listed: core_dc_trip)
   * - X2
     - Crossing: the pump bench past its 10 minutes at ss 0 C
     - low
     - none yet
     - run X1 (listed: ci_time)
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
