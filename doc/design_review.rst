# narkick: the project's review table

Each finding of the design review of the plan (the project's design-review document, findings DR1-DR16) and each
case of the second review of the plan (issue 4), with the bench, row or run that covers it and its latest result.
"Open" names the stage that will cover it. Results are from the sign-off run S1 (`make test`, that is `signoff run
signoff/narkick.toml`, on a clean clone of commit 4e02252, 2026-12-20), read from its run logs; all are schematic figures.

| ID | Finding | Covered by | Latest result |
|---|---|---|---|
| DR1 | Switch-closed tests true at t = 0 | bench/coldstart.sp and bench/handover.sp: a switch is closed at the armed rising crossing of its output through 0.9 V(VSTO); coldstart prints vctl_open_max and vload_open_max from VIN + 0.3 V to D1 - 20 mV and withholds t_ready_us above 0.1 | S1: open ratios at most 0.042 (pass, fs 70 C 0.4 V) and 0.0016 (load) in the 18 cold starts that hand over; 0.00034 / 0.00002 at typical. At sf 0 C the core fires at power-up and t_ready_us is withheld (pending) |
| DR2 | Load closing collapses VSTO below D1's falling trip | bench C_L = 1 pF, R_L = 1 MOhm (bench/ip.inc); t_ready_us and t_load_us printed only if the pass switch is still closed over the 1 us after the load closed; det prints falling trips (d1f_*, d2f_*) and d21f_12_mv | S1: pass switch still closed 1 us after the load in every cold start and hand-over that printed a time; D2's falling trip above D1's by 69-97 mV at the nominal corners where the down ramp finds both (not at 0 C of tt, ss, sf, fs); one mismatch sample (ff 0 C) has it 924 mV below (open, core_dynamics) |
| DR3 | D1/D2 race: load before pass | sw gates the load's level shifter with NOT(pass gate) and DET2, so the load closes only after the pass gate is down; coldstart prints lead_us; a load that closes first withholds the figure | S1: lead_us 0.07-300 us, positive in all 18 cold starts that hand over; 225 us at typical |
| DR4 | Detector lag on the 50 pF benches | det prints d1_lag_mv at 50 mV/us (withheld when DET1 has not risen 0.4 V past its trip) and takes its trips at the 10 nF rate; coldstart prints vsto_max_v (rows vsto_peak_typ, vsto_peak) | S1: d1_lag_mv withheld at every corner (DET1 not up within 0.4 V at 50 mV/us); vsto_max_v 1.435 V at typical, up to 2.74 V at the corners (pending: vsto_peak, core_dynamics) |
| DR5 | VPSC = VSTO + VIN overstresses 1.8 V devices | psc's diode clamp and 1.5 MOhm series resistor; rows vsto_peak(_typ) <= 1.45 V, vpsc_peak(_typ) <= 1.8 V and vdev_peak(_typ) <= 1.8 V (max(VPSC, VSTO) less min(VSS, VCTL, VLOAD)) at every coldstart corner | S1: typical 1.435 V / 1.671 V / 1.672 V, met; corners up to 2.74 V / 3.17 V / 3.17 V at fs 0 C 0.6 V (pending: VSTO overshoot) |
| DR6 | PSC clocked by the ring drains VSTO at ff | psc's charge comes from CK/CKB (VIN domain) and returns to VSTO through its clamp; bench/drain.sp runs ring, psc, core and sw (no pump) at every corner at 70 C | S1: drain 1.12-12.3 nA at 70 C over all corners and both straps (worst ff, 0.9 V strap), met |
| DR7 | PSC switches lose drive near D1 | psc's NMOS sit in deep n-well with the p-well on VSTO; drain and coldstart print vpsc_min_mv = min(V(VPSC) - V(VSTO)) | S1: vpsc_min_mv 147-395 mV in the cold starts, 233-341 mV in the drain holds |
| DR8 | Holding VSTO inside a hysteresis band is bistable | every hold point is approached from below; D1 comes first in each deck from a ramp of a copy of the core from 0.6 V (the .dc sweeps of this core land in either state: notes/failures.md); drain, pump and power withhold their figures unless DET1 and DET2 stayed low and the ring ran, and print det1_v, det2_v, f_ck_khz | S1: det1_v and det2_v under 1 uV in every drain and pump window that printed; all 10 pump and 10 drain runs printed their figures |
| DR9 | Drain split left out the detectors' output stages | bench/drain.sp: the largest mean current from VSTO at D1 - 100, - 60 and - 20 mV, each hold at least 40 us (VPSC settling) and 60 ring periods, over the last 20 whole periods | S1: 12.3 nA worst (ff 70 C, 0.9 V strap), limit 40 nA, met |
| DR10 | Model and hand-over bench time different things | the hand-over bench starts pumping at D1 - 0.3 V and times from VSTO's rising crossing of D1 - 0.1 V; the model and its err_pct are stage 3 | open (model: stage 3); hand-over bench built |
| DR11 | Input power grows with the ring's corner spread | startup prints f_ck_khz at every corner; power row | S1: f_ck 275 kHz at typical (startup), 185 kHz at sf 0 C 0.4 V (pump bench): K = 1.5; input power 0.948 uW, met |
| DR12 | D1 accuracy needs tracking flavours | det at every corner: nfet_01v8 sense against an nfet_01v8_lvt top device; D2's offset from its sense device | S1: D1 0.868-1.080 V (0.9 V strap; 1.080 V at sf 0 C misses) and 1.117-1.291 V (1.2 V strap) over the corners at the 10 nF rate |
| DR13 | CI time: runs that never end | every transient ends on its event, on a count of ring periods (5000 coldstart, 3000 startup and hand-over, 460 pump) or at a stop time; [[bench]] minutes bound each run; .ci/run prints the time | S1: signoff run 989 s on 8 cores (425 runs); no run hit its [[bench]] minutes |
| DR14 | Bench start conditions hide self-start | startup and coldstart start from every node at 0 V (uic), no .ic; only handover kicks ring node n0 | S1: start-up from every node at 0 V met at typical (199 us) and at all 20 corner points (8.4-419 us) |
| DR15 | STRAP mis-tied or floating | rsel: STRAP drives one PMOS gate only, so no STRAP level can crowbar; the crossing run with STRAP at mid-level is not run yet | open (crossing run, stage 2) |
| DR16 | Undefined switch gates at power-up | sw: static CMOS on VSTO, both switch gates at VSTO or VPSC while DET1 = DET2 = 0; covered by DR1's open ratios | S1: see DR1; the switch gates stay off while DET1 = DET2 = 0 in every run that hands over; the sf 0 C power-up trip is the detectors', not the switches' (pending) |
| R2-1 | (issue 4, case 1) the closure test cannot arm at 0.6 V with the 0.9 V strap when D1 < VIN + 0.3 V | bench/handover.sp arms each switch at VSTO's rising crossing of D1 - 0.1 V with both ratios at most 0.1; VIN + 0.3 V stays the arming level of the cold start | fixed in the bench. S1: the 0.9 V-strap hand-overs at 0.6 V print t_load_us (2.1-13.8 us) at tt, ss, sf and ff 0 C; ff 70 C and fs are withheld for other reasons (pending) |
