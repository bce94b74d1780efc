# core (det1, det2, rsel): design failures met

Each entry: symptom, cause, fix (or "open" if the first cut still has it). Figures come from ngspice 45
runs of raw exploration decks (build/block/core-scratch/) and of bench/block/core.sp (`make block B=core ...`).

## 1. An all-NMOS stack gives 0.05-0.25 V per device
- Symptom: an nfet_01v8_lvt zero-Vgs top device over a stack of diode-connected nfet_01v8 settles at
  0.05-0.25 V per stacked device (tt, 0-70 C); 0.9 V needs 4-14 devices, and a trip that is N times one
  device's voltage carries N times its mismatch and its temperature coefficient.
- Cause: at the zero-Vgs current of an LVT device, an nfet_01v8 diode sits only (Vt difference, about 0.13 V)
  plus n Vt ln(size ratio) above zero.
- Fix: the trip is taken as N times one NMOS comparison (sense nfet_01v8 MS against the LVT top device MT) at
  a tap X = VSTO/N of a divider of identical PMOS diodes (rsel). The divider only sets a ratio, which does not
  depend on the PMOS corner; the comparison that moves with process is NMOS against NMOS.

## 2. A PMOS stack does not track over corners
- Symptom: pfet_01v8_lvt top over pfet_01v8 diodes gives 0.4-0.8 V per device, but moves +/- 75 mV per
  device between ss/sf and ff/fs at 27 C (+/- 150 mV for a stack of two).
- Cause: the pfet_01v8 and pfet_01v8_lvt Vt shift by different amounts at the PMOS corners.
- Fix: not used for the trip (see 1).

## 3. Temperature coefficient of the comparison
- Symptom: with a long sense device (L = 4-8 um) the trip rose 26 % from 0 to 70 C (pure n Vt ln ratio).
- Cause: a large W/L ratio between top and sense devices makes the comparison PTAT.
- Fix: MS at L = 0.25 um against MT at L = 0.5..1 um: the comparison voltage is about 0.13-0.15 V and flat
  within +/- 3 % over corners and 0-70 C (scan in build/block/core-scratch/scan2.py).

## 4. ngspice's default gmin breaks the detector at cold corners
- Symptom: with gmin = 1e-12 S, DET1 and DET2 go high at VSTO = 0.34 V in the .dc sweep at ss, 0 C
  (build/block/core-gmin12-ss-0); at tt 27 C the trip moves by -9 mV and the drain reads 0.47 nA instead of 0.13 nA.
- Cause: gmin adds 1 pA per volt across every junction, as large as the 0.1-10 pA currents at 0 C.
- Fix: bench/block/core.sp sets `.options gmin=1e-14 abstol=1e-15`. Every deck that holds the core (the whole-IP
  benches too) needs the same options; this is for the lead to carry into signoff's decks.

## 5. One .dc sweep over two bistable detectors loses state
- Symptom: in a free sweep of the whole core, D2 jumps high at D1's rising trip (D2 - D1 = 0) or D1 drops at
  D2's falling trip, at some corners and not others; a larger itl2, KLU, rshunt and smaller steps changed which
  corners failed, not whether any did.
- Cause: when one detector snaps, Newton lands the other, which is inside its own hysteresis window, in either
  of its two states.
- Fix (partial): the bench holds the other detector's DET at VSS through 1 ohm (its loop is then open and it
  cannot snap) while it sweeps one detector, and checks the free sweep's first snap in each direction against
  that (dc_check_mv). Open: at 0 C corners and in several mismatch samples the held sweeps still fail
  (dc_check_mv 8-155 mV, D2 - D1 = 0 read): the held detector's own Y node still makes a fast transition and the
  other detector, sitting in a shallow on-state, gets pulled over. The real fix is a sharper sense node (see 6).

## 6. Sense node Z falls gradually (low gain)
- Symptom: Z falls over 100-150 mV of VSTO; with an inverter on Z the core drew 27 nA at ff 70 C, 1.2 V strap,
  at D1 - 20 mV (crowbar with Z at mid-rail).
- Cause: the trip is referred to X = VSTO/6..8, so the sense current changes e-fold only every N n Vt
  (about 200-300 mV of VSTO), while MT's drain-induced barrier lowering raises its current as Z falls.
- Fix (partial): a cascode MC (gate on VSTO) on MS, and a current-bounded second stage (MP2 against a zero-Vgs
  pull-down MK2) instead of an inverter on Z: drain now 3.6 nA at ff 70 C, 4.2 nA at fs 70 C. Open: the gain
  itself, which sets lag (7) and the state trouble in (5).

## 7. Lag is 200-300 mV at both ramp rates (open)
- Symptom: d1_lag_mv (50 mV/us) and d1_lag_slow_mv (0.5 mV/us) are 165-303 mV at every corner; at most
  cold corners DET1 does not rise before VSTO reaches 1.45 V.
