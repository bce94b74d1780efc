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
