# Design failures

Each design failure met on the way: symptom, cause, fix (or "open"). Newest last within each section. Figures name
the bench or deck that made them; exploration decks lived in build/ (not committed).

## Benches

Figures in this section come from `signoff sim signoff/narkick.toml BENCH --corner C` runs of the bench and corner
named, on the commit that met the failure, and from the sign-off runs named in the README.

- **Detector figures lost between analyses.** Symptom: the det bench printed D1's trip but `d1r_0 equals
  what?` for the rest. Cause: each ngspice analysis makes a new plot, and a `meas` result lives in the plot
  that was current; the next .dc hid it. Fix: every figure that crosses analyses is kept as a shell variable
  (`set d1r_0 = $&d1r`) right after its measure.
- **A failed lag measure voided the trips.** Symptom: with a slow first-cut detector, signoff reported every
  det row "not measured". Cause: the 50 mV/us ramp ended 0.25 V above D1, DET1 had not risen, the measure
  failed, and a failed measure voids the run. Fix: the ramp runs 0.5 V past D1's start point (10 us), so a
  working detector always rises inside it; one that doesn't is a broken detector, which the void reports.
- **Arming measures voided a run that never closed a switch.** Symptom: a cold start that did not finish
  printed no vsto_max_v either. Cause: the arming and closure measures ran whether or not the run reached its
  event. Fix: they run only when it did; the peaks are measured in every run.
- **The ring-period count stayed at 0.** Symptom: the cold start ran its whole 2.5 ms and printed "after 0 ring
  periods" although the clock ran. Cause: the count node (a 1 F capacitor fed by |dV(CK)/dt|) had no DC path;
  the .dc sweep before the transient, with gmin at 1e-15 S, left the node's derivative state broken. Fix: 1e12 ohm
  from the count node to ground (a 1e12 s time constant).
- **VSTO jumped 0.27 V in one time step.** Symptom: the cold start at fs, 70 C, 0.4 V ended at 39 us with the
  load "closed" at VSTO = 0.55 V; VSTO, VCTL and VLOAD had jumped from 0.26 V to 0.53 V between two points 20 ns
  apart, 13 pC on 50 pF that nothing in the IP can deliver. The same deck without signoff's start-up file
  (ngbehavior=hsa) ran on to a normal hand-over. Cause: the trapezoidal rule accepted a wrong Newton solution on
  this marginal circuit (pA nodes, gmin 1e-15 S). Fix: gear integration for every run ([spice] options); the
  same case then hands over at 919 us and the typical cold start is unchanged (1066 us).
- **The drain bench read settling as drain.** Symptom: 46 nA at ff, 70 C, 1.2 V strap, falling from hold to
  hold (46, 35, 27 nA). Cause: holds of 60 ring periods (5 us at 12 MHz) against VPSC's 30 us settling through
  psc's 1.5 MOhm. Fix: holds of at least 40 us; the same case reads 5.4 nA.
- **A .dc sweep of the core gave trips 50-110 mV away from slow ramps.** Symptom: the 1.2 V-strap D1 trip read
  1.18 V from the .dc sweep at tt, 70 C, and 1.23-1.29 V from ramps of 0.3 to 30 V/s (converging to 1.23 V);
  falling trips came out above rising ones. Cause: the .dc solutions of two bistable detectors with pA nodes land
  in either state (core entry 5). Fix: trips come from ramps at the 10 nF rate (0.03 mV/us), in the det bench and
  in the core copy that sets the whole-IP benches' hold points; the .dc figures are printed beside them.

- **The det bench ran out of its minutes on the extracted core.** Symptom: `signoff sim signoff/narkick.toml det
  --corner tt` stopped at tt 0 C after its 3 minutes. Cause: its four .dc sweeps took about a minute each in the
  sign-off's simulator mode (ngbehavior=hsa: gmin stepping at each point of two bistable detectors), against half
  a second each in ngspice's default mode; the transients took seconds. Fix: no .dc sweep in the det bench (its
  solutions land in either state and were only shown; bench/block/core.sp prints the DC trips); the run takes
  about 10 s.
- **A stale pump netlist in a copy of the tree.** Symptom: a whole sign-off run in a copied tree simulated the
  previous pump (no RP) and printed "no such vector as v(xdut.xpump.pin)". Cause: the copy kept an older
  build/netlist/pump.spice whose time stamp was newer than the copied schematic's (rsync keeps times), so make did
  not rebuild it. Fix: sign-off runs go on a fresh clone (as CI does), never on a copy with an old build/.

- **A stop on a detector high ended the typical power run.** Symptom: with the pump deck stopping once DET1 or DET2
  was over half of VSTO after the force reached 1.0 V, the typical power run (tt 0.3 V 27 C) stopped at 49.7 us and
  printed no pin_uw, although run S2, which judges the detectors only over its 49 measured periods, met the row.
  Cause: a detector pulses high briefly after the force reaches 1.0 V at tt. Fix: the stop was taken out again
  (the deck is S2's); the pump runs at ss and sf 0 C, where a detector stays high and HALT stops the ring, run to
  the 20 ms stop inside the bench's 20 minutes. A step (time > 25 us) in that stop's B source had, before that,
  cut the time step and made the period count jump at tt 70 C: measurement aids stay smooth (tanh).
- **The hand-over started with the pass switch conducting.** Symptom: 11 of 40 hand-overs withheld in S2 (and 12
  on the core of entry 30), "a switch closed before arming", at ff 70 C and fs; S2's pending text blamed the core.
  Cause, read from the deck of the ff 70 C, 1.2 V strap run with VCTL, PG and VPSC written: from the operating point
  with VSTO forced, VPSC sits 0.1 V below VSTO, the pass switch conducts, and VCTL starts at 0.8 V; it decays
  through R_B C_B (30 us) and still stood at 11-66 % of VSTO when VSTO crossed D1 - 0.1 V. DET1 stayed low. Fix:
  the hand-over starts from the pumping state (VSTO held 40 ring periods and 40 us, VCTL and VLOAD at 0 V, VPSC at
  1.25 V): all 40 hand-overs closed (run S4).
- **The drain bench printed -1 nA where every hold was negative.** Symptom: the crossing run of the drain bench at
  ss 0 C, 0.6 V printed i_na = -1 with its three holds at -3.0, -3.5 and -2.8 nA (psc then pushes charge into VSTO
  from the VIN side). Cause: the largest hold started from -1. Fix: it starts from -1e30; every sign-off figure of S4
  was positive, so none moved.
- **A B source's expression took `{a + b}` without parentheses.** Symptom: the first plot bench of the pump curve (bench/plot/pump_iv.sp, since replaced by the model bench's pump holds) held
  VSTO at 1.5 V at every level and printed 34 nA at all 13 (tt 27 C). Cause: ngspice puts the value of `{s0 + 1 *
  np}` into a B source's expression as text, so `v(cnt) - {s0 + 1 * np}` read as `v(cnt) - s0 + np`. Fix: the
  parameters by name in parentheses, `(s0 + 1 * np)`. The benches' `time > {t1 + thold}` are safe: `>` binds looser
  than `+`.
- **`signoff sim` on a configuration without rows leaves spec/values.csv empty, and each call empties its folder.**
  Symptom: no figures for the plot runs in values.csv, and the corners of one bench run in two calls kept only the
  second's. Fix: doc/plots.py reads each run's run.log; `make plots` runs all of a bench's corners in one call.
- **The model's pump hold ended before its window at ff 70 C.** Symptom: `signoff sim bench/plots.toml pump_iv`
  (narkick.extract --pump) failed at ff 70 C with VSTO held at 0 V: 83 rising CK edges where periods 60..100 need
  101. Cause: the smooth period count (a tanh comparator of CK against VIN / 2, as on the whole-IP benches) counts
  CK's wiggles about VIN / 2 too: it reached 104 over 83 whole crossings (listed: pump_count). Gating the count
  until the TEG's rise ended, tried first, changed nothing. Fix: the pump and drain holds run 1.5 times the count
  they need; their windows were always taken from CK's crossings, so the tt figures do not move.
## Ring and pump

Each entry: symptom, cause, fix (or status). Figures come from `make -C /work/main block B=... WITH=...`
runs or from exploratory decks under build/block/ring-proto and build/block/pump-proto.

1. **CK did not swing into the pump (5-stage ring, FO4 taper).** CK moved 0..60 mV at tt 0.3 V.
   Cause: at 0.3 V the nfet_01v8_lvt gives 2.5 nA/um, so one FO4 buffer stage takes about half a ring
   half-period of a 5-stage ring; the deep stages never reached the rails. Fix: 9-stage ring, FO3 taper
   (20/60/180/600/2000 um NMOS), final driver sized to carry N_pump x Iout.

2. **Cross-coupled latch between the two buffer chains stuck one chain.** A small latch between a2 and b2
   (to align CK and CKB) distorted a2's duty cycle so much that a3 never rose above 0.17 V and CKB sat at 0.
   Fix: latch removed; chain b starts with a phase interpolator (two half inverters from n1, which lags
   NOT n0 by one ring stage, and from n8, which leads it by one stage, outputs tied).

3. **Pump gave ~0 nA at tt 0.3 V with skewed clocks.** With chains fed from n0 and n1 (one ring stage of
   skew) CK and CKB were both high or both low for a tenth of the period; both-high turns on both input
   NMOS of a stage (back to its input), both-low both output PMOS (back from its output). Fix: the
   interpolator of item 2; this is also why the clocks are complementary without non-overlap.

4. **Pump current-limited at tt 0.3 V; wider NMOS switches made it worse.** The cross-coupled input NMOS has
   only the stage gain (~0.2 V) as gate drive. 180 -> 350 um gave 106 -> 92 nA at 1.26 V (5 stages, 6 pF), and
   240 -> 400 um gave 120 -> 107 nA (8 pF): their gates load the flying nodes and cut the swing. Fix: 8 pF
   caps with 240 um switches (120 nA at 1.26 V, tt 0.3 V); more stages (6) did not help (108 nA).

5. **pfet_01v8_lvt corner spread: sf 0 C against fs 70 C.** Per um (L 0.35, 3 um fingers) the PMOS gives
   58 nA on at sf 0 C, 0.4 V, and leaks 153 nA at VGS = 0 at fs 70 C. Pump PMOS 15 um: sf 0 C 50 nA;
   90 um: fs 70 C 193 nA (leakage back from each stage output) and tt 0.3 V 88 nA. Chosen: 60 um
   (sf 0 C 217 nA, fs 70 C 793 nA). The ring and buffers are NMOS-heavy (15:1 in the ring) for the same reason.

6. **fs 0 C, 0.4 V: pump below the locked 200 nA (146 nA).** The CK low level stays at ~0.11 V there
   (ring bench: ck_lo_v = 0.109): the final driver NMOS (6 nA/um at fs 0 C) loses against the final PMOS's
   off current plus the recharge current of the pump. Tried: final PMOS 297 -> 198 um (fs 0 C 157 nA, sf 0 C
   163 nA: worse), driver 2000 -> 3200 um with a 1000 um pre-driver (sf 0 C 180 nA; at fs 0 C the probe run
   did not see CK cross 0.3 VIN), pump NMOS 240 -> 400 um (fs 0 C 84 nA). **Open.** Likely fixes: final
   PMOS gate overdriven above VIN in its off state (e.g. a driver stage on a pump node), or an NMOS-only
   final stage with a bootstrapped pull-up.

7. **Stretch 0.25 V at fs 0 C cannot oscillate with an L = 0.35 ring PMOS.** pfet_01v8_lvt (0.42 um) leaks
   21 nA at VGS = 0 while nfet_01v8_lvt (5 um) gives 0.27 nA on: no inverter can pull low. Open (stretch row).

8. **ngspice: "could not find a valid modelname" for W = 1680 nf = 240.** The kit's bins limit the
   instance width; large drivers are split with mult (e.g. 4 x 500 um, nf = 50).

9. **Bench: `destroy all` removed the step sizes computed in .control** (let vectors live in the old
   plot). They are now kept as variables (`set tsv = $&ts`).

10. **Block benches disagreed with the sign-off by 2-4x at fs.** The pump block bench gave 332 nA at fs 0 C and
    896 nA at fs 70 C where `signoff sim signoff/narkick.toml pump` gave 178 and 191 nA on the same netlists (an
    ammeter on the pump's output agreed with the low figure; the other drains were under 1 nA). Cause: `make block`
    ran ngspice without the sign-off's `ngbehavior=hsa`, in which pfet_01v8_lvt conducts up to 1.74x more (40.7
    against 23.4 uA at fs 70 C) and nfet_01v8_lvt about 8 % less. Fix: `make block` writes the sign-off's
    .spiceinit into each run folder (fs 0 C then reads 153 nA both ways). Entries 1-9 were met in the old mode.

11. **pump_out at fs, the fourth attempt (review R4).** The pump block bench showed CK high 81 % of the period and
    both clocks high 34 % of it, CK's low level 0.09 V against CKB's 0.006 V; the final drivers are identical, so
    the driver's ratio fight (entry 6) was not the cause. Cause: in the interpolator of chain b, where n1 and n8
    differ the 1 um PMOS beats the 10 um NMOS at every corner but sf, so it acts as NAND(n1, n8). Tried: chain b
    split from a1 (82 nA at fs 0 C, worse); chain b from n1 alone (70 nA into 1.26 V at tt); two rings locked in
    anti-phase by cross latches (< 1 % overlap: 197 nA at fs, 79 nA into 1.26 V at tt; the pump loses little while
    both clocks are high and much while both are low); chain PMOS halved (sf 0 C to about 0 nA); stacked final
    PMOS (sf 0 C from 201 to 84 nA). What worked: starving the ring's pull-downs (fs 0 C 153-169 nA), then halving
    the pump's output PMOS to 30 um, which leak back from each stage's output at fs: fs 0 C 231 nA, fs 70 C 527 nA
    (`signoff sim signoff/narkick.toml pump --corner fs --at temp=0`). Met at all 10 corner points.

12. **A series resistor at the pump's input does not keep PIN above VSS.** With RP = 300 kOhm at tt 0.6 V, PIN fell
    to -1.03 V and 4.8 uA flowed. Cause: nothing clamps PIN, and a clamp to VSS would feed the pump around RP.
    Status: RP = 550 kOhm gives 2.3-2.5 uA at 0.6 V (46-50 mV/us on 50 pF); PIN sits about 1.0 V under VSS at 0.6 V
    (-1.5 V at worst), which the first stage's p-well in deep n-well takes as reverse bias; the first-stage flying
    caps see at most 1.49 V.

13. **The NB clamp stopped the ring at fs 70 C.** With MNB at 20 um, NB fell to 0.29 V at fs 70 C 0.4 V (the clamp
    falls about 2 mV/K); the starved pull-downs lost to the ring PMOS's 153 nA leakage and the ring did not start
    within 20 ms. Fix: MNB at 10 um (the ring then runs at 2.6 MHz there). Consequence: f_ck at ff 70 C 0.6 V
    cannot go under about 5 MHz with this ring (6.3 MHz); the strength ratio 0.6 V over 0.3 V at tt is 17x in pump
    current and 18x in f_ck, above the 10x aim; the slope on 50 pF stays within 50 mV/us.

14. **A mirror or replica of the pass device cannot hold the pump's current (feed, hand design on device sweeps).**
    To pass the pump's 330 nA at sf 0 C, 0.4 V with its gate at VSS and about 0.1 V across it, the feed's pass PMOS
    must be pfet_01v8_lvt at L = 0.35 (3.9 nA/um at Vsg 0.35 V; 0.34 at L = 1, 0.10 at L = 4; pfet_01v8 0.13 at
    L = 0.15). At L = 0.35 its current grows 2.4-4.5x from Vsd 0.3 V to 2.0 V (PIN lies 2 V under VIN at 0.6 V), so a
    mirror or a replica copied at a low Vsd is off by that factor at 0.6 V, and a cascode with its gate at VSS needs
    0.1-0.45 V (the PMOS corner spread) that 0.4 V does not leave. A resistor (RP, or 4.2 MOhm) cannot limit: its
    current follows VIN - PIN. Fix: sense the real current in series (RS in MPO's source) and compare its drop with a
    PTAT threshold (the pair MPA/MPB, ratio 8): MPO's DIBL lies inside the loop. The floor is MPO's own leakage with
    FG at VIN (fs 70 C: about 0.9 uA at 0.6 V, RS's drop as reverse Vgs).

15. **With its input limited in current the pump fell into a 45 us relaxation cycle at sf 0 C, 0.6 V (attempt 1).** The
    feed of entry 14 without CP, RS 23 um, on a copy of the pump block bench with later windows (CK periods 300-380):
    sf 0 C 0.6 V read 709 and 516 nA in consecutive windows, and the output low-passed over 5 us swung 50-1000 nA
    every 45 us while the feed held 488 nA. An ideal 488 nA source and a 4.2 MOhm resistor in place of the feed gave the
    same cycle; ideal complementary clocks did not: the ring's drivers and the pump's stages trade charge once the
    input is stiff in current. Fix: CP, 5 pF of MIM from PIN to VSS (no DC path; it holds the 0.25 pC that the first
    stage draws each period): 441 nA in both windows (10 and 15 pF: the same). RS 23 -> 25.5 um with it (fs 0 C: 594 ->
    528 nA at 0.6 V, 2.30 -> 2.02 times its 0.4 V output).

16. **At tt and ff 0 C, 0.6 V the pump still delivers in bursts (open; with RP too).** Low-passed output at tt 0 C,
    0.6 V: 1-2 uA bursts every 30-60 us and near zero between, at a steady 477 nA feed; CP 5 or 15 pF, or an ideal source
    of 0.8 or 1.2 uA, alike; with RP (2.6 uA) the output wandered 1.3-3.4 uA in 10 us windows. With ideal clocks of the
    ring's 38 % duty (both low 24 % of the period) the pump bursts; with ideal complementary 50 % clocks it is steady.
    Cause: the clocks' both-low time (the output PMOS conduct back, entry 11), which is the ring's. The long-run mean is
    the feed's current (the flying caps pass no DC); a 49-period window reads part of a cycle. Still so with the
    feed as committed (RS 25.5 um, CP 5 pF), in 5 us windows of the integrated output: tt 0 C, 0.6 V -757 to 1371 nA
    (9 of 32 windows under 100 nA, mean 482 nA; build/pf/tw-tt0-06), ff 0 C, 0.6 V -262 to 1058 nA (mean 587 nA;
    build/pf/tw-ff0-06). The means stay at the feed's limit; the cure is the ring's (its both-low time).

17. **The pump bench's iout_na at 0.6 V is not the pump's net output (found with the limited feed; bench not changed).**
    In one run of the sign-off deck at ss 0 C, 0.6 V, the bench's `meas avg i(vforce)` over CK periods 400-449 read
    255.9 nA, while a 1 F integrator of the same i(vforce) solved with the circuit read 415.1 nA and the feed's drop on
    RS gave 415 nA (89.9 mV on 0.217 MOhm). With method=gear the averaged samples of a current that swings uA each
    clock period miss a part of the net charge; the block bench (trapezoidal) agreed with the feed. Figures of the
    limited feed at 0.6 V therefore come from the integrator (verify copies of the sign-off decks, build/so/ in the
    worktree), over CK periods 400-900. The bench's counter also failed once: at ss 70 C, 0.4 V, v(cnt) jumped from 281
    to 434 in one time step on a falling edge of CK (`abs(ddt(...))` of the smooth comparator), so tck1 and tck2 fell
    2.3 ns apart and iout_na was not measured (build/so/glitch-ss70). It is not one bad step: a copy run to 701 us
    without the count's stop (build/pf/tw-ss70-04) counted 8570 for 701 rising edges of CK (1225 in one step), where
    the circuit delivers 452-463 nA in four windows from 200 to 700 us (the bench's own average over 400-700 us:
    442.5 nA). With the schematic core (`--schematic`) the same point read 513 nA over a 2.0 us window (f_ck printed
    24.8 MHz), and ff 70 C, 0.4 V read 411 nA over 1.4 us (34.5 MHz) where the circuit holds 690-708 nA from 100 to
    300 us at CK 3.17 MHz (build/pf/tw-ff70-04). pump_out is met by the circuit at both points, but the bench reads it
    there over a broken window or not at all, as the step sizes fall; with RP the count held at ss 70 C (S5). Both want
    a bench change (an edge counter with hysteresis; an integrated charge in place of the averaged current); open.

18. **The current-limited feed made the 0.6 V whole-IP runs 4 times slower, past the benches' minutes (reverted).**
    In the first sign-off run with the feed of entries 14-17 (a clean clone of commit 997a3d4, stopped), the cold
    starts at 0.6 V took 443-848 s of wall time against about 100 s with RP, and four of the ten (ff 0 and 70 C,
    sf and tt 70 C) passed the cold-start bench's 15 minutes, as did hand-overs at 0.6 V (515-886 s where they
    finished): the locked rows coldstart_corners and handover_corners would go unmeasured. Cause: the cold start
    now runs some 190-380 us at 0.6 V (the feed holds 0.4-0.8 uA) against 52-130 us with RP, at 2-3 MHz, and the
    feed's loop (CG, CP, the pump's bursts of entry 16) takes small steps. Fix: none in this design; RP stays in
    xschem/pump.sch, the feed stays on branch pump-feed, and the 3x limit of the issue is listed (pump_limit).

19. **With the fourth core the typical cold start and hand-over never closed the load switch (RP; fixed).** In the
    sign-off run on a clean clone of commit fa82058 (stopped) the cold start at tt, 27 C, 0.3 V passed D1 at 695 us
    (VSTO 1.314 V, the pump's ceiling), and with the boost controller's 30 MOhm on after the pass switch VSTO
    settled at 1.233-1.240 V, at D2's slow-ramp trip (1.234 V) and under D2 plus its lag: DET2 stayed low to 2.5 ms.
    Cause: the fourth core's D2 - D1 is 77 mV at 27 C (the third core's 50-60 mV), and RP holds the pump's ceiling
    at 0.3 V. Attempt: RP 450 kOhm (78.75 um): the deck of that run with RP changed closed the load at 781 us (pass
    at 689 us, VSTO 1.324 V at most), but in the next sign-off run (a clean clone of commit 9a46b29, stopped) the
    typical hand-over at the 1.2 V strap (handover_typ) did not: VSTO peaked at 1.283 V with R_B on and DET2 stayed
    low to 1.5 ms. Fix: RP 400 kOhm (70 um): that hand-over's deck closed the load at 396.4 us (350 kOhm: 387.8 us;
    VSTO 1.285-1.287 V at most: the margin over D2's trip with its lag at the ceiling is small), the cold start's at
    771 us. The pump's current at 0.6 V grows with it (pump_limit). Read again (core entry 45): the stall at D2's
    trip is the detectors' second stage taking the pump's surplus as VSTO nears D2, not the pump's ceiling alone.

## psc and sw

Each entry: symptom, cause, fix. Figures come from exploration decks in build/block/psc-explore/ (plain ngspice,
same kit models) or from the block benches, whose commands are given.

### psc

1. **A diode clamp could not hold VPSC - VSTO across the clock range.**
   Symptom: doubler with 50-200 fF flying caps and one diode clamp (pfet_01v8_lvt 0.42/1 .. 0.42/8): 0.23-0.26 V
   at tt 0.3 V 1 MHz but 0.41-0.51 V at ff 70 C 0.6 V 300 MHz and 0.52-0.57 V at ss 0 C 0.6 V 300 MHz.
   Cause: with no series limit the pump's output conductance is 2 C f, which varies 300x from 1 to 300 MHz (and the
   open level from 0.28 to 0.57 V). A subthreshold clamp gains only one decade per ~85 mV, so no clamp size leaks
   little enough at tt 0.26 V and sinks the ff pump at 0.35 V.
   Fix: RS, 1.5 MOhm (res_xhigh_po_0p35, L = 262 um), in series with the output. The pump can then push at most
   about (open level - VPSC)/RS at any rate; RS C1 = 0.3 us stays under half a period at 1 MHz.

2. **PMOS clamp leaked at fast-P, hot corners.**
   Symptom: clamp pfet_01v8_lvt 0.42/1.5 with RS: VPSC - VSTO 0.21 V at fs 70 C 0.4 V 1 MHz, 0.25 V at fs 0 C.
   Cause: pfet_01v8_lvt at fs is far faster than at tt (71 nA at |Vgs| = 0.21 V, fs 70 C, W/L = 0.42/1, against
   1.9 nA at 0.26 V, tt 27 C).
   Fix: the clamp is nfet_01v8_lvt 2/0.5, diode-connected, p-well on VSTO in deep n-well. NMOS LVT spreads less over
   sf/fs; the same sweep gave 0.25-0.37 V over tt, ff, ss, sf, fs at 0.4-0.6 V.

3. **Recharge NMOS too weak at fs 0 C, too wide at tt.**
   Symptom: MN1/MN2 at W = 1-2 um: N1 came back only to VSTO - 0.14 V in half a 1 MHz period at fs 0 C 0.4 V, and
   VPSC - VSTO was 0.21 V there. At W = 20 um the tt figure fell from 0.274 V to 0.23 V.
   Cause: nfet_01v8_lvt at fs 0 C, VGS 0.38 V gives a few nA/um. The junction capacitance of a wide device divides
   the swing on N1 (alpha = C1/(C1 + Cp)).
   Fix: W = 5 um (W = 5 also gives about twice the current per um of narrow devices).

4. **Large ripple on VPSC biased the clamp.**
   Symptom: 0.12 V of ripple on VPSC with only the 50 fF load at fs 0 C 1 MHz. The clamp carried 14-24 nA on the
   peaks and the mean fell.
   Fix: CD, a MIM cap of ~400 fF (14 x 14 um) from VPSC to VSTO. It also makes VPSC follow steps on VSTO. The
   resistor's body terminal (~30 fF of poly-to-well capacitance) goes to VSTO for the same reason.

5. **VPSC lags VSTO on a ramp when no clock runs (not fixed: listed).**
   Symptom: `make -C /work/main block B=psc CORNER=tt TEMP=27 VDD=0.3` prints vpsc_noclk_min_mv = -402
   (-237 to -485 over the corners). VSTO is ramped 0 -> 1.2 V in 200 us with CK = CKB = 0.
   Cause: C1 and C2 tie N1 and N2 to the stopped clocks, i.e. to VSS. N1 and N2 stay low, so the cross-coupled
   MN1/MN2 have VGS < 0 and stay off, and MP1/MP2 conduct from VPX down to N1/N2 until the n+/p-well junctions on
   VSTO forward-bias at about 0.4 V. A larger CD (200 -> 400 fF) changed -405 mV to -402 mV.
   Status: with the clock running the same ramp (in 20 us) gives vpsc_ramp_min_mv = -3 .. -10 mV at every corner.
   In the IP, VSTO rises only while the ring clocks the pump. A hold or a droop with the clock stopped
   keeps VPSC >= VSTO through the clamp's VGS = 0 path and CD. The case needs a clock-independent pull-up of
   N1/N2 to VSTO that does not load the pump; none was designed.

6. **Bench at 300 MHz and 0.3 V was not settled.**
   Symptom: i_vsto_na = 6-7.6 nA at tt 0.3 V 300 MHz, and the mean of VPSC kept creeping.
   Cause: MN1/MN2 at VGS = 0.28 V need ~0.3 us to refill N1. At 300 MHz that is 100 periods, so the mean of
   N1 drifts and C1 carries a net current. A 0.3 V ring does not run at 300 MHz.
   Fix (bench): the fast clock follows the supply (300 MHz at VIN >= 0.55 V, 30 MHz at 0.35-0.55 V, 3 MHz below).
   The bench prints the drift between consecutive windows.

### sw

7. **pfet_01v8_lvt at L = 0.35 um leaks far more than expected when off.**
   Symptom: first cut (load switch 1/0.35 with its gate at VSTO, HALT inverter 0.42/0.35): 2.48 nA into VLOAD at
   tt 27 C; the bench printed i_drain_na = 5.0 nA at tt.
   Cause: at VGS = 0, |VDS| = 1.25 V: 2.5 nA/um at tt 27 C, 185 nA/um at ff 70 C and 428 nA/um at fs 70 C for
   L = 0.35. At L = 1 the figures are 22 pA/um, 2.7 nA/um and 9.0 nA/um. The 18 pA/um in the project facts does
   not hold for L = 0.35.
   Fix: both switches are 6/0.7 with their open gates at VPSC (super cut-off). The load gate now comes from a second
   level shifter (LS2). HALT's PMOS takes its gate from LG (at VPSC while open). PMOS left at VGS = 0 with DETs low
   (MPB, MPD) are 0.42/4. Result: i_vload_na <= 0.025 nA and i_drain_na <= 1.04 nA at every corner up to 70 C.

8. **Drain figure read before VPSC had settled.**
   Symptom: i_drain_na = 5.26 nA at fs 0 C 0.4 V, which fell to 0.085 nA when the run was 80 us long.
   Cause: VPSC settles in ~30 us at 30 MHz. Charging the gate and well capacitances of the level shifters and of
   CL from VSTO looked like drain.
   Fix (bench): run A lasts max(50 us, 40 us + 400 periods), and i_drain_drift_na is printed.

9. **Too fast a power-up ramp opened the pass switch.**
   Symptom: VSTO 0 -> 1.25 V in 2 us with a 3 MHz clock at tt: the pass gate fell 184 mV below VSTO and VCTL rose to
   0.5 V (open ratio 0.4).
   Cause: VPSC follows VSTO through CD (divided by the gate and well capacitances to VSS) and through RS. It cannot
   follow 0.6 V/us, 30x the slew the tt pump can give 50 pF.
   Fix (bench): the ramp is 10 us (pg_min_fast_mv, a stress figure: -69 mV at tt 3 MHz, -44 mV at ss 0 C,
   -39 mV at sf 0 C, > -6 mV elsewhere). The 20 us ramp at 1 MHz (pg_min_mv) gives -5 .. -31 mV. The tt stress
   figure misses -50 mV and is listed in the report.

10. **Load closing in a race with the pass switch; then a deadlock at fs 0 C.**
    Symptom: with LG pulled down by DET1 AND DET2 directly, the load closed only 7-30 ns after the pass switch when
    DET2 was high first (the order was a race). Gating LS2's pull-down with PGB instead deadlocked at fs 0 C,
    VSTO = 0.75 V: VPSC fell to 0.47 V, LG stuck at 0.44 V, and the load never closed.
    Cause: PGB is in the VPSC domain. The crowbar through the ratioed LS2 pulled the weak VPSC (1.5 MOhm source)
    down, and that weakened the NMOS gated by PGB.
    Fix: PCL = NOT PG, an inverter on VSTO, skewed so that it rises only once PG is near VSS. It gates LS2's
    pull-down in series with DET2. The load now closes causally after the pass gate is down, and its pull-down
    does not sag with VPSC.

## Core (D1, D2, range select)

The first cut (entries 1-9) was the core of sign-off run S1; the third design (entries 20-31) is the core in xschem/
now, with entry 30's tail and mirror capacitor. The second design (entries 10-19: a shared reference node R
from an off-current-biased stack, sense devices with their gates on VSTO) met its DC and mismatch targets but fired
early on every VSTO ramp from 0 V, since R settles in milliseconds at 0 C; it was not taken into the IP.

Each entry: symptom, cause, fix (or "open" if the first cut still has it). Figures come from ngspice 45
runs of raw exploration decks (build/block/core-scratch/) and of bench/block/core.sp (`make block B=core ...`).

### 1. An all-NMOS stack gives 0.05-0.25 V per device
- Symptom: an nfet_01v8_lvt zero-Vgs top device over a stack of diode-connected nfet_01v8 settles at
  0.05-0.25 V per stacked device (tt, 0-70 C); 0.9 V needs 4-14 devices, and a trip that is N times one
  device's voltage carries N times its mismatch and its temperature coefficient.
- Cause: at the zero-Vgs current of an LVT device, an nfet_01v8 diode sits only (Vt difference, about 0.13 V)
  plus n Vt ln(size ratio) above zero.
- Fix: the trip is taken as N times one NMOS comparison (sense nfet_01v8 MS against the LVT top device MT) at
  a tap X = VSTO/N of a divider of identical PMOS diodes (rsel). The divider only sets a ratio, which does not
  depend on the PMOS corner; the comparison that moves with process is NMOS against NMOS.

### 2. A PMOS stack does not track over corners
- Symptom: pfet_01v8_lvt top over pfet_01v8 diodes gives 0.4-0.8 V per device, but moves +/- 75 mV per
  device between ss/sf and ff/fs at 27 C (+/- 150 mV for a stack of two).
- Cause: the pfet_01v8 and pfet_01v8_lvt Vt shift by different amounts at the PMOS corners.
- Fix: not used for the trip (see 1).

### 3. Temperature coefficient of the comparison
- Symptom: with a long sense device (L = 4-8 um) the trip rose 26 % from 0 to 70 C (pure n Vt ln ratio).
- Cause: a large W/L ratio between top and sense devices makes the comparison PTAT.
- Fix: MS at L = 0.25 um against MT at L = 0.5..1 um: the comparison voltage is about 0.13-0.15 V and flat
  within +/- 3 % over corners and 0-70 C (scan in build/block/core-scratch/scan2.py).

### 4. ngspice's default gmin breaks the detector at cold corners
- Symptom: with gmin = 1e-12 S, DET1 and DET2 go high at VSTO = 0.34 V in the .dc sweep at ss, 0 C
  (build/block/core-gmin12-ss-0); at tt 27 C the trip moves by -9 mV and the drain reads 0.47 nA instead of 0.13 nA.
- Cause: gmin adds 1 pA per volt across every junction, as large as the 0.1-10 pA currents at 0 C.
- Fix: bench/block/core.sp sets `.options gmin=1e-14 abstol=1e-15`. Every deck that holds the core (the whole-IP
  benches too) needs the same options; signoff/narkick.toml carries them ([spice] options).

### 5. One .dc sweep over two bistable detectors loses state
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

### 6. Sense node Z falls gradually (low gain)
- Symptom: Z falls over 100-150 mV of VSTO; with an inverter on Z the core drew 27 nA at ff 70 C, 1.2 V strap,
  at D1 - 20 mV (crowbar with Z at mid-rail).
- Cause: the trip is referred to X = VSTO/6..8, so the sense current changes e-fold only every N n Vt
  (about 200-300 mV of VSTO), while MT's drain-induced barrier lowering raises its current as Z falls.
- Fix (partial): a cascode MC (gate on VSTO) on MS, and a current-bounded second stage (MP2 against a zero-Vgs
  pull-down MK2) instead of an inverter on Z: drain now 3.6 nA at ff 70 C, 4.2 nA at fs 70 C. Open: the gain
  itself, which sets lag (7) and the state trouble in (5).

### 7. Lag is 200-300 mV at both ramp rates (open)
- Symptom: d1_lag_mv (50 mV/us) and d1_lag_slow_mv (0.5 mV/us) are 165-303 mV at every corner; at most
  cold corners DET1 does not rise before VSTO reaches 1.45 V.
- Cause: MT's zero-Vgs current (about 50 pA at tt 27 C, a few pA at 0 C, bounded by the drain row at ff 70 C)
  must pull Z's 20-30 fF down by about 0.4 V, and the overdrive grows only e-fold per N n Vt of VSTO.
- Fix: open. Options: sense at a larger fraction of VSTO (N = 2-3, needs a larger and temperature-flat
  comparison voltage), a smaller Z swing (second stage nearer VSTO, needs a PMOS that leaks less than MK2 at every
  corner), regeneration that starts before DET rises.

### 8. LVT second-stage PMOS holds Y at mid-rail at power-up
- Symptom: with MP2 = pfet_01v8_lvt, DET1 and DET2 went high at VSTO = 0.14-0.44 V (.dc, every corner).
- Cause: MP2's zero-Vgs leakage (pfet_01v8_lvt, about 18 pA/um at 27 C) exceeds MK2's off-current.
- Fix: MP2 = pfet_01v8 (regular Vt) W = 0.42 L = 1, MK2 = nfet_01v8_lvt W = 2 L = 0.5.

### 9. DET1 fires early on the 50 mV/us ramp at sf (open)
- Symptom: at sf 0 C and sf 27 C (1.2 V strap) DET1 rises at VSTO = 0.85 V and 0.78 V on the 50 mV/us ramp
  (d1_lag_mv = -398 and -486 mV), far below the static trip (1.25-1.27 V).
- Cause: MT's pA pull-up cannot hold Z at VSTO while VSTO ramps at 50 mV/us; Z lags far enough that MP2 turns on.
- Fix: open. A coupling capacitor from VSTO to Z (kit MIM, about 20 fF) would make Z follow the ramp at the
  cost of more lag.

# Second design (shared reference R, source-referenced sense): design failures met

Figures from ngspice 45: exploration decks in build/block/core2-scratch/ (py/*.py, kit models trimmed to the four
devices used, same parameters), and bench/block/core.sp in build/block/core2-<corner>-<temp>[-s<seed>]/.

### 10. ngspice does not converge at 0 C with abstol = 1e-16
- Symptom: .dc sweeps stopped at VSTO = 0.12 V at tt 0 C ("timestep too small", gmin and source stepping failed).
- Cause: abstol below the fA level of the leakage currents at 0 C.
- Fix: `.options gmin=1e-15 abstol=1e-15` (bench/block/core.sp). The whole-IP decks need the same two options.

### 11. "set rndseed" does not seed the kit's mismatch draws
- Symptom: the same rndseed (in .spiceinit or in .control) gave different agauss values run to run (two runs of a
  one-line agauss deck: -0.46 and -1.44); the first cut's 30 "seeded" mismatch runs were not reproducible.
- Cause: ngspice 45 draws .param agauss at parse time, not from rndseed.
- Fix: the bench runs `setseed N` then `reset` at the top of .control (N from `set mcseed=N` in the run folder's
  .spiceinit); the same N then gives the same draw (checked: -0.687866 twice for N = 5), and both straps use it.

### 12. PTAT trips with a long sense device and a wide-ratio stack
- Symptom: MS = 4 x W 0.42 L 8 against I_z of 50 um LVT, stack W 20 L 0.5 under MT 200 um: D1 0.66 (ss 0 C) to 0.89 V
  (ff 70 C), +2 to +3 mV/K.
- Cause: every W/L ratio between the LVT current source and the nfet_01v8 it biases adds n Vt ln(ratio), PTAT.
- Fix: build both R and u_s from "flat units": nfet_01v8 W = 5 L = 0.18 diodes under MT 7.5/0.5 per unit (R of 4 or 5
  units within +/- 6 mV over tt/ss/ff/sf/fs and 0-70 C, py/rscan2.py) and MS W = 5 L = 0.25 against about 6 um of LVT per
  unit (u_s within +/- 3-13 mV, py/us2.py). W = 5 sits at the kit's W bin edge (5-7 um); the flatness belongs to that bin.

### 13. nf > 1 moves a device into another model bin
- Symptom: R of the flat stack (0.70 V +/- 6 mV as separate W = 5 devices) spread to 0.61-0.78 V over corners when
  the same width was drawn as one device with nf = 16 (W = 80).
- Cause: the kit's models bin on the instance W (W = 80), not on W/nf (checked: W = 10 nf = 2 equals W = 10 nf = 1).
- Fix: parallel copies with mult (m =) of the W = 5 device; matched pairs stay separate instances.

### 14. A PMOS-LVT current mirror for I_z
- Symptom: with pfet_01v8_lvt W 0.42 L 20 mirrors, D2 - D1 went to 180-210 mV at fs; with regular pfet_01v8 mirrors the
  DC was right but DET1 fired at 0.45-0.5 V on a 1 ms ramp at tt 27 C and ff 70 C.
- Cause: at fs 0 C the PMOS zero-Vgs leak (0.85 pA) exceeds I_z (about 1 pA), so the mirror no longer mirrors; with
  regular PMOS the mirror gate node P sits on large Cgs to VSTO and follows VSTO up a ramp, so the mirror turns off
  and Z loses its pull-up.
- Fix: back to the first cut's MZ (zero-Vgs nfet_01v8_lvt, gate = source = body = Z): no bias node, Z coupled to VSTO.

### 15. R-domain inverters and the cross-coupled level shifter
- Symptom: inverters powered from VSTO to R dumped PMOS-LVT leakage into R (0.6 nA per device at fs 70 C against I_b
  0.7 nA): D2 - D1 = 124-227 mV at fs; the PMOS-input level shifter with current-limited latch did not flip in the
  first .dc at tt 27 C (A stayed at 0.90 V with VSTO = 1.2 V), and from the measured device currents (pfet_01v8_lvt
  on at Vsg 0.4 V at sf 70 C against its zero-Vgs leak at fs 70 C) the sizing window was about a factor of 2.
- Cause: leakage of one polarity against currents of the other polarity spans a factor 1e3-1e5 over corners.
- Fix: no R domain at all. Z drives PA (pfet_01v8_lvt) against a sink NL that mirrors 8x the zero-Vgs leak of the same
  PMOS (MLR -> MND -> NL): PMOS against PMOS, so A rises when Z is about 2 n Vt below VSTO at every corner.

### 16. Hysteresis switch too weak with its body on VSS
- Symptom: hysteresis 5-47 mV (5 mV at fs 70 C) with an nfet_01v8_lvt switch gated by A.
- Cause: source at H ~ R (0.65-0.9 V), body at VSS: Vth + body effect above the 0.27 V of gate drive.
- Fix: regular pfet_01v8 switch (source Z, gate AB): off with no leak before the trip, on with Vsg ~ R after it.

### 17. Output at VSTO < 0.35 V
- Symptom: in the .dc sweep from 0.2 V, DET read 0.27 V at VSTO = 0.3 V (crossing VSTO/2).
- Cause: regular-Vt buffer inverters do not switch below their thresholds.
- Fix: LVT pull-up in the first inverter (PB1) and LVT pull-down at the output (NO).

### 18. .dc sweep lands D2 in its upper state when D1 snaps (second design)
- Symptom: D2 - D1 = 0 or negative in .dc at several corners with D2 - D1 = 60-80 mV and hysteresis 50-70 mV.
- Cause: D2's falling trip lay below D1's rising trip, so when Newton restarts at D1's fold both D2 states are valid.
- Fix: D2 - D1 raised to 94-132 mV (I_z of D2 = 4 x MZ with MS2 = 1 unit against MS1 = 2 units, k = 8) while hysteresis
  stays 53-71 mV; bench prints d2f_minus_d1r_min_mv (the margin, 39-61 mV at corners, >= 17 mV in all 120 draws). Cost:
  D2 - D1 is above the 60 mV aim.

### 19. The shared reference R cannot follow VSTO ramps (open, the main miss)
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

# Third design (compensated divider, shared comparison, cascode split): design failures met

The design in xschem/ now (core, rsel, dref, det1, det2). Figures from `signoff sim signoff/narkick.toml det
--corner C --at temp=T --samples 0` in a copy of the tree, from bench/block/core.sp, and from characterisation decks
of the devices alone (build/, not committed).

### 20. The flavour difference depends on device geometry
- Symptom: the nfet_01v8 less nfet_01v8_lvt Vgs at equal current moved 25-40 mV per decade of current at W 2 L 4
  (slopes n = 1.19 against 1.48); W 2 L 1 (another W bin) drifted too.
- Cause: the kit's bins: the two flavours' subthreshold slopes differ by geometry.
- Fix: W 1 L 1 units for the comparison pair: 80-92 mV over corners, 0-70 C and 10 pA-1 nA.

### 21. The comparison collapses near the LVT off-current floor (open)
- Symptom: at 8 pA a W 8.4 L 3 LVT diode sits at 5-30 mV of Vgs at 70 C and the flavour difference drops from
  140 mV to 42-65 mV; in the core the .dc trips lie 80-130 mV below the slow-ramp trips, and DET1 fires during a
  1 ms hold at D1 - 20 mV at fs 70 C, tt 27 C and ss 0 C (bench/block/core.sp).
- Cause: at DC the pair runs only about twice MP2's own off-current.
- Tried: the pair biased as a multiple of its own off-current (MP2 2 units, MS1 2 units): DC trip 0.80 V against a
  ramp trip of 0.88 V at tt 0 C, and fs 0 C still fired at 0.62 V. Open.

### 22. PMOS LVT mirrors leak at fs 70 C
- Symptom: the reference mirror stopped mirroring at fs 70 C.
- Cause: pfet_01v8_lvt's off-current (nA/um) exceeds the pA-nA comparison currents.
- Fix: regular pfet_01v8 mirrors (MPM, MPZ, MPH); cost: 0.45-0.55 V of Vsg at pA (entry 24).

### 23. Gate loads pulled the compensated divider's taps down on ramps
- Symptom: with 200 fF across each divider element, gates hung on the taps pulled them 5-35 % low at 50 mV/us.
- Fix (partial): the pair's bodies on S, so their gate capacitance rides on S. Open: the cascode gates on N4, and S
  jumping when the tail current steps.

### 24. No headroom at the bottom of the range (open)
- Symptom: D1 at the 0.9 V strap 0.611 V at fs 0 C (the row is 0.75-1.05 V).
- Cause: at VSTO near 0.6 V the reference branch has under 0.1 V of PM - S, and its mirror node settles at pA.
- Tried: a stronger second stage (MP3 W 2 L 0.25): 6 of 10 corner points fired at 0.6 V; not kept. Open.

### 25. A cascode split without a dump device latched
- Symptom: D1's collapse held C low, and the detectors fell only at 0.07-0.3 V; a split on the reference side made
  D2 fire with D1.
- Fix: the split on the sense side, with MK0 taking 3 of 6 parts to VSTO.

### 26. A ramp-proportional bias takes about 0.3 V of VSTO to establish (open)
- Symptom: at ss and fs 70 C the detectors fire 55-185 mV early on the 50 mV/us ramp from 0 V (pwrup_ratio 0.946);
  the lag at 50 mV/us is 32-336 mV.
- Cause: the C dV/dt part of the tail (CB into a mirror, 40 nA at 50 mV/us) starts from nothing when the ramp starts.
- Fix: open.

### 27. Mismatch of D2 - D1 (open)
- Symptom: 21-200 mV over 27 of 30 samples at tt 0 C (`--samples 30`); one sample's D2 never switched.
- Cause: the 1 um2 PMOS mirror units (W 2 L 0.5) and the W 0.42 L 1 cascodes dominate.
- Tried: mirror units W 4 L 1 and cascodes W 0.84 L 2 (4x the area, same W/L): every trip fell to 0.63-0.75 V at
  tt 0 C (D2 - D1 1-40 mV), the longer devices' subthreshold slope and Vsg moving the comparison; not kept. Open:
  larger units need the comparison re-centred with them.
- Attempt (fourth design, S6's 4 samples under 30 mV at sf 0 C, 0.9 V strap): a hold of 500 us at 0.6 V before
  det's slow ramp in place of 50 us, on the supposition that the core's bias still settled (t_settle_09 some
  260 us there). `signoff sim signoff/narkick.toml det --corner sf --at temp=0 --samples 0` with either hold on commit
  7073a12's circuits: D1 0.83015 against 0.83027 V, D2 0.90016 against 0.90033 V at the 0.9 V strap, D2 - D1
  70.01 against 70.06 mV. The slow ramp takes 8 ms from 0.6 V to D1, so the bias has long settled: the supposition
  was wrong and the hold stays 50 us.
- Cause found (fourth design, sf 0 C, 0.9 V strap): the core's reference comes up inside D1's range there. A probe
  deck (det's rising ramp at the 0.9 V strap, VREF, VOK, G4 and LD read at VSTO 0.65-0.90 V; `signoff sim` at sf
  0 C with `--samples 30`, extracted core, commit 7073a12, not committed) shows VREF and VOK standing only at VSTO
  0.70-0.80 V, VREF overshooting to 0.37-0.51 V as they come up and settling to 0.27-0.35 V. In the four samples
  under 30 mV (6, 1, 28, 20) they come up at 0.75-0.80 V, and D1 and D2 fire while VREF falls from its overshoot:
  sample 6 D1 0.9056, D2 0.9185 V (its D1 at the 1.2 V strap, 1.1152 V, scales to some 0.80 V). In samples whose
  reference stands by 0.70-0.75 V (16, 23, 4) D2 - D1 is 75-78 mV. Nominal sf 0 C D1 0.830 V lies 30-130 mV over
  the point where the reference stands. Open: the reference's fourth cell (G4 = VREF + Vgs of L4, fed by FS4 from
  VSTO) and VOK (L4's current through MLD) need VSTO of some 0.75 V at sf 0 C; the core must stand fully by the
  0.9 V strap's lowest trip, 0.75 V, in every sample (fewer stacked cells, or a start-up that ends lower).

### 28. The falling-trip measure can read a power-up blip
- Symptom: `fall=1` caught a blip under 0.2 V as a falling trip (0.07 V at ff 70 C, in a version without the DET
  pull-down).
- Fix: bench/det.sp takes falling trips only after a hold with both detectors high; bench/block/core.sp takes them
  after the hold (`td=`).

### 29. Holds below the slow-ramp trip fire the third design (found on the extracted core; fixed by entry 30)
- Symptom: in sign-off run S2 the pump bench (VSTO held at 1.0 V, 1.2 V strap) saw a detector high at tt, ff and fs
  0 C, and the drain bench (held at D1 - 20 mV) saw DET1 high at ss 70 C (both straps) and fs 70 C (0.9 V strap);
  the cold start's pass switch closed 80-167 mV below D1 at ff and sf 0 C, 0.4 V. The drain row, met in S1 with the
  first cut, is missed there.
- Cause: entry 21: at DC the comparison runs near the LVT off-current floor, and at 0.03 mV/us the ramp-proportional
  part of the tail (CB, 4 C dV/dt = 24 pA) is as large as the zero-Vgs part (about 1 pA at 0 C): the trip depends
  on the slope, and a hold sits below the slope's trip.
- Tried: CB 50 fF instead of 200 fF (`signoff sim signoff/narkick.toml det --corner ss` and `drain --corner ss` on a
  clone with that change): D1 0.749 V (0.9 V strap) and 1.416 V (1.2 V strap) at ss 0 C, and DET1 still high in the
  ss 70 C drain holds; not kept. Open: a tail bias with a weak temperature coefficient (about 100x the LVT
  off-current at 0 C), so that DC and slow-ramp trips agree: entry 30.

### 30. A ramp that stops below the trip fires the third design (found in a hold probe; fixed, at a cost in lag)
- Symptom: bench/block/core.sp, tt 27 C: DET1 high in the hold at D1 - 20 mV at both straps. A probe deck (VSTO up at
  50 mV/us to 0.95 V, 1.2 V strap, then held) saw both detectors fire 20-200 us after the ramp stopped, 250 mV below
  the trip, at tt 27 C and ss 0 C.
- Cause: the reference mirror (MPM and its outputs, some 80 fF of gate to VSTO) rides up with VSTO on a ramp from
  0 V, so PM stays within 0.1 V of VSTO and the mirror is off until MP2 pulls PM down: 36 fC at MP2's 0.25 nA, about
  140 us at ss 0 C. While VSTO ramps, MYR (gate K) holds Y down; when the ramp stops, the sense side pulls Z down
  before the mirror is set up, and D1 latches. The pA DC tail (zero-Vgs LVT, 0.02 pA a unit at ss 0 C) adds entry 29.
- Tried, each in bench/block/core.sp at eight points (tt 27, ss 0, ff 70, fs 70, sf 0, sf 70, fs 0, ss 70 C):
  (a) the tail on tap N6 through an LVT of W 1 L 8: holds still fired; its 8 um2 gate pulled N6 7-18 % low on the
  ramp. (b) Mirror and sense sides swapped (mirror on MS1, cascodes on MP2): no trip below 1.45 V at ss and fs 0 C,
  the second stage's pull-down then being an LVT leak. (c) 50 fF from PM to VSS alone: holds clean but for ss 0 C at
  the 0.9 V strap, and the trips 60-100 mV higher at 0 C (the pA tail). (d) Tail W 0.42 L 1 on N6 with 20, 35 or
  50 fF on PM: with 50 fF every hold was clean, with 20 and 35 fF a hold at ss 0 C still fired. (e) (d) plus 200 or
  400 fF on C to balance CX's ramp current: holds fired again.
- Fix (kept, (d) with 50 fF): MZT one nfet_01v8_lvt W 0.42 L 1 with its gate on N6, and CX 50 fF from PM to VSS.
  On the schematic (`signoff sim signoff/narkick.toml BENCH --schematic`): drain met at every corner (1.47-6.16 nA),
  pump_out met at every corner (229.7-1370 nA), coldstart_corners met at tt, ss and fs (54.8-447 us), handover_corners
  met at ss (3.3-135 us); det: D1 0.810-0.874 V (0.9 V strap) and 1.108-1.208 V (1.2 V strap), D2 - D1 33.2-61.2 mV.
- Still open: over holds longer than any bench's (40 ms, approached at 50 mV/us, 1.2 V strap, bench/block/core.sp's
  netlist in a probe deck), DET1 fires 20-50 mV (tt 27 C), 50-100 mV (fs 0 C) and 100-150 mV (ss 0 C) below the
  slow-ramp trip, after 1.4-23 ms: the taps and the reference mirror settle to their DC state in milliseconds at
  0 C, and that state trips lower (entry 31). At ff 70 C no hold 50-150 mV below fired. The benches' holds (at most
  1 ms) do not reach it.
- Cost (open): the lag grows. bench/block/core.sp: 241-324 mV at 50 mV/us; on the 5 mV/us ramp from 0 V DET1 fires
  86-289 mV late, and not below 1.45 V at tt 27, ss 0 and fs 0 C. In the typical cold start (coldstart --corner tt,
  schematic) pass_late went from 71.2 to 146.8 mV, and the 0.6 V peaks stay over 1.45 V. Cause, read at tt on the
  5 mV/us ramp: CX carries 0.25 nA against MP2's 0.7 nA (about 100 mV), the taps lag their DC share by 7 % (about
  90 mV), and Z (some 20 fF) falls on an excess current that starts from zero (about 100 mV).

### 31. The lag on ramps: the pair's gates load the taps (open)
- Symptom: with entry 30's fix, bench/block/core.sp at tt 27 C: DET1 reaches VSTO/2 on the 5 mV/us ramp from 0 V
  only above 1.45 V (slow-ramp trip 1.111 V); 241-324 mV of lag at 50 mV/us over the eight corner points.
- Cause, read from a probe of the 5 mV/us ramp at tt 27 C: the taps sit 10-16 % under their share of VSTO (N5
  0.317 V for 0.375 V at VSTO = 1.0 V). MS1 and MP2 (11 um2 of gate) and the cascodes load N5, N6 and N4 towards S,
  and S does not follow the taps: with the tail on N6, S is held where the tail and the pair carry one current (0.13-
  0.19 V); with the ramp part of the tail it is pinned near 0 V. With the three taps driven by ideal buffers in the
  probe, DET1 fired at 1.25 V instead of above 1.40 V; the rest is CX's ramp current and Z's own slope.
- Tried: (a) MIMs from N5 (2 x 2 to 5 x 5 um, about 10-55 fF) and N6 (none to 3.5 x 3.5 um) to VSTO, in the ratio
  that balances a load to ground: the lag fell (tt, 5 mV/us ramp: 64-182 mV; the largest pair fired 120 mV early),
  but the slow-ramp trips at 0 C fell too, to 0.68-1.07 V at the 1.2 V strap, D2 - D1 to 1-30 mV at sf 0 C, and the
  holds at ss or sf 0 C fired again: at 0 C the slow ramp is set by the
  capacitors, and the gate load there is not the one the balance assumed. (b) The divider's MIMs 14 x 14 and
  20 x 20 um: lag 224-264 mV at tt, D2 - D1 25.6 mV at sf 0 C and the ss 0 C hold fired with 14 x 14. (c) The tail's
  ramp part removed (S no longer pinned): no change in the lag. (d) The second stage's ramp pull-down MYR removed: no
  change in the lag, holds fired at ss and sf 0 C. None kept.
- Seen in the typical cold start (the CI run's tt deck on commit 134a30a, rerun with every node saved): VSTO passes
  D1's slow-ramp trip at 479.6 us, DET1 rises at 689.4 us (VSTO 1.331 V, slope 0.34 mV/us), DET2 at 807.0 us (VSTO
  1.345 V, past its 1.353 V peak): each detector switches only where VSTO's rise stalls.
- Open: the taps need a load that does not depend on S (sense and reference gates on a buffered copy of the taps,
  or a pair whose source follows the taps), with the trips re-centred.

### Fourth design (entries 32-43)

The fourth design (spice/core/*.spice, hand-written; doc/core.md) is one divider rsel (eight LVT PMOS diodes with
MIMs, one tap N5), one shared reference dref (a beta multiplier with its R as 20 long LVT PMOS, a four-cell VREF
chain, VOK and BV) and two detectors that compare N5 with VREF through a ratio of reference devices (det1 16 units,
det2 34). Figures from the exploration decks under build/v7/ (tb3.sp at 15 corner and temperature points, mm.sp for
samples) and from `signoff sim ... det --schematic`, as named.

### 32. Long-L regular-Vt PMOS loads do not conduct at 0.5 V
- Symptom: a detector with pfet_01v8 W 1 L 16 loads left Z at VSTO at ss 0 C; the pair never decided.
- Cause: at L 8-16 the regular PMOS's |Vt| is about 0.9 V at ss 0 C, above the 0.5-0.6 V that the loads see.
- Fix: pfet_01v8_lvt W 1 L 32 as two L 16 in series (MPD, MPO, MPH).

### 33. Short LVT PMOS leak tens of nA at fs 70 C
- Symptom: the start-up inverter of dref with an LVT PMOS at L 0.5 drew 30-40 nA at fs 70 C, half the drain budget.
- Cause: LVT off-current at short L, about 100x from 0 to 70 C.
- Fix: MSUP at L 4, MSUN at L 2 (W 0.42); the core's drain at D1 - 20 mV is up to 27 nA at ff 70 C (1.2 V strap,
  tb3.sp), over the 20 nA aim (listed in signoff/pending as core_drain_ff70).

### 34. A bias-valid flag from BV alone let the detectors fire at sf
- Symptom: with the tails gated by BV (the bias node above a threshold) DET1 fired during power-up at sf 0 C, before
  VREF was up (tb3.sp, pwrup 0.4-0.6).
- Cause: BV says the bias current flows, not that VREF has reached its level: the chain's four cells charge after it.
- Fix: VOK, taken from the chain's last cell (MLD/MLO, MNT): the tails' bias is L4's current, so the detectors have no
  tail until VREF stands (fail-safe). pwrup_ratio 0.015-0.064 at the ten det points (signoff sim det --schematic).

### 35. Regular-Vt gating devices fail at 0.5 V
- Symptom: the K-line gate MTKE as nfet_01v8 left the ramp tail off at ss 0 C below 0.6 V.
- Cause: nfet_01v8 Vt 0.55-0.6 V at ss 0 C.
- Fix: MTKE, MTAIL and the enables are nfet_01v8_lvt.

### 36. The second stage referred to S could not pull down
- Symptom: DET1 stuck high after a fall at ff 70 C: the second stage's NMOS with its source on S pulled down only with
  the tail's nA.
- Cause: the source on S shares the first stage's tail.
- Fix: the second stage is an inverter on Z with its source on VSS through MNV, enabled by BV (reviewer's V2).

### 37. Bias alternatives that did not fit
- Oguey-type bias (a MOS resistor in triode) needs W/L about 1e-3 for nA: some 1000 um of L; not taken.
- xhigh_po for the 15 MOhm of the beta multiplier: about 3500 um2; the R is 20 long LVT PMOS in series instead.

### 38. Lag at 50 mV/us, attempt 1: a ramp boost on NB overshot VREF
- Symptom: CNB 300 fF from VSTO to NB (the beta multiplier's NMOS gate) lifted the bias on ramps, but VREF overshot
  to 0.88 V (0.34 V settled) and the lag grew over 500 mV (tb3.sp, tt 27 C, 50 mV/us from 0 V).
- Cause: the boost drives all four chain cells at once, so VREF follows VSTO until the boost decays.
- Fix: none kept; CNB is 150 fF (start-up aid only).

### 39. Lag at 50 mV/us, attempt 2: K-line tail boost, feed-forward, 1 pF on VREF
- Symptom: from a settled 0.9 V the lag fell to 133 / 71 / 16 mV at 50 / 15 / 5 mV/us, but from 0 V VREF overshot to
  0.98 V on start-up and the detectors fired early at sf (build/v7/dbg/lag5.sp, lag6.sp).
- Cause: the feed-forward MKD and the 1 pF hold VREF's charge from the ramp; the start-up from 0 V then overshoots.
- Fix: none kept.

### 40. Lag at 50 mV/us, attempt 3: the frozen design (open)
- Symptom: d1_lag_mv 299-400 mV at 50 mV/us from 0 V (det, ten points, schematic; ff 70 C and sf 0 C print none: DET1
  was not at 90 % of VSTO by D1 + 0.4 V); 190 mV at 5 mV/us from a settled 0.9 V.
- Cause: at a fast ramp the bias starts late (VOK gates the tails until VREF stands, entry 34) and the pair decides
  on nA into the L 32 loads: C dV / I = 50 fF x 0.3 V / 1 nA = 15 us, some 750 mV of VSTO at 50 mV/us.
- Open: the lag row d1_lag stays pending; a pump that lifts 50 pF more slowly at 0.6 V (PR5) is the other half.

### 41. The hold figure read a false settling time
- Symptom: d1_hold_lo = 1 (DET1 high) at tt 0 C, tt 70 C, ss 0 C and ss 70 C after a hold of 4 t_hold_hi (first det
  bench of this design), while 3 ms holds showed DET1 low from 300-500 us on (a probe deck of the core alone, tt 0 C:
  DET1 high from 60 to 200 us, low from 300 us).
- Cause: after a 50 mV/us approach the core's bias collapses for some 300 us (supply current 13.8 nA -> 2.8 nA at
  150 us at tt 0 C) and VREF undershoots by 45 mV, so DET1 fires early and comes back; the hold's length came from
  how fast DET1 first rose at + 30 mV (7-1218 us), not from the core's settling.
- Fix (bench): each hold lasts at least 10 times the core's settling at its own level, read from its supply current
  (bench/det.sp): d1_hold_lo 5e-12 to 5e-10 and d1_hold_hi 1.0 at the four points, t_set 270-466 us (signoff sim det
  --schematic at tt and ss, 0 and 70 C). Left: the early fire while the bias recovers, within 30 mV of D1, shows in
  the lag runs (entry 40).

### 42. D1 fired 30-100 mV under its trip for some 200 us after a fast approach (CX; fixed)
- Symptom: the model bench at tt 27 C stopped in its drain block run: VSTO brought at 50 mV/us to D1 - 100 mV
  (1.053 V) and held, DET1 high from 60 to about 240 us (DR8). The core alone did the same with the deck's 50 ns
  step; with det's 5 us step it did not, which is why the det bench's hold (entry 41) missed it. Probe decks of
  the core alone, 50 mV/us to D1 - 30 mV, 50 ns steps: DET1 fired at 8 of the 10 det points (all but sf 0 C and
  fs 70 C), VREF dipping to 0.265-0.333 V against 0.323-0.368 V settled.
- Cause: CX (0.7 pF from VSTO to X, across the beta multiplier's R, for R's channel charge on ramps, review finding
  V5) with CNB (150 fF into NB): while VSTO rises both inject into the loop; when the ramp stops CX's current stops
  at once, while R's distributed channel charge (1.4 pF through 15 MOhm) relaxes over some 20 us, and the loop
  undershoots and recovers through nA.
- Tried (probe decks of the core alone, 50 ns steps; the 10 det points at D1 - 30 mV, ss 0 C with high MIM, and a
  hand-over-like ramp from 0.556 V at 6 mV/us at tt 0 C, 0.9 V strap): CX out, CNB 75 fF: no fire at the ten
  points, but on the ramp VREF rose to 0.59 V (0.34 V settled) and DET1 had not risen at 1.57 V (hand-over at
  tt 0 C, 0.4 V, 0.9 V strap: pass_late_mv 699). CX 0.7 pF, CNB 75 fF: VREF 0.28-0.41 V on the ramp, DET1 by
  1.22 V, but fires at sf 70 C, ss 0 C and tt 0 C. CX 0.35 pF: fires at sf 70 C. CX 0.7 pF without CNB: VREF 0.74 V
  on the ramp. CX 0.17 pF with CNB 150 fF fires at ss 0 C, ss 70 C and tt 0 C; CX 0.25 pF with CNB 110 fF at ss and
  tt 0 C; CX 0.17 pF with CNB 110 fF is clean at the ten points and trips by 1.22 V on the ramp, but fires at ss 0 C
  with high MIM.
- Fix: CX 0.17 pF (9.3 x 9.3 um) and CNB 75 fF (spice/core/dref.spice): no fire at the ten points nor at ss 0 C
  with high MIM, VREF 0.41-0.46 V on the ramp and DET1 between 1.22 and 1.34 V there (lag: entry 40, open). det's
  hold now runs with a 0.5 us step (1 us missed the dip at tt 27 C; 0.5 us and 50 ns agree) and d1_hold_lo is the highest DET1/VSTO over the whole - 30 mV hold, not its
  last value.

### 43. The drain bench's hold at D1 - 20 mV fired D1 at ss 70 C, 0.9 V strap (open)
- Symptom: sign-off run S6 (clean clone of commit 213c1a1): drain at ss, 70 C, STRAP to VSS withheld its figure,
  DET1 high at the third hold (VSTO 0.777 V, D1's slow-ramp trip 0.797 V from the bench's own core); the other nine
  points met the row (4.5-16.0 nA). S5's third design met it at every point.
- Cause (not yet separated): either the DC trip at that corner lies more than 20 mV under the 0.03 mV/us trip at the
  0.9 V strap, or the core fires after the bench's 40 mV steps (0.2 us each), as entry 42's dip after a ramp; det's
  hold figure runs at the 1.2 V strap only, so neither was seen before S6.
- Separated (probe decks at ss 70 C, 0.9 V strap, extracted core, commit 7073a12, not committed): the DC trip is
  not the cause. VSTO brought from 0 V straight to D1 - 20 mV (0.777 V) at 50 mV/us and held 85 ms (det's hold
  method at the 0.9 V strap): DET1 stayed low (highest DET1/VSTO 5.8e-7; the core's settling there 7.2 ms). The
  core alone on the drain bench's own sequence (0 to 0.697 V in 19 us, held 60 us, then 40 mV steps) fired DET1
  at 136 us, 56 us into the hold at D1 - 60 mV (0.737 V), while VREF and VOK still settled from their power-up at
  0.697 V (VREF overshooting to 0.315 V and settling to 0.25 V, VOK falling from 0.24 to 0.17 V over 100 us).
  The drain bench with its steps taken at 50 mV/us (0.8 us) in place of 0.2 us fired the same (i_na_hold2 61.3
  nA, DET1 high; not kept). Cause: at ss 70 C the core's reference comes up at VSTO near 0.7 V, within 100 mV of
  the 0.9 V strap's D1 (0.797 V), and it is still settling when the next step comes: the start-up floor of entry
  27, at the slow corners.
- Open: a core that stands fully well under the 0.9 V strap's D1 at every corner (entry 27).
- Separated again at commit 00ad0b0 (today's start-up, entry 44; helper branch vref-sag). Probe decks of the core
  alone at ss 70 C, 0.9 V strap (outside the repository; the extracted core from `signoff extract`, VSTO from the
  drain bench's own figures: D1 0.8021 V extracted, 0.7832 V schematic, holds at D1 - 100, - 60, - 20 mV, 59.2 us
  each, approach 19.2 us, 0.2 us steps). `signoff sim signoff/narkick.toml drain --corner ss --at temp=70 --at
  strap=0`: i_na_hold1 7.09, i_na_hold2 72.97, i_na_hold3 29.3 nA, DET1 0.782 V (fires in the D1 - 60 mV hold);
  with `--schematic`: 5.26, 3.44, 27.9 nA, DET1 high in the D1 - 20 mV hold. The probe fires at 135 us (extracted)
  and 177 us (schematic), as the bench. Taken straight to D1 - 60 mV at 50 mV/us (extracted) it fires at 100 us:
  it is the power-up, not the steps. Two slow nodes, both trailing the bias as it falls back after the start-up's
  kick (MSU pulls PB to 0.21 V at the end of the fast ramp, Vsg 0.53 V against 0.21 V settled: the bias some 50
  times its level, VOK 155 mV over its settled 0.155 V at 20 us; it falls back about as C n VT / t over 100-300 us):
  - NR, the sink line. I_B/2 = 0.096 nA in NRD at ss 70 C, 0.72 V (probe, a 0 V source in series); NR carries 32
    um2 of gates (SK1-SK4, NRD; at most 0.27 pF): C n VT / I up to 110 us. The feeds (FS on PB) follow the bias at
    once, the sinks a lag later: at 200 us PB's Vsg 17 mV under its settled value (feeds 0.66 of it), NR 5 mV
    under (sinks 0.89): sinks 1.35 times the feeds, and VREF = G4 - Vgs(L4) 50 mV under its settled 0.307 V from
    100 to 300 us (extracted). At the pair that is 100 mV of VSTO at the 0.9 V strap.
  - DT, each detector's load mirror gate (96 um2 of L 16 gates, at most 0.8 pF, at about I_B/2: up to 320 us). With
    NR made fast (VREF within 5 mV from 40 us) D1 still fired at 127 us: the tail (VOK) fell as the bias did, DT
    trailed it, and MPO gave Z DT's C dV/dt on top of MT's current (Z rose 0.17 -> 0.41 V from 40 to 120 us). With
    MTAIL's gate held at the settled VOK from 16.5 us (probe only) DET1 stayed low (Z 0.1-0.3 V): the tail's fall is
    the cause, not VREF, N5 (2-4 mV over half after the fast ramp) or K.
- Tried (probe decks on the extracted core with devices added in parallel or sizes edited; `fires` = DET1 high on the
  drain sequence or straight to D1 - 60 mV):
  - A1, NR line x 4 (PNR, NRD m = 4): VREF sag 5 mV; fires (DT). CNB 40 fF or none, with or without A1: fires.
    MSU LVT L 8 or L 20: fires (regular L 20: the run stopped). MTAIL x 2 or x 4: fires (x 4 at D1 - 20 mV).
    CNB 150, 300, 600 fF with A1: fires. K's boost off (MTK gates on VSS, diagnosis): fires.
  - An ideal start-up current (1, 2, 5 nA while SU is high, in place of MSU): no fire; without A1 VREF stayed up
    to 200 mV over for 300 us (NR lagging the rising bias, entry 44's overshoot); with A1 2 and 5 nA held, 10 nA
    fired at D1 - 20 mV. No device here gives nA from SU at VSTO.
  - A cap on VOK (ideal): 1 pF or 3 pF with A1, 0.5 pF with or without A1: no fire; 0.3 pF with A1 fired at D1 - 20
    mV. The tails then rise once, with C n VT / I = (0.5 + 0.36) pF x 35 mV / 0.1 nA = 300 us at ss 70 C, and do
    not follow the kick.
  - W1 = A1 + CVOK (MIM 15.8 x 15.8 um, 0.5 pF; an added device: no size of an existing one gives it) in
    spice/core/dref.spice and layout/core.tcl (PNR's three new units in the feed row, two each side; NRD's beside
    the sinks; CVOK over the input array's left, row 4, x = -22; rows 0 and 2 5.5 um wider, 76.0 and 78.8 um;
    extracted nets unchanged, 257 devices; `signoff run signoff/core.toml --only drc,lvs`: both pass, core 6669 um2
    against 6083 um2 at 00ad0b0, 73.3 x 83.0 um to 79.0 x 84.4 um). Drain sequence probe: no fire, extracted and
    schematic, nor with the last hold run on to 1.5 ms (Z 0.50 V at the end); CVOK 0.3 or 0.4 pF as drawn fire there
    at 0.43 and 1.34 ms. `signoff sim signoff/narkick.toml drain --corner ss --at temp=70 --at strap=0`: i_na 5.86
    nA (holds 5.86, 3.61, 3.31), DET1 2.1e-7 V, D1 0.8025 V: met; `--schematic`: 4.82 nA (4.82, 2.91, 2.55), D1
    0.7820 V: met. `det --schematic --samples 0 -j 2`, ten points: d1_09_v 0.7658-0.8954, d1_12_v 1.0258-1.2348 (ss
    0 C 1.0258 under 1.05, as before: 1.0267 at 00ad0b0), d21_min_mv 64.36-93.61; against 00ad0b0 (the same decks,
    its core): D1 within 2.6 mV, d21_min_mv within 2 mV. `det --schematic --corner sf --at temp=0 --samples 30 -j
    2`: d21_min_mv 25.83-85.18, sample 7 at 25.83 mV (D1 0.959 V, D2 0.985 V): missed. Sample 7 with 00ad0b0's core
    65.1 mV, A1 alone 66.8, the cap alone 62.7, A1 with 0.3, 0.7, 1.0 pF 65.2, 51.8, 31.6 mV (not monotonic): BV
    fell from 0.61 to 0.29 V between 1 and 5 ms on the ramp (VSTO 0.63-0.75 V) while the bias sat 6 % under A1's, so
    that MNV held DET1 low until 0.96 V. It is the mismatch draw, not W1's sizes: ngspice draws each device's
    mismatch in netlist order, so that a device added in dref moves the draws of the devices after it (the start-up
    comparator's PBV, PXC, NXD, NXM among them). 00ad0b0's core with an 8 fF MIM (2 x 2 um, no effect on the
    circuit) at CVOK's place after XMNT fails sample 7 alike: 26.84 mV, D1 0.953 V (W1: 25.83 mV, D1 0.959 V); the
    same 8 fF MIM at dref's end (other draws moved) gives 65.15 mV. The sample and attempt A1 with 0.3, 0.7, 1.0 pF
    (the cap at dref's end in those probes) were different draws. With CVOK at 0.7 pF (18.7 um, schematic) the 30
    samples read 25.83-82.80 mV, sample 7 again. 00ad0b0's core with the 8 fF MIM after XMNT, the same 30 draws
    (signoff's run decks, that netlist): 26.84-84.15 mV, sample 7 the one under 30 mV. So the comparator start-up of
    entry 44 (BV's margin at sf 0 C below 0.75 V: ln(1/0.75) = 0.29 at the working point against sigma 0.14) fails
    in one of these 30 draws with or without W1: open, entry 44's, not W1's.
  - W1, `signoff sim signoff/narkick.toml dethold --schematic -j 3`: pwrup_ratio 0.0149-0.0636 (met, as before);
    d1_hold_lo missed at ss 70 C, 1.0042 (1.0049 at entry 44); d1_hold_hi not measured at sf 70 C (the D1 + 30 mV
    hold did not settle in 4 runs; t_set_lo 9.0 ms there), 1.0 elsewhere; d1_lag_mv 400 (unmeasured) where
    printed, 6 of 10 unmeasured. At sf 70 C 00ad0b0's core (the same deck) met d1_hold_hi, 1.0, t_set_hi 4.3 ms in
    a 47 ms hold; held at D1 + 30 mV for 20 ms both cores drift alike (N5 0.449 -> 0.434 V, K's log decay), the
    supply current 11.55 -> 10.43 nA (00ad0b0) and 12.91 -> 11.79 nA (W1, 1.4 nA more: the sink line): a drift
    without a scale, against which the hold's count (a hold of 10 t_set, the next 12 t_set) ends either way.
    The ss 70 C miss is the schematic's tap: held at D1 - 30 mV (1.0498 V) after the 50 mV/us approach, N5 sits
    16 mV over 3/8 VSTO at 0.5 ms (43 mV of VSTO at 8/3) and DET1 fires at 0.57 ms (00ad0b0's core: 0.61 ms) with
    VREF and VOK settled since 0.4 ms (the drawn tap carries the wiring's 70 fF, L12). There W1 holds VREF at
    0.30-0.33 V from 30 us, where 00ad0b0's overshot to 0.63 V for 300 us (NR lagging the rising bias).
  - Also seen: at ss 70 C, 0.9 V strap (extracted), the detector lags 14 mV at det's 0.03 mV/us (D1 0.8025 V; at
    0.003 mV/us 0.7883 V, both 00ad0b0 and W1), so the bench's D1 - 20 mV lies 6 mV under the slow trip; taken
    straight there at 50 mV/us and held, DET1 fires at 0.14 ms (00ad0b0) and 1.7 ms (W1), N5 2-4 mV over half
    from the fast ramp. The drain bench's 60 us holds do not reach it; a product held there would trip.
  - W1, the whole drain row (`signoff sim signoff/narkick.toml drain -j 3`, drawn W1, 70 C): i_na ss 5.86 / 7.93
    nA (0.9 / 1.2 V strap), tt 5.11 / 11.91, sf 7.63 / 11.71, ff 9.73 / 298.4 (holds 26.6, 68.9, 298.4), fs 22.12 /
    withheld: at fs 70 C, 1.2 V strap, DET1 fires at D1 - 100 mV (1.081 V, 35 us after the approach). 00ad0b0's
    drawn core (the same decks): fs 16.13 / 19.23 nA. Probe (fs 70 C, 1.2 V strap, the bench's sequence): with
    CVOK the tails came up slowly (VOK 0.14-0.21 V over 15-60 us; 0.38 V at 15 us at 00ad0b0), the loads' gate DT,
    dragged up by the 63 mV/us approach, stayed within 0.11-0.16 V of VSTO with MT nearly off, and MPO (fast PMOS,
    70 C) lifted Z over MR's small tail. 00ad0b0 stays low there only because its VREF overshoots to 0.71 V (0.33 V
    settled) for over 50 us. CVOK 0.3 pF as drawn (12.2 um): no fire there; 0.4 pF (14.1 um) fires at 38 us.
  - W2 = A1 + CVOK 0.3 pF (12.2 x 12.2 um), drawn: the drain sequence at ss 70 C, 0.9 V strap, low through the
    bench's holds, but fires at 390 us when its last hold (D1 - 20 mV) runs on (the bench's ends at 198 us);
    straight to D1 - 60 mV and held 3 ms: low; fs 70 C, 1.2 V strap sequence: low.
  - ff 70 C, 1.2 V strap (the bench's sequence, the core alone, its mean supply current over the last 10 us of each
      hold): 00ad0b0 19.1, 10.3, 9.6 nA; W1 38.8, 62.7, 280 nA (the row's 298 nA); W2 25.9, 18.1, 45.2 nA. 00ad0b0's
      VREF stands at 0.68-0.79 V through all three holds (about 0.36 V settled: the overshoot of entry 44, NR
      lagging the rising bias), so its detectors hold Z at 0.26 V whatever the tap: its drain figures at ff and fs
      70 C are read with the reference not up. With NR fast (A1) VREF is 0.33-0.37 V from 20 us, and at D1 - 20 mV Z
      climbs (0.42 -> 0.48 V, W2) toward MP2A/MN2's switching point, where the second stage conducts; as at ss 70 C
      (the trip read 14 mV late at 0.03 mV/us, above) the DC trip likely lies close under the bench's D1 - 20 mV
      here (not measured at ff or fs). That lag (entry 40) and the second stage's current near the trip are what the
      drain row meets once VREF is right; neither is the power-up's.
  - W2 checks (drawn; `signoff sim signoff/narkick.toml drain -j 2`): i_na ss 6.54 / 9.61 nA (0.9 / 1.2 V strap),
    tt 6.52 / 11.87, sf 9.79 / 18.56, ff 13.56 / 45.28, fs 15.89 / 64.27: DET1 low at all ten, the row missed at ff
    and fs 70 C, 1.2 V strap (00ad0b0: 12.32 and 19.23 nA, with VREF not up, above). ss 70 C, 0.9 V strap: 6.54 nA,
    met. `det --schematic --samples 0 -j 1`: d1_09_v 0.7623-0.8955, d1_12_v 1.0260-1.2347 (ss 0 C under 1.05, as
    before), d21_min_mv 67.22-93.84. `det --schematic --corner sf --at temp=0 --samples 30 -j 1`: 25.83-85.98 mV,
    sample 7 (the draw above). dethold not run on W2. `signoff run signoff/core.toml --only drc,lvs`: both pass,
    core 6596 um2.
- First cut (W2, branch vref-sag, commit 688fb94; not merged into main, since it misses the drain row at ff and fs
  70 C, 1.2 V strap): the sink line at 2 I_B (PNR, NRD m = 4) and CVOK 0.3 pF on VOK
  (spice/core/dref.spice, layout/core.tcl). It removes the power-up mechanism: the drain row at ss 70 C, 0.9 V strap
  gives its figure (6.54 nA extracted; W1: 5.86 nA, 4.82 nA schematic). It is not a fix of the row: at ff and fs 70
  C, 1.2 V strap, the drain at D1 - 20 mV is now read with VREF up and misses (45.3, 64.3 nA).
- Open: the detector's lag at the 10 nF rate (entry 40), which leaves the bench's D1 - 20 mV 6 mV under the slow
  trip at ss 70 C, 0.9 V strap (ff and fs not measured), and the second stage's current near the trip; the
  start-up's kick itself (MSU, CNB: a start-up of a few nA, as the ideal 2-5 nA source, would spare CVOK; none found
  with the devices here); the comparator's draw at sf 0 C (sample 7, entry 44); W2's margin at ss 70 C (its last
  hold run on fires at 390 us); 1.5 I_B more from VSTO (the sink line); 513 um2 (8.4 %) more area (6083 -> 6596
  um2); dethold and the other benches on the drawn W2.

### 44. The bias came up at 0.70-0.80 V at sf 0 C and D2 - D1 collapsed (start-up floor; first cut, schematic)
- Symptom: d2_above_d1_mismatch missed at sf 0 C, 0.9 V strap: 4 of 30 extracted samples at 12.9-25.7 mV; on the
  schematic (`signoff sim signoff/narkick.toml det --schematic --corner sf --at temp=0 --samples 30 -j 3`, commit
  7073a12) 9 of 30 under 30 mV, 4.8-82.2 mV, nominal D2 - D1 59.6 mV. Probe decks of the core alone (det's strap-0
  ramp; outside the repository): VREF within 5 mV of its value at D1 only from 0.74-0.89 V, up to 202 mV over it
  before (sample 18: 0.476 V at VSTO 0.80 V, 0.282 V at D1 = 0.823 V; D2 - D1 4.9 mV).
- Cause: (1) the start-up let go at pA. BV was two PB units against an LVT off-current (0.02 pA at sf 0 C), so SU
  fell as soon as any current flowed; below 0.75 V R (LVT PMOS, |Vt| about 0.6 V at sf 0 C: a W 0.42 L 20 segment
  27 MOhm at 0.65 V against 1.36 MOhm at 1.15 V) leaves strong inversion and the bias, 1 pF at 10 pA, grows over
  ms: at a held 0.65 V it reached its DC state (0.37 nA, VREF 0.259 V, which exists down to 0.5 V) after 12 ms,
  through a VREF overshoot to 0.374 V. While it grew, FS's G nodes ran to VSTO ahead of the sink line NR, and VREF
  overshot. (2) The VOK path lacked headroom: Vds(L4) was 9 mV at 0.65 V (MLD a PB unit, Vsg 0.36 V), VREF 36 mV
  under its 0.8 V value there. An ideal 20 pA into NB (probe only) stood the bias by 0.68 V (sample 18: D2 - D1
  88 mV).
- Tried (probe decks; sf 0 C samples 0, 15, 18 unless named):
  - S1, a bias-level comparator for BV: PXC (2 PB units, source on X) copied 3:2 by NXM against PBV; BV rises
    where PBK's current is 0.58 of I_B at that VSTO (R sets both). sf 0 C 30 samples (`... det --schematic
    --corner sf --at temp=0 --samples 30 -j 2`): D2 - D1 51.55-87.4 mV, nominal 67.2 mV, D1 0.7955 V. Kept.
  - S2 = S1 with MLD/MLO W 2 L 4: Vds(L4) 57 mV at 0.65 V; sf 0 C 30 samples 51.47-86.2 mV, ss 0 C 52.84-86.5
    mV; all ten points with 30 samples 51.47 mV least, but at sf 70 C sample 18 D1 fired at 0.603 V: the start-up
    (MSU L 1) yanked PB to 0.08 V at the end of the 50 mV/us ramp, the bias to some 100 times its level, and VREF
    sagged 60 mV for 300 us with VOK up as it decayed. Kept, with MSU changed (S13).
  - Sinks on NB (S3; LVT W 2 L 4, PNR and NRD removed): VREF 37 mV over its DC value at 0.63-0.66 V. With MSU L 8
    (S19): no early fire at ss 70 C, but VREF overshoot up to 90 mV and D2 - D1 78-121 mV (91.6 mV at tt 27 C).
    Not kept.
  - MSU L 4 (S4): little change. A PMOS lifting NR while BV is low (S5, S6): VREF 17-36 mV over, D2 - D1 21 mV
    (sample 18). A PMOS injector into NB gated by BV in place of MSU, one, two or four W 0.42 L 20 in series
    (S14-S16): VREF to 0.59 V, D2 - D1 2-4 mV (sample 18). MSU regular L 20 (S17): no start at ss ("timestep too
    small" at t = 0); LVT L 20 (S18): ss 70 C early fire unchanged. Not kept.
  - 40 fF and 75 fF from VSTO to NR (S7, S8), for NR's lag on the slow ramp (VREF 5-19 mV over its DC value at
    0.68-0.75 V in S2): 40 fF took the excess to 5 mV but deepened the dip after the fast ramp (to -134 mV); 75
    fF fired D1 at 0.648 V (sample 18). Rejected: a C dV/dt into the sinks is the fast-ramp risk of entry 42.
    NR's devices at L 2 (S9) or its line at 2 and 4 times the current (S10-S12, +I_B/2 to +3 I_B/2): no clear gain.
  - S13 = S2 with MSU at L 8: kept (spice/core/dref.spice).
- Fix (S13, first cut, schematic only): the comparator start-up, MLD/MLO W 2 L 4, MSU L 8; I_B is now
  n VT ln 2 / (1.5 R). `signoff sim signoff/narkick.toml det --schematic --corner ss,tt,ff,sf,fs --at temp=0,70
  --samples 30 -j 3`: D2 - D1 51.44-123.42 mV in all 300 samples (sf 0 C: 51.44-85.87 mV; ss 0 C 52.44-87.05
  mV); nominal D1 0.765-0.896 V (0.9 V strap), 1.027-1.235 V (1.2 V strap), D2 - D1 65.6-93.6 mV, D1 within 8 mV
  of commit 7073a12's schematic figures (up 7 mV at ss 0 C and sf 70 C, 0.9 V strap), D2 - D1 within 2.2 mV but
  at sf 0 C (59.6 -> 65.6 mV). Probe decks, sf 0 C, 30
  samples: VREF within 5 mV of its value at D1 from 0.652-0.829 V (median 0.677 V; 0.654-0.679 V where D1 <
  0.79 V; later only where D1 is 0.83-0.97 V and VREF creeps at its DC slope), at most 15.3 mV over it (2.6 mV
  where D1 < 0.79 V); VOK within 20 mV of its DC value from 0.618-0.711 V. ss 0 C: 0.641-0.820 V, 5.9 mV, VOK
  0.610-0.621 V. dethold, ten points, nominal: pwrup_ratio 0.0149-0.0636 (0.0149-0.0637 before), d1_hold_lo
  missed at ss 70 C (1.0049; 1.0068 before), d1_hold_hi now measured at sf 70 C (1.0), d1_lag unmeasured at 7
  of 10 as before. Core drain at D1 - 20 mV, ff 70 C, held 3 ms (probe): 23.4 nA at the 1.2 V strap (27.5
  before), 11.4 nA at the 0.9 V strap (12.7).
- Open: VREF is not within 5 mV of its final value by 0.65 V in every sample (0.652-0.679 V where D1 is low); at
  ss 70 C D1 fires at 0.60 V in two of 30 samples (7073a12: one, another sample), the sink line staying above its
  DC level while the bias decays after the kick (doc/core.md, Start-up and headroom); d1_trip_12 at ss 0 C reads
  1.027 V on the schematic (1.025 V at 7073a12; the drawn core's tap sits lower, L12); the core's drain at ff
  70 C, 1.2 V strap, is over the 20 nA aim; nothing of this was run on the extracted core (no layout).

### 45. The second stage takes the pump's surplus at D2; the 10 nF hand-over stalls there (fixed at attempt 7)
- Symptom: at tt 27 C, 0.3 V, 1.2 V strap, VSTO on 10 nF stopped 5 mV under D2's slow-ramp trip with the pass
  switch closed (1.2212 V after 6 ms, still there at 16 ms); in the whole IP's cold start on 50 pF, 4 of 12
  mismatch samples settled 3-18 mV under their own D2 and never closed the load (the issue's runs). On this core,
  bench/handover10n.sp (branch stall-d2; a copy of its run with the count at 300, run by hand without signoff's
  .spiceinit): released at D2 - 30 mV = 1.2042 V, VSTO 1.2143 V after 300
  ring periods; with the bench's 3000 periods signoff sim ran past the bench's 30 minutes.
- Cause: the second stage, an inverter on the high-impedance first-stage node Z, conducted from VSTO while Z
  passed mid-rail on a slow approach. Probe run T19 of the core alone (schematic, tt 27 C, 0.05 mV/us; outside
  the repository): the core's draw over the last 2 mV before each trip 76 nA (D1) and 130 nA (D2), 169 nA at D2's
  peak, against 10-15 nA 20 mV under. At 0.3 V the pump's surplus at D2 after R_B is less, so VSTO stood with Z
  mid-rail. Ring and pump entry 19 had read the same stall as the pump's ceiling.
- Attempt 1 (branch stall-d2, commit 1a3990c): the second stage's pull-down runs through MNL, two W 2 L 4 tail units on VOK, so it carries at most I_B
  (1 nA tt); Y falls in some 25 fF x 0.7 V / 1 nA = 18 us once Z is near VSTO. Same probe: 12.0 nA (D1) and 15.1
  nA (D2) over the last 2 mV, flat to within 0.5 mV of each trip; both trips 15-17 mV higher (Z must now reach
  VSTO less MP2A's threshold). MPV is regular-Vt: with an LVT MPV, BV's high level some 40 mV under VSTO at ff
  70 C let MPV leak past I_B, Y stayed up and DET1 never rose (core_trip at ff: no value; probes at ff 70 C:
  MNL at 4 units with the LVT MPV did not trip either; an LVT MPV at L 2 tripped at 1.264 V, the regular one at
  1.262 V; the regular one kept).
- Drawn: MNL in the detectors' small-device row (in the W 2 L 4 group it widened the core by 12 um).
- With MNL alone (commit 1a3990c): signoff run signoff/core.toml SIGNOFF PASS; det (ten points, 300 extracted
  samples) D1 0.807-0.917 V and 1.092-1.266 V, D2 - D1 66.2-92.2 mV, 50.9 mV the least sample; dethold as before;
  the 12-sample cold start (row coldstart_mismatch, branch stall-d2) closed the load in every sample (738-975 us); the model bench's 10 nF hand-over at D2
  closed in 3.83 ms. But the limit slowed the trips on fast ramps: probes of the core alone at 50 mV/us put D1 20
  us later, and a sign-off run on a clean clone of 9ea4843 (S10, stopped after 19 of 42 hand-overs and 21 of 33
  cold starts) gave VSTO up to 2.85 V in the hand-over at ss 0 C 0.6 V (S8: 2.23 V), 2.49 V in the cold start,
  0.6 V runs of up to 1164 s (S8: 592 s) and a typical pass_late of 169.9 mV (S8: 128.1 mV).
- Attempt 2 (commit c4491b2): MNK, MBR's copy on the K line (W 1 L 1 x 2, as the tails' MTK), in parallel with MNL: CBST's
  C dV/dt adds to the limit on rising ramps (50 nA at 50 mV/us), 5 pA on the 10 nF hand-over. Probes at 10
  mV/us: D1 85 us after VSTO passed 1.15 V (MNL alone 112 us, before MNL 108 us). Drawn beside MBR in the VREF
  chain's row: 6246 um2.
- With MNK (commit c4491b2), sign-off run S11 on a clean clone (stopped after all 21 cold starts and 16 of 42
  hand-overs): core.toml SIGNOFF PASS; typical cold start 837.3 us, pass_late 171.0 mV; VSTO up to 2.35 V in the
  cold starts (sf 0 C 0.6 V) and 2.83 V in the hand-overs (ss 0 C 0.6 V, 0.9 V strap; S8: 2.23 V); typical
  hand-overs 415.1 us (0.9 V strap) and 367.9 us (1.2 V strap). Not yet fit to land: (1) at ff 0 C 0.4 V, 1.2 V
  strap, the pass and load switches closed in the same step (t_pass = t_load = 124.4 us), so handover_corners
  withholds t_load there, a row met in S8; (2) the hand-overs at tt 70 C 0.6 V (both straps) ran past the bench's
  25 minutes (S8's longest hand-over 592 s), and the 0.6 V runs took 857-1251 s, so CI would not end in its 120
  minutes. Cause of both: the second stage now switches only once Z is within MP2A's threshold of VSTO, which the
  first stage's nA slew reaches later (some 40 mV more lag at 1.3 mV/us); MNK speeds only the second stage's own
  fall. Next: a second stage that switches near mid-rail with both sides limited (a PB unit, I_B/2, over MP2A,
  against MNL's I_B), so that the lag returns to the unlimited stage's while the crowbar stays at I_B/2.
- Attempt 3 (commit b644a3c, branch stall-d3, from main's S8 design without MNL or MNK): the pull-up limited instead
  of the pull-down. MPL (pfet_01v8_lvt, gate on PB, W 0.42 L 2, two units: W/L 0.21 each, twice a PB unit's) stands
  between VSTO and MP2A, so the stage carries at most what MPL does, and Y falls once MN2 sinks more than that: with Z
  some 0.45 V over VSS, not within MP2A's threshold of VSTO as with MNL. The limit on the pull-up side alone is
  enough, since only the crowbar through the transition must be bounded; MN2's current where Z sits low (S, 0.1-0.3 V)
  is what MPL must exceed, which the L 2 of MN2 keeps small at 70 C. PB leaves dref as a port. Probe runs T21 (outside
  CI, the core alone, schematic of b644a3c, by hand without signoff's .spiceinit, as T19): MPL carries 3.09 nA at tt
  27 C, VSTO 1.2 V (a PB unit 0.60 nA); on the 0.05 mV/us ramp the core's draw is 12.3 nA (D1) and 16.1 nA (D2) at
  most from 5 mV to 0.5 mV under each trip, 19.8 and 22.8 nA in the last 0.5 mV (T19 on S8's design: 91.7 and 154.6 nA
  from 2 to 0.5 mV under), 36.8 and 67.6 nA at ff 70 C (S8's design 422 and 603 nA); the slow-ramp trips 8-10 mV lower
  (D1 1.1265 V, D2 1.2082 V at tt); the lag after VSTO passes 1.15 V on a 10 mV/us ramp 75.1 us (D1) and 81.5 us (D2)
  against 108.4 and 115.6 us on S8's design, 167 against 181 us at 50 mV/us. Drawn: MPL's two units beside MP2A in the
  detectors' small-device row, its drain YP at the bottom beside MP2A's source; the core 6149 um2 (signoff run
  signoff/core.toml on b644a3c: SIGNOFF PASS).
- Tried on the way (T21): the same limit as four PB units (W 0.84 L 8) in the feed row gave 62 us of lag at 10 mV/us,
  but widened the core by 14 um, and the gain came from their 54 um2 of gate on PB, not from the limit: one W 0.42 L 2
  unit (1.5 nA; 72.8 us alone) with 54 um2 of PMOS gate hung on PB (eight W 0.84 L 8, drain and source on VSTO) gave
  60.1 us. Not kept: more capacitance on PB changes the bias's behaviour on ramps, which entry 42 tuned.
- With MPL at two units (commit 74abaed), sign-off run S13 (`.ci/run` on a clean clone, stopped in the drain bench
  after 61 minutes): core.toml SIGNOFF PASS; typical cold start 738.7 us (pass_late 129.4 mV, VSTO 1.321 V); the 12
  mismatch cold starts all closed (625.9-894.7 us); the 10 nF hand-over at D2 closed at the 0.9 V strap in 1.94 ms
  (run A3, signoff sim of handover10n on b644a3c; its 1.2 V strap run began with DET2 high, a fault of the bench,
  since ngspice's reset kept the D2 run's node voltages: the bench now forces VSTO up from 0 V, 8e480c9); typical
  hand-overs 261.4 us (0.9 V strap) and 295.2 us (1.2 V strap); VSTO in the hand-overs up to 2.06 V (S8: 2.23 V), in
  the cold starts up to 1.76 V (S8: 2.23 V). Not fit to land: at sf 70 C, 0.9 V strap, DET1 rose at 0.668 V
  (d1_trip_09's window starts at 0.75 V), and 15 of 300 det samples put D2 less than 30 mV over D1 (-147 mV the least,
  sf 70 C; seeds 11, 19 and 28 at several corners, 0 C among them). Cause (a by-hand run of S13's sf 70 C det deck
  with the core's nodes saved): while VSTO climbs from 0.6 V the bias is starved (VSTO - PB 0.24 V at 0.67 V), MPL's
  current falls with it, and MN2, its gate on Z at S (0.19-0.22 V at 70 C), out-leaks it: Y sagged from VSTO to 0.45 V
  in 0.5 ms and under MI1's threshold at 0.668 V, with Z still low. The limit's margin over MN2's leak is what the
  unlimited MP2A never needed.
- Attempt 4 (commit e3fcd1a): MPL at four units, and MN2 as four W 0.42 L 2 in series (MN2-MN2D, as one L 8). Probes
  T22 (outside CI): on S13's extracted sf 70 C det deck by hand, with MN2 and MPL changed in the netlist, DET1 rose at
  0.8408 V (one L 2 and two units: 0.668 V; S8's design: 0.846 V), Y over 0.978 of VSTO up to 0.82 V (L 4: D1 0.805 V;
  L 8 with two units: 0.831 V; two L 2 and eight units: 0.839 V); on the core's schematic at tt 27 C, the slow-ramp
  trips 1.1334 and 1.2151 V (S8's design 1.1347 and 1.2180), the draw at most 15.6 nA (D1) and 19.4 nA (D2) from 2 to
  0.5 mV under the trips, the lag at 10 mV/us 100.6 and 106.0 us (S8's 108.4 and 115.6). Drawn: the stack's inner
  nodes YA and YC joined in m1 under the row, YB on a track over it (a first drawing with the stack's nodes on risers
  broke m2 spacing, one with a bridge over the row shorted YB to the gates' stubs); the core 6754 um2,
  signoff/core.toml SIGNOFF PASS.
- With attempt 4 (runs A4, outside CI: signoff sim of single benches on clean clones of e3fcd1a): det's ten nominal
  points all in their windows (D1 0.802-0.901 V and 1.086-1.234 V, D2 - D1 63.6-89.3 mV; sf 70 C 0.842 V), the typical
  10 nF hand-over at D2 closed at the 0.9 V strap in 1.59 ms, the typical cold start 755.2 us (pass_late 142.4 mV, S8:
  128.1 mV), drain at tt and ss 70 C as S8's (ss 70 C, 0.9 V strap: DET1 high in the hold, as S8). Not fit to land: in
  det's 30 samples a point, seeds 5, 17 and 24 put D2 - D1 under 30 mV at every 0 C point (-37.0 to 4.3 mV; attempt
  3's misses at 0 C were seeds 11, 19 and 28): in each, D1 and D2 both rise late at the 0.9 V strap, near 1.0-1.17 V.
  A by-hand run of A4's ff 0 C sample 17: BV stands at only 0.51-0.65 V (0.57-0.63 of VSTO: the start-up comparator's
  margin in that sample), so MNV barely conducts; with Z at VSTO MP2A is off as well, and Y falls over milliseconds
  (0.922 V with VSTO at 0.95 V, 0.503 V at 1.03 V). S8's single MN2 with the unlimited MP2A passed these seeds (300 of
  300 at or over 30 mV), though its D1 at the 0.9 V strap spreads with a sigma of 48-52 mV (pending: core_sigma_d1).
- Where this leaves the fix: a limited second stage must hold Y against MN2's leak where the bias is starved (70 C,
  VSTO under 0.85 V) and still pull Y down through a weakly driven MNV where BV stands low (0 C samples); one L 2 with
  two MPL units failed the first, a stack of four with four units the second. Next: MPL at some 20 nA (about 13 I_B,
  under the 40-50 nA of the pump's surplus at D2) with MN2 a single L 2 as in S8, and BV's high level made rail to
  rail (a second inverter after the comparator), so that MNV is a switch in every sample.
- Branches stall-d2 and stall-d3 did not survive into the checkout of the next session; attempt 5 below was
  redrawn from this entry and the commit messages, on branch stall-d5 (from main's 6cac58e), and the rows
  handover10n_d2 and coldstart_mismatch and bench/handover10n.sp were written again there.
- The 10 nF bench's own fault: with the force ramping VSTO from 0 V (50 mV/us, then 1 mV/us) to D2 - 30 mV and a
  40 us hold, DET2 fired 30 mV under its slow-ramp trip with VSTO standing, and the load closed with no charge
  from the pump, on attempt 5 and on S8's design alike. Probes of the core alone (schematic, tt 27 C, outside the
  repository): after a 50 mV/us approach DET2 fired at a held 1.19 V within 0.5 ms on both designs; after a 500 us
  hold at 1.0 V and 0.1 mV/us, D2 lay between 1.19 and 1.20 V; the DC sweep gives D2 at 1.2197 V (attempt 5) and
  1.2242 V (S8), as the 0.03 mV/us ramp does (1.2181, 1.2219 V). After a fast approach the bias takes milliseconds
  to settle. The bench now starts from the operating point at D2 - 30 mV (.nodeset on DET1 and DET2: at that
  level the operating point has both solutions), the settled state. On S8's extracted design it then stalls as the
  issue found: at the 1.2 V strap VSTO peaks at 1.2214 V against D2's 1.2342 V and the run ends after 3000 ring
  periods with the load open (signoff sim handover10n, clean clone of main with the bench copied in; 18.5 minutes
  with some ten other runs on 8 cores); at the 0.9 V strap it closes in 366.6 periods. The same clone's cold start
  over 12 mismatch samples (row coldstart_mismatch) left the load open within the bench's 2.5 ms in samples 3, 7, 8
  and 9; the other 8 closed in 720.4-855.5 us.
- Attempt 5 (commit 93f5c2e, branch stall-d5): MPL at W 2.52 L 2 x 2 on PB (12 I_B, some 12 nA), MN2 as two W 0.42
  L 2 in series, and MNV and MPV on BVB, a rail-to-rail inverter of SU in dref (MBBP, MBBN). Probe run T24 (DC
  sweeps of the core's schematic, tt 27 C): the core's peak draw 23.1 nA before D1 and 28.5 nA before D2 (S8's
  design 106.9 and 171.6 nA). Drawn: MPL beside MP2A, MBBP beside MSUP, MBBN beside MSUN; 6509.3 um2, core.toml
  SIGNOFF PASS. CDET went from 10 to 13.5 fF: the redrawn row gave DET2 0.75 fF to VSTO (0.50 fF before) and
  pwrup_ratio 0.1026 at ff 0 C (dethold, extracted); with 13.5 fF 0.0867. Runs: det with 30 samples at the ten
  points, extracted: 300 of 300 at or over 30 mV (48.8 mV the least, sf 0 C), D1 0.801-0.897 V and 1.081-1.231 V;
  the 10 nF hand-over (schematic, tt): 1042.6 ring periods to the load at the 1.2 V strap (5.18 ms), 499.6 at
  the 0.9 V strap. Sign-off run S16 (make test on a clone of a98357f, stopped after the cold starts, det and the
  hand-overs): all 21 cold starts closed (typical 753.3 us, pass_late 140.6 mV; VSTO up to 1.85 V, S8: 2.23 V),
  but the hand-overs at sf 0 C, 0.9 V strap, 0.4 and 0.6 V withheld t_load_us: the pass switch closed twice and
  three times, a row met in S8. Cause (a by-hand run of S16's sf 0 C 0.4 V deck with the core's nodes saved):
  DET1 fired with Z at 0.50 V, the limited stage's threshold (where MN2 carries MPL's current), while VOK stood at
  0.2 V and VREF still climbed after the fast ramp (0.58 to 0.64 V in 15 us against N5's 0.636-0.641 V); Z fell
  back to 0.28 V, Y rose and the pass switch opened 16 us later. With MPL at 4 and 8 units (the extracted deck
  edited) the same; the schematic passed once. In weak inversion the limit moves the threshold only n VT ln k for k
  times the current, so it cannot be brought back near mid-rail.
- Attempt 6 (commit a71ce07, branch stall-d6): no limit; S8's inverter made 8 times longer on each side (MP2A and
  MP2B LVT, MN2A and MN2B, W 0.42 L 8, two in series a side), which keeps the ratio (threshold near mid-rail) and
  cuts the strength. Tried first on S16's extracted decks, edited: unlimited with L 2/L 4 passed the sf 0 C deck
  once (t_pass 154.8 us after arming) but draws 130.6 nA before D2 (T25's sweep of that netlist); L 8/L 8 once
  (164.8 us), 50.2 nA; L 16/L 16 once (187.5 us), 31.5 nA; ff 0 C 0.4 V 1.2 V strap: pass 88.7 us, load 149.6 us
  (attempt 2 had closed both in one step there); ss 0 C 0.6 V 0.9 V strap: load at 77.3 us, VSTO 1.98 V. Probe run
  T25 on the drawn netlist's schematic: peak 22.1 nA before D1 and 31.4 nA before D2 at tt 27 C, 100.9 nA at ff
  70 C (L 2: 586 nA). The 10 nF hand-over (signoff sim, schematic, tt): 954.6 ring periods at the 1.2 V strap
  (4.74 ms), 467.6 at the 0.9 V strap. Drawn: MP2B beside MP2A (YP joined under the row), MPL removed, PB no
  longer leaves dref; 6609.9 um2, core.toml SIGNOFF PASS.
- With attempt 6, sign-off run S17 (`.ci/run` on a clean clone of a71ce07, empty HOME, 8 cores: 58.0 minutes, user
  356.6 minutes): core.toml SIGNOFF PASS; all 21 cold starts and 42 hand-overs closed, the pass switch once in each
  (the typical cold start 784.6 us, pass_late 158.5 mV); det's 300 samples all at or over 30 mV (39.8 mV the least);
  handover10n_d2 and coldstart_mismatch met. Not fit to land: vpsc_peak_ho_typ and vdev_peak_ho_typ missed, VPSC
  1.808 V in the typical hand-over at the 0.9 V strap, where the load closed with VSTO at 1.278 V (S8: 1.542 V):
  the lag of Z's heavier load (13.4 um2 of gate against 2.5). Its model bench stopped on the model's code before
  model entry M7 (q_load_c -0.026 pC, outside the range that M7 widened).
- Attempt 7 (branch stall-d7): L 12 a side (two L 6 in series). Probe run T26 (as T24): the core's peak draw 26.0
  nA before D1 and 37.6 nA before D2 at tt 27 C, 121 nA at ff 70 C; core 6460.6 um2, core.toml SIGNOFF PASS. Runs
  C7 (signoff sim on the extracted core of stall-d7's first commit): the typical hand-overs closed the load at
  361.6 us (0.9 V strap; VSTO 1.224 V, VPSC 1.466 V) and 329.1 us (1.2 V strap; 1.323 V, 1.567 V); at sf 0 C, 0.4
  V, 0.9 V strap the pass switch closed once (t_load 377.3 us); the 10 nF hand-over at D2 closed after 354.6 ring
  periods (0.9 V strap) and 729.6 (1.2 V strap).
- Landed (commit eb06bbe). Sign-off runs S18 and S19 (`.ci/run` on clean clones of eb06bbe, the same value in every
  row of the sign-off table): core.toml SIGNOFF PASS (6460.6 um2); handover10n_d2 met, 354.6 and 729.6 ring periods,
  where at the 1.2 V strap VSTO rose to 1.226 V, 10 mV under D2's 0.03 mV/us trip (on so slow a rise D2 trips at its
  settled level); coldstart_mismatch 12 of 12 (611.5-1002.4 us); det 300 of 300 samples at or over 30 mV (49.1 mV the
  least). The cost, listed in signoff/pending: the typical cold start's pass_late 155.7 mV (S8: 128.1 mV); the peaks
  at 0.4-0.6 V higher (cold start at sf 0 C 0.6 V: VSTO 2.477 V, VPSC 2.849 V, S8 2.225 and 2.597 V; hand-over at ss 0
  C 0.6 V, 0.9 V strap: 2.451 and 2.875 V, S8 2.23 and 2.65 V); d1_lag found DET1 risen at two of ten points (S8:
  four); CI's user time 427.1 minutes in S19 (S8: 302.9).
- Seen in det's samples with MNL alone and left: at ss 70 C, 0.9 V strap, sample 5 fired D1 at 0.619 V, 0.2 V
  under its D2, at the end of the 0.6 V hold (the start-up's kick of entry 43; the draws differ from S8's, since
  the netlist's device order sets them).

## Core layout

Figures from `signoff run signoff/core.toml` and from decks on its extracted netlist (build/).

### L1. The first-cut core missed its trip once extracted
- Symptom: D1 at the 1.2 V strap 1.256 V (schematic) and 1.439 V (extracted) at ss 0 C.
- Cause: the drawn wells load pA nodes: each divider PMOS's own n-well adds capacitance to VSS, so the divider's
  capacitive ratio no longer equals its DC ratio, and each MT's p-well islands and finger strips add about 46 fF
  from Z to VSTO. Without the divider nodes' capacitance the same deck gives 1.375 V; without Z1's, 1.404 V.
- Fix: the third design's compensated divider (200 fF across each element).

### L2. A false VSTO-Z1 junction from Magic
- Symptom: an MT dummy tied wholly to VSTO inside Z1's p-well came out with as = 74.7 um2 and ps = 703 um, and D1
  did not trip before 1.45 V at ss.
- Cause: Magic's flat netlist puts a node's remaining n+ area on a shorted dummy, and the kit's extraction counts
  n-taps with n-diffusion.
- Fix: no dummy transistor with VSTO diffusion in a Z p-well; dummy poly at those ends.

### L3. Finger-by-finger extraction moves the current of a wide device
- Symptom: MT as ten W = 10 devices drew 69.6 pA against 65.0 pA as one W = 100 nf = 10 device (+7 %, tt 27 C,
  Vgs = 0, Vds = 0.5 V); MS split the same way differed by 0.5 %.
- Cause: the kit's models bin on the instance W. Open: part of the 43 mV between schematic and extraction without
  wiring capacitance.

### L4. D1 and D2 had unequal parasitics
- Symptom: with MT2 as one 10-finger island, Z1 carried 53 fF and Z2 41 fF.
- Fix: each MT as two mirrored 5-finger islands (A B B A): 53.4 and 55.0 fF.

### L5. The third design's drawing: p-wells, taps and DRC
- Row A's NMOS were not extracted (LVS found no MS1, MP2 or MK and row A's bodies on VSS): the kit's device cells
  drawn without a guard ring bring no p-well, so inside the deep n-well nothing made an isolated p-well. Fix: p-well
  painted over the hole in the n-well.
- S shorted to VSTO in LVS: the kit's n-tap guard ring fills its whole box with n-well, and drawn after the hole was
  erased it refilled it. Fix: n-ring first, then the hole, then p-well, then the p-ring.
- capm.11 and capm.2b_a: tracks 1.0 um above the MIM plates (1.34 um needed from capm); they start 1.6 um above
  now. nwell.2a: MSW's well 1 um from the dummy's well; 1.4 um now.

### L6. The third design's extracted trip stuck at 1.45 V at ss 0 C
- Symptom: DET1 rose only at the top of the ramp (1.45 V); wiring 798 fF, Z1 47.6 fF, Z2 28.4 fF.
- Cause: risers at the block's edges made 70-130 um tracks. On the 0.03 mV/us ramp each divider node's load to VSS
  lowers its tap's share (the MIM ladder, not the PMOS diodes, sets the ratio there), and Z's capacitance slows its
  fall at pA. Deleting only the divider nodes' wiring capacitance to VSS moved the trip from 1.372 V to 1.161 V.
- Fix: MIMs under their divider PMOS, CB beside its K devices, risers near their pins, Z1 and Z2 on one track height
  (1.45 to 1.378 V); m2 plates on VSTO under the bottom plates of CD0-CD4 (N1-N5), which offset the nodes' load to
  VSS by a load to VSTO (1.378 to 1.211 V). Open: Z1's 16 fF still costs about 75 mV at ss, and S carries 40 fF from
  the p-well on the deep n-well.

### L7. The fourth design's MIMs blocked the channel under them
- Symptom: "no place for the riser" (DT_2, then Z_2) once CT, CM and CL lay 0.3 um over band B's base.
- Cause: a MIM keeps other nets' m3 1.34 um from its capm (capm.11); the highest tracks of the channel under band
  B sit 0.45-0.55 um under the row, so the keep-out covered the risers' ends across the plates' whole width.
- Fix: the plates over band B and over the detectors' rows start 1.25 um over their row's base (tracks now end
  0.35 um under a row; the keep-out then ends above the top track); the keep-out on a plate's right side reaches
  its m3 (1.66 um past capm, where the bottom plate's via3 strip lies) plus 0.4 um (L10).

### L8. The fourth design's first DRC: MIM spacing and m3 notches
- capm.11: CNB's plate 2.64 um from CY_2's capm (3.0 um needed: 1.66 um of plate past capm, then 1.34 um).
  Fix: the places of section 2 keep 3.0 um between one capm and the next.
- m3.6 (area under 0.24 um2): a MIM tail that lands on a track at its own height was a via3 pad alone. Fix: every
  riser and tail at least 0.6 um long.
- m3.2: the risers (0.30 um) were narrower than the via2 and via3 pads (0.33 um), leaving 0.015 um notches
  between a tail's two pads; and two risers of one net (N2: CM's tail and the net's riser) stood 0.5 um apart.
  Fix: risers as wide as the pads; risers of one net coincide or keep the riser pitch.

### L9. Channels and risers that do not settle
- Symptom: with CX at x = 13.0 or 13.2 um, and again once the W 2 L 4 mirrors shared a row, the place loop
  alternated between two track counts (17 and 18 in channel 4) for all 12 passes and stopped; the first pass's
  errors (a tail across CBST, no place for VSS, no channel under a tail) came from rows that later passes moved.
- Cause: rows move with the track counts, and a riser's span (so its place and the tracks it lengthens) moves with
  them: VREF's riser went to x = -0.38 um in one pass and 6.45 um in the next, and six others followed it.
- Fix: a riser keeps its last pass's place while that is still free, so the loop settles (3-4 passes); clashes
  are errors only once it has.

### L10. Denser rows and shared tracks: DRC and LVS on the way to 5745 um2
- LVS: the VREF chain's G1-G4 split once a net's pins from both rows of a channel shared one track: the track was
  drawn as two pieces, one for each side's pins, that did not meet. Fix: one piece over both sides' places.
- m1.2 and via spacing: a stub from below and one from above of the same net landed 0.28 um apart on that track.
  Fix: one via, the other stub joined to it by an m1 bar. m1.2 between two nets' stubs, one from each side, on
  adjacent tracks at one x (pads 0.32 um tall on a 0.45 um pitch): the check allowed 0.30 um where 0.46 um is
  needed. Fix: 0.46 um pitch, and the check counts both pads; where it finds such a pair on one shared track, the
  two nets go back to a track for each side.
- LU.2: with the mirrors in one row, the VREF chain's and the sinks' middles lay more than 15 um from a p-tap.
  Fix: a p-tap in the middle of each.
- nwell.2a: 1.0 um between groups put the divider's last well 1.0 um from the feed's (1.27 um needed between wells
  of two nets). Fix: "||", 1.6 um, there.
- m3.3d: a MIM's bottom plate is wide metal, 0.4 um from other nets' m3 (0.3 um was kept). Fix: keep-out 0.4 um.

### L11. DET rose at power-up in the extracted core (pwrup_ratio, found with signoff/narkick.toml's det bench)
- Symptom: with the core of 5489 um2 (core.toml passing), `signoff sim signoff/narkick.toml det --samples 0` gave
  pwrup_ratio 0.22-0.37 over the ten corners (row: at most 0.1); the schematic gives 0.015-0.064 (--schematic).
- Cause: DET's wiring coupled to nets that rise with VSTO while the output stage is held off: CDET lay over band A,
  so DET ran a riser the height of the block beside N2's; then, once CDET was beside the detectors, DET's track
  shared the channel with Y (2.8 fF), K (1.9 fF), Z, STRAP and BV. Deleting DET's coupling capacitors but those to
  VSS in the extracted deck gave 0.038-0.049 (tt and ff 0 C); deleting DET1-K alone took DET1 from 0.145 to 0.072.
- Fix: CBST and CX over band A; CDET over the detectors' row beside its output stage, its tail in the channel
  under the row, where DET's pins land (DET's drain strip at the bottom); every gate of that row whose net rises at
  power-up (Y, K, Z, STRAP, BV) leaves upwards, and MHS's HZ leaves at the top; det2's small devices in det1's
  order mirrored (they were not: DET2 ran 26 um from MI1P_2 to MI1N_2). DET1 and DET2 now carry 4.4 fF each, 3.5 fF
  of it to VSS: pwrup_ratio 0.029-0.091 over the ten corners (ff 0 C 0.091), and d1_trip_09, d1_trip_12 and
  d2_above_d1 met there too (det bench, --samples 0). Steps on the way: 0.038-0.111 (CDET beside the row, the
  rising gates up), then 0.034-0.110 (CDET by the output stage; DET2 still beside HZ_2, 1.0 fF).

### L12. The drawn tap sagged 7 % under its share on ramps
- Symptom: the extracted core's N5 read 0.347-0.348 VSTO on 1 and 10 mV/us ramps at tt 27 C against 3/8 (the
  schematic 0.356-0.360); the extracted D1 trips ran 8-61 mV above the schematic's at 0 C (det bench).
- Cause: the bottom MIM CL was C/3 less the tap devices' 30 fF alone; the drawing adds 59 fF from N5 to VSS, 24 fF to
  VREF (28 fF to N2 and 10 fF to VSTO offset part of it).
- Fix: CL 15.86 -> 14.7 um (0.503 -> 0.432 pF, spice/core/rsel.spice and the drawing): the extracted tap reads
  0.3736 VSTO at 1 mV/us and 0.3724 at 0.03 mV/us (tt 27 C, a probe deck of the extracted core); the schematic,
  which lacks the wiring, now reads 0.379-0.389.

### L13. The start-up's new devices widened one row by 20 um
- Symptom: with core entry 44's devices added to section 1 of layout/core.tcl (PXC in the feed row, MLD/MLO at W 2
  L 4 and the XC mirror NXD/NXM beside MSW and MSUP and in the W 2 L 4 group, MSU at L 8), the sinks' row grew from
  58.4 to 79.0 um against 64.7 um for the widest other row.
- Fix: MLD/MLO back in the feed row (70.6 um), NXD/NXM in the W 2 L 4 group as M D M D M (73.0 um). `signoff run
  signoff/core.toml` (commit after cd68b3f): DRC, LVS and PEX pass; area 6082 um2 (5369 before), over the plan's
  0.005 mm2 for the core, which the fourth design's 5369 um2 already passed (listed: core_area).

## Model (model/narkick.sv, narkick/extract.py, bench `model`)

Figures come from `python3 -m narkick.extract` on signoff's tt header and netlist (the core extracted), then from
`signoff sim signoff/narkick.toml model --corner tt`; the transistor hand-over is bench/handover.sp at the 1.2 V
strap, 345.2 us in every attempt (its D1 1.1226 V).

### M1. A static pump from held currents runs the 50 pF hand-over 48 % fast (attempt 1)
- Symptom: err_pct 48.1: the model's hand-over took 179.2 us; its pass switch closed 140.6 us after arming, the
  transistors' 231.9 us, though the model's trip and lag put DET1 at a higher VSTO (1.309 V; the transistors' DET1
  rose near 1.311 V).
- Cause: the pump's current held at each VSTO (pump_hold: 144 nA at 1.0 V, as bench/pump.sp's 143 nA) is its
  steady state. While VSTO rises, the pump's own flying nodes must rise with it and take part of that current: ring
  and pump alone charging 50 pF from a hold at D1 - 0.3 V took 1.48-1.83 times the time that the held currents give
  (0.1 V windows from 0.85 to 1.35 V), the same as the whole IP's hand-over (1.46-1.89 times). The other blocks play
  no part in it.
- Fix: the pump has a capacitance of its own on VSTO while the clock runs, C_pump, from a charge-up run
  (pump_charge: 50 pF from D1 - 0.2 V to D1 + 0.1 V, 197.8 us against 113.7 us from the held currents; C_pump
  36.9 pF).

### M2. The switch events take more charge than C_B and C_L (attempt 2)
- Symptom: with C_pump, err_pct 26.6: the pass switch closed at 215.0 us (transistors 231.9 us), but the load
  closed 38.4 us after it in the model and 113.3 us in the transistors.
- Cause: at DET1 the transistors' VSTO fell 53 mV (1.311 V to 1.258 V): about 16 mV as DET1's output stage
  switched, before the pass switch closed, and 32 mV as it closed, where 1 pF of C_B on 50 pF gives 26 mV. The
  model shared 1 pF with 87 pF (C_STO and C_pump), a 15 mV step, so VSTO started 35 mV higher after the pass-on and
  reached D2 plus its lag early. Raising C_B to 3 pF in the model (a check, not a fix) moved the hand-over to
  299.6 us.
- Fix: a block run of ring, psc, core and switches on 50 pF charged by 100 nA (switch_events) gives the charge that
  the blocks take from VSTO within 5 us of each DET edge, less their steady drain and the charge into C_B, C_L,
  R_B, R_L: q_pass 1.95 pC, q_load 2.68 pC. Each switch event takes it from the node as it shares (model/narkick.sv).
  err_pct 16.04 (model 289.8 us), met (attempt 3, the one kept).

### M3. The lag the model takes from constant ramps misses the transistors' D2 (open, within the row)
- Symptom: the model's load closes 74.8 us after its pass switch, the transistors' 113.3 us; D2 rose with VSTO at
  about 1.325 V in the transistors, while the model's slope table (96 mV at 0.3 mV/us, 193 mV at 1 mV/us over the
  reference trip) put it lower.
- Cause: the core's lag has memory: its taps follow VSTO through nodes charged by currents exponential in the
  overdrive (the lag grows about 90 mV a decade of slope above 0.3 mV/us, core entry 31), so after a faster ramp a
  slowing VSTO is still seen late. The model reads the lag at the present slope only.
- Open: a detector state that follows VSTO through that exponential law would carry the memory; err_pct is within
  its 20 % without it.

### M4. The model bench stops on the drawn fourth core (open)
- Symptom: sign-off run S6 (clean clone of commit 213c1a1): `core_lag_10000: the detectors did not both switch on
  the ramp`; the run at 10 mV/us ended 2 us after VSTO reached its top (D2 + 0.45 V). With the top held 200 us
  (narkick/extract.py) the next run (M6, `signoff sim signoff/narkick.toml model --corner tt`, same circuits) stopped
  at `drain_0p300: DET1 rose to 0.13 of VSTO in the hold at 0.3 V (DR8)`.
- Cause: the fourth core's lag at 10 mV/us is over 0.45 V (det's d1_lag, core entry 40); at 0.3 V with the ring
  running, DET1 sits at 39 mV in the drawn core (the det bench's power-up ratio reads at most 0.087 from 0.2 V up,
  without the ring).
- Open: model_agreement is listed; the model bench on the schematic core gave err_pct 2.8 % (commit 6bf9612).

### M5. The model bench's drain hold read the approach's coupling as a detector that rose (fixed; the row now measured and missed)
- Symptom: run M6 (entry M4) stopped at `drain_0p300: DET1 rose to 0.13 of VSTO in the hold at 0.3 V (DR8)`.
- Cause: the check took DET1/VSTO over the whole hold from the approach's end. The hold's waveform (run M7 below,
  drain_0p300/hold.txt) has DET1 at 37.9 mV at the approach's end (6.0 us, 50 mV/us from 0 V, the ring starting),
  17.7 mV at 7 us, 0.1 mV by 10 us and under 0.1 mV through the rest of the hold (to 536 us): the approach's
  coupling into DET1, a power-up figure, not a detector that rose. bench/drain.sp reads its DET maxima over the
  window of its mean only.
- Fix: narkick/extract.py reads DET1 and DET2 over the mean's window (ring periods 40-60), as bench/drain.sp does.
  The power-up figure in the whole IP at 0.3 V (0.126 of VSTO, with ring, psc and switches on the core, over the
  det bench's 0.1) is listed (pending: pwrup_in_ip).
- Run M7: `signoff sim signoff/narkick.toml model --corner tt` on commit 7073a12 with this change: every block run
  ended; err_pct 36.36 (t_load 396.43 us transistors, 252.30 us model; row at most 20: missed), t_ready_10nf_ms
  76.41 (met), 383 s of CPU. The model's hand-over (+case=handover with the run's parameters): t_pass 167.96 us,
  pass_late 119.5 mV; the transistors': t_pass 192.33 us, pass_late 74.7 mV. The model's D1 lag table (constant
  ramps on an ideal source from D1 - 0.3 V) reads 115-238 mV at 1-3 mV/us against the transistors' 75 mV in the
  hand-over, and the time from the pass to the load is 84 us in the model against 204 us (model_lag_memory).
- Tried: the lag run at 1.5 mV/us as a staircase (the pump's two steps a ring period at tt, each in 0.2 us; run
  M7's core_lag_1000 deck rerun by hand with SPICE_USERINIT_DIR) against the same smooth ramp: D1's lag 162.14
  against 162.05 mV, D2's trip 1.41384 against 1.41339 V. The pump's ripple is not what makes the hand-over's lag
  75 mV; not kept.
- The model bench at 0.6 V outside CI (review rows R15a2 and R15b, commit 58d2764's circuits): at ss 0 C every block
  run ended, but the switch-event run's load charge came out -0.146 pC (the charge about DET2's edge less the
  steady drain before it; a drain that steps down at the edge reads as a negative charge), which the model's
  parameter file refuses; at ff 70 C the switch-event run (50 pF charged by 100 nA with the ring at MHz) had not
  ended after 42 minutes of CPU and was stopped. Open: a load charge read against the drain on both sides of the
  edge, and a switch-event run bounded by ring periods at 0.6 V.

### M6. The drain holds fired DET1 at D1 - 20 mV on the fifth core (fixed: holds from operating points)
- Symptom: run M8 (`signoff sim signoff/narkick.toml model --corner tt` on commit a98357f, the fifth core, extracted)
  stopped at `drain_1p132: DET1 rose to 1.00 of VSTO in the hold at 1.132 V (DR8)`: the hold at D1 - 20 mV (D1
  1.1519 V from core_ref).
- Cause: the holds came from 0 V at 50 mV/us; after such an approach and a stop the fifth core's bias takes
  milliseconds to settle and the trips read 20-30 mV low meanwhile. The same approach also read the drain of an
  unsettled core: run M8's holds at 0.3, 0.552, 0.852 and 1.052 V gave 0.19, 1.31, 3.26 and 6.88 nA, the same levels
  held from an operating point (run M9, by hand with narkick.extract's decks on M8's header and netlist) 0.05, 0.76,
  4.13 and 8.22 nA.
- Fix: bench/model/drain_hold.sp starts from an operating point at the level, the core's settled state (as
  bench/handover10n.sp starts). Tried on the way (M9): VSTO from the operating point at D2 - 30 mV up to D2 - 8 mV at
  1 V/s with the ring stopped, then the ring: 26.7 nA over ring periods 5-10 rising to 27.3 nA over 50-60, against
  27.6 nA from the operating point at D2 - 8 mV, in 15 minutes of one core (the deck's 50 ns step over the 22 ms ramp);
  not kept.
- Run M10 (the model bench with the holds from operating points, the detectors' outputs set by .ic) stopped at
  `drain1_1p2176: DET2 rose to 0.51 of VSTO in the hold at 1.218 V`, the hold at D2 - 10 mV, which in M9 held with
  19.8 nA: inside a hysteresis band the operating point has both solutions, the outputs do not reach back to the
  nodes that hold a detector's state, and Newton's path chose (in M10 after a failed dynamic gmin stepping). The
  decks now set each detector's second-stage nodes Z and Y as well (.nodeset; narkick/extract.py names them as the
  netlist spells them, xcore.x3.z in the schematic core, xcore.x3_z in the extracted one, since a name that the
  netlist lacks stops ngspice on a .nodeset syntax error). With them the hold at D2 - 10 mV gave 19.83 nA, D2 - 8 mV
  27.64 nA, and DET2 rose at D2 - 7 mV and over, as in M9.
- Run M11 then stopped at the parameter file: the load-on's charge came out -0.049 pC (the switch gives charge to
  VSTO; its window's mean current 0-5 us after DET2's edge is -19.6 nA), outside the file's 0-1 nC. The range is now
  -1..1 nC.

### M7. The drain between D1 and D2, and the 10 nF hand-over at D2 (row model_10nf_d2; attempt 1, met)
- The model took its drain from holds below D1 alone, held at its last value above D1, so it had no term for the
  detectors' second stage near D2 (R18; core entry 45). Now I_drain = [not DET1] I_drain0(V) + [DET1] I_drain1(V):
  drain1 is held with DET1 high and the pass switch closed, less the current that the switch passes to R_B (the
  model's own), at D1 and at D2 - 30, 20, 15, 10, 8, 6 and 4 mV; the levels less than 10 mV under a trip may lie over
  the detector's settled trip, and the table ends under the first at which the detector rose. The model's +case=d2
  mirrors bench/handover10n.sp (10 nF, C_B and C_L 200 pF, from D2 - 30 mV with the pass switch closed and the ring
  running), and the model bench runs that bench on the same header and netlist.
- Run M13 (`signoff sim signoff/narkick.toml model --corner tt`, 308 s wall, 4 runs at once): drain1 11.0 nA at D1,
  12.4 at D2 - 30 mV, 13.8 at D2 - 15 mV, 19.8 at D2 - 10 mV, 27.6 at D2 - 8 mV, DET2 up at D2 - 6 mV (the drain below
  D1: 10.6 nA at D1 - 20 mV, 21.5 at D1 - 10 mV, DET1 up at D1 - 7 mV). The transistors (D2 1.22829 V, released at
  1.19829 V) closed the load 3.90957 ms (786.6 ring periods) after the release, VSTO's peak 1.22166 V (D2 - 6.6 mV);
  the model (D2 1.22763 V) in 4.43302 ms (899.3 periods): err_10nf_d2_pct 13.39 (row at most 20: met). The model's
  peak, 1.2232 V (D2 - 4.4 mV), is now taken at each step's end before a switch shares (M13 printed 1.2226 V, the
  step before). With drain1 set to the drain below D1 (the model before this entry, on M13's parameters) 4.772 ms,
  22.1 %.
- What is left: the model's D2 trips at its lag for 10 V/s (-4.4 mV; the table is held under its slowest slope),
  where the transistors, nearer their settled trip (7-8 mV under D2), closed 2.2 mV lower and so skipped the
  steepest part of the drain; a lag point at 0 V/s from the holds' settled trip is the lever. M13's other figures:
  err_pct 21.46 (50 pF hand-over: transistors 306.857 us, model 241.011 us; with drain1 set to the drain below D1,
  247.5 us), t_ready_10nf_ms 76.82 (78.48 without drain1).
- On the core of core entry 45's attempt 6 (the second stage at L 16, whose settled trips lie 12-15 mV under the
  slow-ramp trips, probe run T25): run M15 (signoff sim model at tt on e2f604c's parent) stopped at
  `drain_1p1496: DET1 rose to 0.53 of VSTO in the hold at 1.15 V (DR8)`, the hold at D1 - 10 mV, which was not
  counted as near its trip. NEAR_TRIP (the levels that may lie over the settled trip) is now 25 mV. Run M16 (the
  same at e2f604c, extracted core, 397 s wall, 4 runs at once): the tables end at D1 - 20 mV (12.1 nA at most) and
  D2 - 15 mV (21.4 nA); the transistors closed the 10 nF hand-over 694.6 ring periods after the release (D2
  1.2366 V, VSTO's peak 1.2263 V), the model within err_10nf_d2_pct 17.78 (row met); err_pct 31.26 (transistors
  333.46 us, model 229.21 us: model_agreement still missed), t_ready_10nf_ms 77.56.

## CI cost

Attempts to cut the CPU time of the ring-driven sign-off benches without moving their figures. Each was run on
one core a run (ngspice, one thread) from the sign-off run folders' decks at the named point, against the figures
of a clean-clone sign-off run of the same commit (f72795b). The tolerance held to: times within 1-2 %, currents
within 2 %, other figures unchanged in meaning. Only the last entry's change was kept.

- **A larger tmax moved the ring's frequency.** Symptom: pump at sf, 0 C, 0.4 V with the transient's tmax at
  200 ns or 500 ns instead of 50 ns printed f_ck_khz 167.1 and 159.9 against 137.9, and iout_na moved -0.7 %;
  power at tt (0.3 V, 27 C) moved iout_na -1.8 % at 500 ns. The runs were not faster either (300 s and 326 s
  against 314 s): a quarter to a third of their steps were rejected. Cause: at 0.4 V and below the ring's
  edges are slow, and the local error control alone does not hold their timing; the 50 ns tmax does. Fix: none;
  tmax stays 50 ns on every bench.
- **A 10 us hand-over hold moved t_load_us by 15 %.** Symptom: with the force held for 40 ring periods and at
  least 10 us (not 40 us), hand-over at tt, strap 0, 0 C, 0.6 V printed t_load_us 31.46 against 37.15, and
  pass_late_mv moved 6-20 % at four other 0.6 V points (t_load_us within 0.8 % there). Cause: at 0.6 V the 40 us
  floor, not the period count, sets how far psc and the pass switch's driver settle before the release. Fix:
  none; the hold stays 40 periods and at least 40 us (it is 40-45 % of the 0.6 V runs' CPU).
- **ngspice's device bypass moved the drain and cold-start figures.** Symptom: `bypass=1` in [spice] options cut
  the CPU by 18-28 % (hand-over fs strap 1 70 C 0.6 V 276 -> 209 s, cold start tt 70 C 0.6 V 201 -> 165 s,
  drain ff strap 0 70 C 335 -> 240 s) but drain's i_na moved +6.6 % (hold 1 -75 %), the cold start's t_ready_us
  -1.7 % and the hand-over's pass_late_mv -14 %; D1's trip moved 1 mV at tt 0 C. Cause: bypass reuses a device's
  last linearisation while its terminal voltages move less than the tolerances, which changes the steps taken;
  drain's 20-count means and pass_late_mv follow the steps closely. Fix: none; bypass stays off.
- **Other solver options gave little or moved the steps.** On the first 150 ring periods of the hand-over at fs,
  strap 1, 70 C, 0.6 V (80 s, 22791 steps, 31 % of them rejected): abstol 1e-12 -9 % CPU (steps +2.6 %);
  itl4=40 the same steps (the rejections are the local error test's, not Newton's); vntol 1e-5 more steps;
  chgtol 1e-13 -17 % steps (it loosens the error test on the ring's fF nodes, as tmax did). Removing the ring
  period count's B-sources changed nothing. Fix: none kept; [spice] options stay as they were.
- **The core copy costs 30 % of each whole-IP step.** Symptom: the same 150-period hand-over with bench/coreref.inc
  left out (D1 given) took 48.5 s against 69.8 s, with the same number of steps. Cause: the copy's 78 transistors
  (the IP has 175) are evaluated at every step of every whole-IP bench, also in pump, power and startup, which do
  not use D1. Whole runs with the copy left out and D1 set to the value the copy gave: hand-over fs, strap 1,
  70 C, 0.6 V 276 -> 197 s (t_load_us 40.2379 -> 40.2328, pass_late_mv 284.468 -> 284.339, vdev_max_v +0.01 %),
  cold start tt, 70 C, 0.6 V 201 -> 133 s (t_ready_us 69.4182 -> 69.4183, pass_late_mv +0.09 %). Open:
  bench/ip.inc and bench/coreref.inc belong to the core's redesign; taking the copy out of the benches that do not
  read D1 (pump, power, startup) and out of the hand-over's and cold start's second transient (D1 from the IP's
  own core with VSTO forced and the TEG at 0 V, then a reset) would take this share off.
- **A 100-period pump settling put the window into a burst of the period count.** Symptom: with 100 periods of
  settling (window 100-149, run ended at 160) pump at tt, 70 C, 0.4 V printed iout_na -52956 and f_ck_khz 9e6;
  ff 70 C and fs 0 C moved iout_na -1.5 % and -1.2 % and f_ck_khz -38 % and +28 %; sf and ss 0 C stayed within
  0.2 %. Cause: the count node (bench/ip.inc: |ddt(CKQ)|/2 into 1 F) jumps where the solver rejects a step at
  a CK edge: at tt, 70 C, 0.4 V it rose 118 on one falling edge at 18.05 us and by 70 us read 521 against 117
  rising CK crossings (the ring runs at about 1.9 MHz there; the pump bench printed 7704 kHz). The base's window
  at 400-449 spans about 12 real periods at that point. Fix: the pump rows keep 400 periods; only the power row
  (tt, 0.3 V, 27 C, where the count follows CK: 20 rejected steps in the run, f_ck_khz 200.27 either way) takes
  100 (bench/power.sp: iout_na 143.718 -> 143.623, pin_uw 0.814166 -> 0.814216, 147 s -> 41 s of CPU). Open: a
  count that cannot jump (bench/ip.inc) would let the pump and drain windows and every count-bounded run be set
  by real periods.
- **The ring-period count jumped, also with hysteresis in front of it; a master-slave pair counts exactly.**
  Symptom: at tt, 70 C, 0.4 V (pump bench's deck, 80 us, CK's crossings counted from the saved waveform) the
  count node read 252.7 for 133 real periods. A Schmitt trigger in front of it (a B-source comparator of CK at
  0.6 VIN rising and 0.4 VIN falling, its state q through 1 MOhm into 1 fF), counted as before by |ddt(q)|/2 into
  1 F, still read 232.8; the same q with its derivative taken by a real 1 nF capacitor read 136.2 (2.6 % over,
  from the integrator's overshoot of q at each edge). Cause: the jumps are ngspice's ddt() of a B-source across
  rejected steps, not CK's shape; a comparator with hysteresis does not remove them. Fix: bench/ip.inc and
  bench/drain.sp count with no derivative at all: q (the Schmitt trigger's state, 10 ns through 1 MOhm and 10 fF)
  gates a master-slave pair of 1 F nodes (1 ns time constants, gates that do not overlap): the master takes cnt +
  1 while q is high, cnt takes the master while q is low. V(cnt) steps by exactly 1 as each period ends (it read
  134.00005 against 134 full periods of CK in the 80 us) and crosses k - 0.5 as the k-th ends; pump, drain and
  startup read their windows at k - 0.5, and the hand-over's force opens as the count steps to 40 (it was 40.1 on
  the smooth count). A 1 ns state (1 fF) cost 10.6 % more Newton iterations than the old count (71290 against
  64461 in the same 80 us; the positive feedback of the trigger needs iterations at each edge) and counted
  partial periods on short swings of CK at 0.3 V (a count 2.24 over 60 periods at tt, 27 C, in a rerun of the
  power deck without signoff's .spiceinit); a pair gated straight from two comparators of CK (no state q) drifted
  by fractions of a count; the 10 ns state costs 4.1 % (67093) and counted every period of CK in the three runs
  that saved it (pump tt 70 C, power tt 27 C 0.3 V, startup tt 0 C 0.4 V). Figures that moved, run on 82c791c's
  decks with --schematic, before against after (both with gmin 1e-15, abstol 1e-15, gear): at 70 C the windows
  are now real periods. pump tt 70 C 0.4 V: f_ck_khz 8026 -> 1886 (CK's period 535.8 ns from the waveform),
  iout_na 1326.6 -> 1291.5 (-2.6 %: the 400 periods of settling and the 49-period window are real, the window
  220-246 us in place of 57-63 us), pin_uw 13.56 -> 13.72, CPU 32 -> 154 s. pump ss 0 C 0.4 V: f_ck_khz 174.2 ->
  213.3 (the old count ran 18 % slow there: its 400 were some 490 real periods), iout_na 348.086 -> 348.394,
  pin_uw 1.62474 -> 1.62429, CPU 168 -> 159 s. drain ff strap 0 70 C: f_ck_khz 6877 -> 6245, the holds 200 real
  periods (32.0 us) in place of 200 counts (29.1 us), i_na 6.72 -> 6.03 (the largest of three 20-period means,
  each now over 20 real periods; the holds' means moved 2-11 % between two versions of the count, as bypass moved
  them: they follow the steps), CPU 258 -> 293 s. power tt 0.3 V 27 C: f_ck_khz 200.27 -> 202.89 (202.87 from
  CK's waveform: the old 49 counts spanned 49.6 real periods), iout_na 134.668 -> 134.917, pin_uw 0.814219 ->
  0.813595. startup tt at 7 points: t_up_us within 0.03 %; its f_ck_khz (5 periods from half of t_up) moved up to
  -20 % at 0 C and 0.6 V (698.7 -> 559.8 kHz at 0 C 0.4 V, where CK's waveform gives 1.786 us: 559.9 kHz); in the
  first 15-36 periods of a start the old count ran up to 6.5 counts ahead of the ring (2.6 behind at 0.25 V, 70
  C). Figures that held: cold start tt 70 C 0.6 V t_ready_us 61.2018 -> 61.2001, vsto_max_v 1.50723 -> 1.50711,
  pass_late_mv 137.96 -> 138.94, CPU 161 -> 144 s; hand-over fs strap 1 70 C 0.6 V t_load_us 34.9281 -> 34.9080,
  vsto_max_v 1.53319 -> 1.53365, vdev_max_v 1.87218 -> 1.87262, CPU 260 -> 245 s, but pass_late_mv 216.8 -> 176.0
  (see the next entry).
- **The hand-over's pass_late_mv follows the step placement at 0.6 V.** Symptom: at fs, strap 1, 70 C, 0.6 V it
  read 216.8 (base), 217.7 (count with a 1 ns state), 176.0 (the count kept) and 219.2 (the kept count with KLU),
  while t_pass_us moved 26.21, 26.21, 26.17, 26.22. Cause (likely; not yet shown on a waveform): pass_late_mv is
  VSTO at the instant VCTL crosses 0.9 VSTO, inside the charge shared from the 50 pF storage into the boost
  controller's 1 pF as the pass switch closes; VSTO should fall some 27 mV (C_B / C_STO of 1.4 V) within it, and
  where the crossing's time lands in it depends on the steps taken there. The other times and peaks moved 0.3 %
  or less. Open: a figure read before or after the closure (VSTO at arming plus the ramp, or VSTO 1 us before
  t_pass) would not follow the steps; the row (pass_late, at most 100 mV) fails at this point either way.
- **Where the 0.6 V hand-over's CPU goes.** Measured on the base deck at fs, strap 1, 70 C, 0.6 V with the run
  split at 41 us (rerun without signoff's .spiceinit, last entry; the base run itself took 260 s): D1's ramp 2010
  steps (about 2 % of the run), the 41 us hold 45351 steps, the charge to the load's closure (43.7 us) 49083: the
  same rate in both phases, about 1110 steps a microsecond, or some 200 steps a ring period (about 475 periods of
  a 5.6 MHz ring), against about 120 a period at tt, 70 C, 0.4 V (15882 steps in 80 us, 135 periods, 32 % of them
  rejected; 31 % at 0.6 V in an entry above). The cost is per ring period at every phase, so no change of bench
  short of fewer periods (the 10 us hold, entry above) cuts it; none kept.
- **KLU moved the detector bench's settling time.** `klu` in [spice] options (ngspice's other sparse solver; the
  build uses Sparse 1.3 by default) kept the whole-IP figures (pump tt 70 C iout_na 1291.54 -> 1291.72, power
  134.917 -> 134.940, cold start tt 70 C 0.6 V t_ready_us 61.2001 -> 61.2003, hand-over fs strap 1 70 C 0.6 V
  t_load_us 34.908 -> 35.027) but at det tt 0 C t_settle_12_us went 5.81 -> 6.71 (+15 %), t_hold_hi_us 3258 ->
  3426 (+5 %) and d1_09_v 0.85598 -> 0.85622. CPU: -9 % on the hand-over and the pump, +2 % on the cold start, -4
  % on power (single runs on a shared machine; the same 80 us deck ran 36-45 s with KLU and 44-51 s without,
  abstol 1e-15 to 1e-12). The circuit is small (175 transistors), so the solver is likely a small part of a step
  beside the models' evaluation. Fix: none; the options keep Sparse.
- **A settling shorter than 400 periods would move the pump rows by up to 3.5 %.** With the count exact, the pump
  deck's means over 49 periods after 50-350 periods of settling (same run) read 1246-1289 nA at tt 70 C against
  1291.5 after 400 (a slow swing, the same with KLU), and 1304-1376 nA at ff 70 C against 1373.2 (a KLU run;
  still rising 0.1 % per 50 periods). Fix: none; settle stays 400.
- **Decks rerun by hand lose signoff's .spiceinit.** Symptom: the power deck rerun with `ngspice -b run.sp` in
  its run folder printed iout_na 153.9 and pin_uw 0.748 against 134.9 and 0.814. Cause: signoff points
  SPICE_USERINIT_DIR at the run's spice/ folder, whose .spiceinit sets ngbehavior=hsa; without it the kit's
  models differ (Benches: pfet_01v8_lvt). Fix: reruns set SPICE_USERINIT_DIR=<out>/spice; step and iteration
  counts compared here between variants all ran the same way.
- **S6 measured against S5 (the issue's 40 %).** The user time of S6's `.ci/run` (a clean clone of commit 213c1a1,
  8 cores, empty HOME; it includes `make venv`) was 19971 s and its wall time 47.4 minutes; S5's `make test` (a clean
  clone of commit f72795b, 4 cores) 14299 s: 140 %. What came off: the core copy in every whole-IP deck (about 30 %
  of those runs) and the power bench's settling. What came on: det on the drawn core with 300 samples, its holds at a
  0.5 us step and its 120 us lag run (93 s of CPU a nominal point at ss 0 C), the exact period count (the 70 C pump
  runs now span 400 whole periods), and RP 400 kOhm (more ring periods per 0.6 V run). Levers not taken: a split det
  bench (the planted faults rerun all of det, holds and lag included, for one row), and the 1 aF count nodes of branch
  ci-cpu2 (commit 123a912), not merged because S6 ran the 1 F version.
- **S8 (clean clone of commit f7c24b4, 8 cores):** 18171 s of user time, 39.3 minutes wall, 127 % of S5's 14299 s:
  det split into det and dethold (the faults' reruns 28 s), the core with its new start-up. On 2 cores it would take
  some 151 minutes, over CI's 120. Wall seconds by bench (8 runs at once): handover 8588, coldstart 3181, pump 2001,
  drain 1390, det 1024, startup 937, dethold 715, model 152, power 97. The longest hand-over (sf, 0.9 V strap, 70 C,
  0.6 V) took 592 s, over half of the bench's 15 minutes: the bench now has 25. Open: the 0.6 V hand-overs and cold
  starts cost per ring period (entries above); no lever kept moves no figure.

- **A planted fault's det run ran out of the bench's minutes (S6, S7).** Symptom: in sign-off runs S6 and S7 the
  fault d1_ratio_as_d2 went unjudged, its det run at sf 70 C on the patched copy not ended in 4 and then 8 minutes.
  Cause: with D1 = D2 at the 1.2 V strap the hold below D1 never settles (its supply current still moves at the
  hold's end), and each next hold is 12 times the last settling: the third run held 54015 steps and the fourth
  was some 12 times longer. The faults rerun all of det for one row (d2_above_d1). Fix: det holds the trips alone
  (rising, settling, falling); the hold, power-up and lag rows moved to bench/dethold.sp, which the faults do not
  run. Measured with `signoff sim signoff/narkick.toml det --corner sf --at temp=70 --samples 0`: the patched copy
  10 s of CPU (d2_above_d1 0.17 mV, missed as it must be), main 9 s; dethold at sf 70 C 73 s, at sf 0 C 61 s,
  with the hold and power-up figures of S6.