- Cause: MT's zero-Vgs current (about 50 pA at tt 27 C, a few pA at 0 C, bounded by the drain row at ff 70 C)
  must pull Z's 20-30 fF down by about 0.4 V, and the overdrive grows only e-fold per N n Vt of VSTO.
- Fix: open. Options: sense at a larger fraction of VSTO (N = 2-3, needs a larger and temperature-flat
  comparison voltage), a smaller Z swing (second stage nearer VSTO, needs a PMOS that leaks less than MK2 at every
  corner), regeneration that starts before DET rises.

## 8. LVT second-stage PMOS holds Y at mid-rail at power-up
- Symptom: with MP2 = pfet_01v8_lvt, DET1 and DET2 went high at VSTO = 0.14-0.44 V (.dc, every corner).
- Cause: MP2's zero-Vgs leakage (pfet_01v8_lvt, about 18 pA/um at 27 C) exceeds MK2's off-current.
- Fix: MP2 = pfet_01v8 (regular Vt) W = 0.42 L = 1, MK2 = nfet_01v8_lvt W = 2 L = 0.5.

## 9. DET1 fires early on the 50 mV/us ramp at sf (open)
- Symptom: at sf 0 C and sf 27 C (1.2 V strap) DET1 rises at VSTO = 0.85 V and 0.78 V on the 50 mV/us ramp
  (d1_lag_mv = -398 and -486 mV), far below the static trip (1.25-1.27 V).
- Cause: MT's pA pull-up cannot hold Z at VSTO while VSTO ramps at 50 mV/us; Z lags far enough that MP2 turns on.
- Fix: open. A coupling capacitor from VSTO to Z (kit MIM, about 20 fF) would make Z follow the ramp at the
  cost of more lag.

# Second design (shared reference R, source-referenced sense): design failures met

