# narkick core, fourth design: hand calculation

The core (spice/core/: rsel, dref, det1, det2, core; one cell a file) gives DET1 at D1 and DET2 at D2 from VSTO
alone. This page holds the hand calculation that set its sizes before simulation, and what the simulations then
showed. Each device's reason stands beside it in its file; figures name the run that made them. Runs:

- **V7**: the exploration benches of the design work (tb3.sp at 15 corner and temperature points, mm.sp with 20
  mismatch samples at tt 27 C; decks outside the repository), schematic.
- **M4**: `signoff sim signoff/narkick.toml det --schematic --samples 8` at the ten det points (tt, ss, ff, sf,
  fs at 0 and 70 C), commit e21cdbe's cells (CX in, CNB 150 fF: DC figures and mismatch as now).
- **D4**: `signoff sim signoff/narkick.toml det --schematic --samples 0` at the ten det points, commit 6bf9612 (CX
  0.17 pF, CNB 75 fF; Design failures, core entry 42).
- **F13**: `signoff sim signoff/narkick.toml det --schematic --samples 30 -j 3` at the ten det points, and the
  same with `dethold --samples 0`, branch startup-floor (the bias-level start-up, MLD/MLO W 2 L 4, MSU L 8);
  figures marked F13 below. Probe decks of the core alone (det's strap-0 rising ramp saving VREF, VOK and the
  chain, and DC sweeps of VSTO from 1.3 V down; outside the repository) give where VREF and VOK stand.
- The sign-off figures (extracted core, 300 samples) are in the README's results and doc/datasheet.md, with their run.

## Topology

| Block | What it does | Why this way |
|---|---|---|
| rsel | eight matched LVT PMOS diodes with MIMs; one tap N5 = 3/8 VSTO (STRAP high) or 3/6 VSTO (STRAP low) | D1 and D2 read one tap: every divider error is common to both (R11) |
| dref | beta multiplier (R = 20 long LVT PMOS in triode), four flavour cells for VREF, VOK and BV | a bias with a weaker temperature coefficient than an off-current (R10, R12); VREF shared by D1 and D2 |
| det1, det2 | N5 on a regular NMOS (MT) against VREF on LVT NMOS (MR), LVT PMOS mirror loads, an inverter second stage | D2 - D1 set by the ratio of MR's units (16 against 34): corners and temperature cancel (R11) |

## Trips

In weak inversion the pair switches where MT and MR carry equal current:

    N5 = VREF + (Vgs(nfet_01v8) - Vgs(nfet_01v8_lvt)) - n VT ln(m_T / m_R)

With VREF = 0.33-0.39 V (four cells of 82-93 mV, V7), N5 = 0.43 V at tt 27 C and D1 = 8/3 x 0.43 = 1.15 V (STRAP
high), 6/3 x 0.43 = 0.86 V (STRAP low). D1 <= 1.25 V at every corner (PR4) needs N5 <= 0.469 V: the cells' spread
(+-6 mV each, x 4) and the pair's flavour difference give +-30 mV at N5, +-80 mV at VSTO. D4: 1.093-1.235 V (1.2 V
strap) and 0.798-0.895 V (0.9 V strap).

D2 differs only in m_R: D2 - D1 = 8/3 x n VT ln(34/16) = 78 mV at 27 C (n = 1.4); at the 0.9 V strap MSS opens 5
of MT's 20 units so that the gain 2 x n VT ln(34/16 x 20/15) gives the same 78 mV. It is PTAT: 68 mV at 0 C and
90 mV at 70 C. D4: 69.2-90.2 mV at the ten points. The plan's window of 65-80 mV at every corner cannot hold for a
PTAT difference over 0-70 C (65 x 343/273 = 82 mV): listed in signoff/pending (d21_window).

## Mismatch

Kit A_VT (mV um): nfet_01v8 3.36, nfet_01v8_lvt 5.46, pfet_01v8_lvt 10.9. Referred to the pair's input in weak
inversion: MT 3.36 / sqrt(20) = 0.75 mV, MR 5.46 / sqrt(16) = 1.37 mV, each load 10.9 / sqrt(32) = 1.93 mV, so
sigma = 3.1 mV at N5 and 8.3 mV at VSTO for one detector; D2 - D1 sees two: 11.7 mV. The divider adds 5 mV at
VSTO and the VREF chain 9 mV at VREF (eight W 1 L 1 x 2 devices), 24 mV at VSTO, both common to D1 and D2.