Figures from ngspice 45: exploration decks in build/block/core2-scratch/ (py/*.py, kit models trimmed to the four
devices used, same parameters), and bench/block/core.sp in build/block/core2-<corner>-<temp>[-s<seed>]/.

## 10. ngspice does not converge at 0 C with abstol = 1e-16
- Symptom: .dc sweeps stopped at VSTO = 0.12 V at tt 0 C ("timestep too small", gmin and source stepping failed).
- Cause: abstol below the fA level of the leakage currents at 0 C.
- Fix: `.options gmin=1e-15 abstol=1e-15` (bench/block/core.sp). The whole-IP decks need the same two options.

## 11. "set rndseed" does not seed the kit's mismatch draws
- Symptom: the same rndseed (in .spiceinit or in .control) gave different agauss values run to run (two runs of a
  one-line agauss deck: -0.46 and -1.44); the first cut's 30 "seeded" mismatch runs were not reproducible.
- Cause: ngspice 45 draws .param agauss at parse time, not from rndseed.
- Fix: the bench runs `setseed N` then `reset` at the top of .control (N from `set mcseed=N` in the run folder's
  .spiceinit); the same N then gives the same draw (checked: -0.687866 twice for N = 5), and both straps use it.

## 12. PTAT trips with a long sense device and a wide-ratio stack
- Symptom: MS = 4 x W 0.42 L 8 against I_z of 50 um LVT, stack W 20 L 0.5 under MT 200 um: D1 0.66 (ss 0 C) to 0.89 V
  (ff 70 C), +2 to +3 mV/K.
- Cause: every W/L ratio between the LVT current source and the nfet_01v8 it biases adds n Vt ln(ratio), PTAT.
- Fix: build both R and u_s from "flat units": nfet_01v8 W = 5 L = 0.18 diodes under MT 7.5/0.5 per unit (R of 4 or 5
  units within +/- 6 mV over tt/ss/ff/sf/fs and 0-70 C, py/rscan2.py) and MS W = 5 L = 0.25 against about 6 um of LVT per
  unit (u_s within +/- 3-13 mV, py/us2.py). W = 5 sits at the kit's W bin edge (5-7 um); the flatness belongs to that bin.

## 13. nf > 1 moves a device into another model bin
- Symptom: R of the flat stack (0.70 V +/- 6 mV as separate W = 5 devices) spread to 0.61-0.78 V over corners when
  the same width was drawn as one device with nf = 16 (W = 80).
- Cause: the kit's models bin on the instance W (W = 80), not on W/nf (checked: W = 10 nf = 2 equals W = 10 nf = 1).
- Fix: parallel copies with mult (m =) of the W = 5 device; matched pairs stay separate instances.

## 14. A PMOS-LVT current mirror for I_z
- Symptom: with pfet_01v8_lvt W 0.42 L 20 mirrors, D2 - D1 went to 180-210 mV at fs; with regular pfet_01v8 mirrors the
  DC was right but DET1 fired at 0.45-0.5 V on a 1 ms ramp at tt 27 C and ff 70 C.
- Cause: at fs 0 C the PMOS zero-Vgs leak (0.85 pA) exceeds I_z (about 1 pA), so the mirror no longer mirrors; with
  regular PMOS the mirror gate node P sits on large Cgs to VSTO and follows VSTO up a ramp, so the mirror turns off
  and Z loses its pull-up.
- Fix: back to the brief's MZ (zero-Vgs nfet_01v8_lvt, gate = source = body = Z): no bias node, Z coupled to VSTO.

## 15. R-domain inverters and the cross-coupled level shifter
- Symptom: inverters powered from VSTO to R dumped PMOS-LVT leakage into R (0.6 nA per device at fs 70 C against I_b
  0.7 nA): D2 - D1 = 124-227 mV at fs; the PMOS-input level shifter with current-limited latch did not flip in the
  first .dc at tt 27 C (A stayed at 0.90 V with VSTO = 1.2 V), and from the measured device currents (pfet_01v8_lvt
  on at Vsg 0.4 V at sf 70 C against its zero-Vgs leak at fs 70 C) the sizing window was about a factor of 2.
- Cause: leakage of one polarity against currents of the other polarity spans a factor 1e3-1e5 over corners.
- Fix: no R domain at all. Z drives PA (pfet_01v8_lvt) against a sink NL that mirrors 8x the zero-Vgs leak of the same
  PMOS (MLR -> MND -> NL): PMOS against PMOS, so A rises when Z is about 2 n Vt below VSTO at every corner.

## 16. Hysteresis switch too weak with its body on VSS
- Symptom: hysteresis 5-47 mV (5 mV at fs 70 C) with an nfet_01v8_lvt switch gated by A.
- Cause: source at H ~ R (0.65-0.9 V), body at VSS: Vth + body effect above the 0.27 V of gate drive.
- Fix: regular pfet_01v8 switch (source Z, gate AB): off with no leak before the trip, on with Vsg ~ R after it.

## 17. Output at VSTO < 0.35 V
- Symptom: in the .dc sweep from 0.2 V, DET read 0.27 V at VSTO = 0.3 V (crossing VSTO/2).
- Cause: regular-Vt buffer inverters do not switch below their thresholds.
- Fix: LVT pull-up in the first inverter (PB1) and LVT pull-down at the output (NO).

## 18. .dc sweep lands D2 in its upper state when D1 snaps (second design)
- Symptom: D2 - D1 = 0 or negative in .dc at several corners with D2 - D1 = 60-80 mV and hysteresis 50-70 mV.
- Cause: D2's falling trip lay below D1's rising trip, so when Newton restarts at D1's fold both D2 states are valid.
- Fix: D2 - D1 raised to 94-132 mV (I_z of D2 = 4 x MZ with MS2 = 1 unit against MS1 = 2 units, k = 8) while hysteresis
  stays 53-71 mV; bench prints d2f_minus_d1r_min_mv (the margin, 39-61 mV at corners, >= 17 mV in all 120 draws). Cost:
  D2 - D1 is above the 60 mV aim.

## 19. The shared reference R cannot follow VSTO ramps (open, the main miss)
- Symptom: DET1 fires at 0.50-0.75 V on 1 ms, 5 mV/us and 50 mV/us ramps (tt 27 C: -680, -636, -464 mV from the static
  trip), and 17-270 mV early on the 2 V/us ramp at 70 C; at 0 C even a 20 ms ramp to D1 - 20 mV fires DET.
- Cause: R is a ground-referenced node whose capacitance (stack, about 1.5 pF) is charged only by MT's zero-Vgs current
  (9 pA at ss 0 C, 3.7 nA at ff 70 C): tau = C R / I_b is about 20 ms at 0 C and 0.3 ms at 70 C. While R lags, VSTO - R
  exceeds u_s and MS pulls Z down. For any zero-Vgs LVT device, C r / I (its own junction and overlap capacitance times
  a 5 mV/us ramp over its current) is about 100 at ss 0 C, so no node biased that way can hold a DC value on such ramps.
- Tried: a MIM from VSTO to R (0.3-3 pF), one from Z to VSTO (10-30 fF) and one from VSTO to NB (20 fF): each moved the
  error from early to late, until the detectors no longer fired before 1.45 V at 0 C; fs 0 C still fired at 0.51 V.
  Not kept.
- Fix: open. The reference has to follow VSTO by a capacitance ratio that equals its DC ratio (a divider of identical
  devices, as in the first cut, at the cost of gain), or the bias at 0 C has to be about 100x larger (a bias current with
  a weak temperature coefficient instead of LVT leakage).