Simulated (V7, 20 samples at tt 27 C): sigma(D2 - D1) = 8.7 mV (1.2 V strap) and 5.7 mV (0.9 V strap), as
calculated; sigma(D1) = 72-90 mV at VSTO, three times the sum above. The common part is larger than the hand
calculation: each chain cell also takes the mismatch of its PMOS feed and NMOS sink (12 % of current each, a
W 0.84 L 8 PMOS unit in weak inversion), which the sum left out. D2 - D1 stays a ratio and stays above 30 mV in
every sample run so far (M4: 62.7-105.5 mV; 55.7 mV in 19 samples at tt 0 C); sigma(D1) <= 7 mV (the plan's budget) is not met and is listed in
signoff/pending (core_sigma_d1).

## Bias and drain

I_B = n VT ln 2 / R with R = 20 x L 20 / W 0.42 in triode at about 0.5 V of overdrive: 15 MOhm, I_B = 1.5 nA at
tt, 0.9-3 nA over corners and temperature (V7), against the 100x of an LVT off-current. Each deciding branch takes
I_B/2 to I_B. Held at D1 - 30 mV at ss 0 C (1.2 V strap, a probe deck of the core's schematic held 1.5 ms): the
core draws 7.9 nA, each tail 0.84 nA and each side of D1's pair 0.43 nA, under the plan's 1 nA a deciding branch
(listed in signoff/pending as core_branch_ss0). The core's drain at D1 - 20 mV: about 10 branches of I_B plus leakage, up to 27 nA at ff 70 C (V7, 1.2 V
strap), over the 20 nA aim; the whole IP's drain row (40 nA) is the locked limit and is judged by the drain bench.

Since F13 R also carries the start-up comparator's PXC (I_B/2), so that I_B = n VT ln 2 / (1.5 R), about 1 nA at
tt; the branches above scale with it, and the comparator adds 1.25 I_B (Start-up and headroom, below).

## Lag

The pair's output Z swings on the load's current into its node: C dV / I = 50 fF x 0.3 V / 1 nA = 15 us, 750 mV of
VSTO at 50 mV/us. The K line adds C dV/dt to each tail on rising ramps (CBST 1 pF: 15 nA at 15 mV/us), which
brings this to some 100 mV at 5 mV/us, but only once VOK stands, and VOK waits for VREF (fail-safe, V1). On a
50 mV/us ramp from 0 V the bias itself is not up when VSTO passes D1: D4: DET1 at 90 % of VSTO 12-134 us after
VSTO passed D1, VSTO held at D1 + 0.4 V by then (d1_lag_mv 400) at seven points; at ff 70 C, sf 0 C and tt 70 C
DET1 had not risen within the 160 us run (the bench now holds 120 us). The row d1_lag (<= 100 mV) is pending, with three recorded attempts (Design failures, core
entries 38-40).

## Hold (R12)

With 0.7 pF across the beta multiplier's R (CX) and 150 fF into NB (CNB), the bias dipped for some 200 us after a
50 mV/us ramp stopped, VREF fell up to 60 mV under its level and DET1 fired 30-100 mV under D1 at 8 of the 10 det
points (Design failures, core entry 42). Without CX, VREF rose to 0.59 V on a 6 mV/us ramp and D1 tripped 0.7 V
late. CX is 0.17 pF and CNB 75 fF: at ss 0 C with high MIM (a probe deck, 50 ns steps) VREF then dips 1 mV after
the approach, and DET1 stays low over the - 30 mV hold at all ten points (D4). The hold figure holds each level 10 times
the core's settling there, read from its supply current (bench/dethold.sp), and d1_hold_lo is the highest DET1/VSTO
over the whole - 30 mV hold. D4: d1_hold_lo 7e-9 to 2.8e-8 (row <= 0.1), d1_hold_hi 1.0 (row >= 0.9) at all ten
points.

## Power-up

VOK keeps the tails off until VREF stands, MZL holds Z low while they are off, MPV holds Y high while BV is low and
MDL with CDET holds DET low under 0.3 V. D4: pwrup_ratio 0.015-0.064 (row <= 0.1).

## Start-up and headroom (the floor of the bias)

The lowest D1 trip allowed at the 0.9 V strap is 0.75 V, so VREF and VOK must stand by about 0.65-0.70 V of VSTO
at every corner. Two floors set where they can:

- **DC headroom.** The top cell's feed FS4 needs VSTO >= VREF + Vgs(L4) + Vsd(FS4): 0.30 + 0.26 + 0.10 = 0.66 V at
  ss 0 C, 0.31 + 0.19 + 0.10 = 0.60 V at sf 0 C (Vsd some 4 VT for weak-inversion saturation; Vgs from the DC
  sweeps). The VOK path needs VSTO >= VREF + Vds(L4) + Vsg(MLD): with MLD a PB unit (W 0.84 L 8), Vsg(MLD) =
  Vsg(PA) = 0.36 V at 0.65 V, sf 0 C, so 0.31 + 0.10 + 0.36 = 0.77 V, and at 0.65 V L4 had 9 mV of Vds (in
  triode: DC VREF 36 mV under its value at 0.8 V). MLD and MLO at W 2 L 4 (W/L 4.8 times) take n VT ln 4.8 = 52 mV (60 mV
  simulated) off Vsg(MLD): 0.31 + 0.10 + 0.29 = 0.70 V at sf 0 C, 0.30 + 0.10 + 0.25 = 0.65 V at ss 0 C, and
  L4 keeps 57 mV at 0.65 V, sf 0 C (DC VREF there 11 mV under its value at 0.8 V, 36 mV before).
- **The bias's current.** R's |Vt| (W 0.42 L 20 LVT PMOS) is about 0.6 V at sf 0 C: one segment is 1.36 MOhm at
  1.15 V and 27 MOhm at 0.65 V (20 times; 6 times at tt 0 C). I_B at 0.65 V, sf 0 C is some 30 pA (the core draws 0.34 nA
  there at DC), and the bias's nodes (1 pF on PB and NB, 0.25 pF on the sink line NR) move at C n VT / I = 1 pF
  x 35 mV / 30 pA = 1.2 ms a time constant, ten times that from the pA where the old start-up let go. The old start-up let go when BV (two PB units against an LVT off-current, 0.02 pA at sf 0
  C) rose, at pA: on det's 0.03 mV/us ramp the bias then grew from pA over some 10 ms (at a held 0.65 V: 12 ms,
  through a VREF overshoot to 0.37 V), and came up at 0.70-0.80 V, with FS's G nodes at VSTO while the sinks
  lagged: VREF overshot to 0.37-0.51 V and D1 and D2 fired while it fell (sf 0 C, D2 - D1 down to 4.8 mV in 30
  samples, 9 under 30 mV). An ideal 20 pA into NB (a probe only) made the bias stand by 0.68 V.

The start-up now lets go at a level set by R itself (spice/core/dref.spice): BV compares PBV (2 PB units, source
on VSTO) with 1.5 times PXC (2 PB units, source on X, under R's drop). R's drop is n VT ln 2 at the working point
and nothing at low current, so BV rises where PBK's current is ln 1.5 / ln 2 = 0.58 of I_B at that VSTO, corner
and temperature, and SU holds the bias up to that level on any ramp. PXC adds I_B/2 to R's current, so I_B is
n VT ln 2 / (1.5 R): two thirds of what it was, and the comparator's branches take 1.25 I_B: the core's drain at
D1 - 20 mV, ff 70 C, in a probe deck held 3 ms, is 23.4 nA at the 1.2 V strap (27.5 nA before) and 11.4 nA at
the 0.9 V strap (12.7 nA). MSU is L 8 (L 1 before): with L 1 the kick at the end of det's 50 mV/us ramp drove
the bias to some 100 times its level and VREF sagged 60 mV for 300 us as it decayed, so that D1 fired at 0.60 V
in one of 30 samples at sf 70 C.

F13 and the probe decks: at sf 0 C (30 samples) VREF comes within 5 mV of its value at D1's trip by 0.652-0.829
V (median 0.677 V; 0.654-0.679 V in the eight samples with D1 under 0.79 V, where it matters; the late ones are
samples with D1 at 0.83-0.97 V, where VREF creeps with VSTO at its DC slope of some 0.7 mV per 10 mV), VREF
exceeds that value by at most 15.3 mV (at 0.66 V in a sample whose D1 is 0.81 V; 2.6 mV in those under 0.79 V),
and VOK is within 20 mV of its DC value from 0.618-0.711 V; before, VREF stood at 0.74-0.89 V and overshot by up
to 202 mV. At ss 0 C: 0.641-0.820 V (median 0.667 V), at most 5.9 mV over, VOK from 0.610-0.621 V. D2 - D1 in
every sample: 51.4-123.4 mV over the ten points (300 samples); at sf 0 C 51.4-85.9 mV (4.8-82.2 mV before).

Open: at ss 70 C, D1 fires at 0.60 V in two of 30 samples (one before this change, on another sample): after
the start-up's kick at the end of the 50 mV/us ramp, the sink line NR stays above its DC level while PB
recovers, VREF sags some 60 mV for 300 us with VOK up, and DET1 rises at the start of the slow ramp (D2 - D1
at the 0.9 V strap is 200-250 mV in those samples, so the mismatch row holds, but D1 is wrong there). Sinks on NB (the loop's own
node, which decays with PB) removed it in nine probe runs but let VREF overshoot by up to 90 mV and widened D2 - D1 to 78-121 mV.

## Falling trips

D4: found at all ten points at both straps (0.706-0.829 V at the 0.9 V strap, 0.994-1.150 V at the 1.2 V
strap), D2's above D1's, the hysteresis 60-109 mV.

## Second stage: the draw near a trip (R18)

Near a trip on a slow ramp the first-stage node Z passes the second stage's threshold slowly, and an inverter there
conducts from VSTO for as long as Z stays in its transition. With W 0.42 L 2 on each side (MP2A LVT, MN2) the core
drew 107 nA at its peak before D1 and 172 nA before D2 (probe run T24: DC sweeps of VSTO over 1.05-1.36 V in
0.1 mV steps on the core's schematic, tt 27 C, 1.2 V strap; outside the repository), against 10-13 nA 20 mV under
each trip. At 0.3 V the pump's surplus at D2 after R_B is smaller: some 109 nA into VSTO at 1.26 V, of which R_B
takes 42 nA through the closed pass switch, so a stage that strong holds VSTO at D2 with Z mid-rail on 10 nF
(Design failures, core entry 45). The budget: the core may add at most some 40 nA over its idle draw near a trip.

An inverter's threshold is set by the ratio of its two sides and its crowbar current by their strength, so each
side is now W 0.42 L 12 (two L 6 in series): the ratio of the L 2 stage, a strength 6 times less. T26 (as T24, this
design): the core's peak draw 26.0 nA before D1 and 37.6 nA before D2 at tt 27 C (121 nA at ff 70 C, 586 nA with
L 2), the DC trips 1.145 V and 1.224 V (L 2: 1.146 V and 1.224 V). The cost is Z's load: 10.1 um2 of gate (some
85 fF) against 2.5 um2, so the first stage's slew on a decided Z falls and the lag grows: L 16 a side lagged so
far that VPSC passed 1.8 V in the typical hand-over at the 0.9 V strap (1.808 V, sign-off run S17), and a limit in place of the length (an LVT
PMOS on PB over MP2A) moves the threshold to Z near 0.5 V, where DET1 fired on a half-decided Z after fast ramps
(core entry 45, attempts 5 and 6). In sign-off run S19 the 10 nF hand-over at D2 closes the load after 354.6 ring
periods (0.9 V strap) and 729.6 (1.2 V strap), with 3000 allowed (row handover10n_d2).

MNV and MPV take BVB, dref's inverter after SU (MBBP, MBBN; the sizes of MSUP and MSUN), which swings rail to rail:
BV, the start-up comparator's output, stands at only 0.57-0.63 of VSTO in some 0 C samples (core entry 45).
