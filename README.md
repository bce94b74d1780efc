# narkick

SKY130 cold-start IP for a body-heat (TEG) patch: from 300 mV it clocks itself, pumps one external storage
capacitor, passes that capacitor with its charge to the boost controller at D1's trip (0.9 V or 1.2 V by
strap), then closes the load switch at D2.

**Status: first cut, schematic only, sign-off SIGNOFF OPEN.** All five blocks are transistors at typical, with a bench
for every locked row at every corner. The typical rows are met; the corner, mismatch and stretch rows are not all met
and stand in signoff/pending with their reasons. Nothing is drawn yet: the core's layout, the model, the datasheet,
the planted faults and the crossing runs are later stages. Every figure below is from run S1 (`make test` on a
clean clone of commit 4e02252, 2026-12-20; verdict SIGNOFF OPEN, 989 s); it is named S1
wherever it is cited.

## Why

A wearable patch harvests body heat with a thermoelectric generator (TEG) that gives a few hundred millivolts.
Nothing on the chip runs from that until something turns it into a clock and a usable rail. narkick is that
something: it starts from 300 mV at the typical corner, charges one external capacitor, and hands it over,
charge and all, to the boost controller at a strap-selected level (the capacitor pass-on scheme of Chen et
al., "A 95mV-Startup Step-Up Converter with VTH-Tuned Oscillator by Fixed-Charge Programming and Capacitor
Pass-On Scheme", ISSCC 2011, paper 12.1: one storage capacitor instead of two).

## How

```
              10R
 TEG Voc ---/\/\---+--- VIN
                   |
             +-----v-----+  CK, CKB  +----------+
             |   ring    |---------->|   pump   |------+---------------> VSTO --- C_STO (external)
             |  9 stages |--+        | 5 stages |      |
             +-----^-----+  | CK,CKB +----------+      v
                   |        |        +----------+    VSTO   +-----------+
              HALT |        +------->|   psc    |---------->|    sw     |---> VCTL  (boost controller)
                   |                 |VSTO+0.3 V|   VPSC    |pass, load |---> VLOAD (load)
                   +---------------------------------------|  drivers  |
                                                            +--^-----^--+
                                                          DET1 |     | DET2
                                                            +--+-----+--+
                                               STRAP ------>|   core    |<--- VSTO
                                                            | D1 D2 rsel|
                                                            +-----------+
```

| Block | Circuit (xschem/, reasons for each size beside its devices) |
|---|---|
| ring | 9-stage inverter ring on VIN, nfet_01v8_lvt 15 um / pfet_01v8_lvt 1 um at L = 0.35 um: NMOS-heavy, since in this kit the LVT PMOS is the strong and leaky device at 0.3-0.4 V (the plan's "PMOS-heavy" assumed the opposite; notes/failures.md). Two tapered buffer chains (x3 a stage, to 2000 um of NMOS) drive CK and CKB; chain B starts with a phase interpolator so the phases are complementary without non-overlap. HALT (VSTO domain) shunts ring node n0 with one nfet_01v8. |
| pump | 5 cross-coupled stages fed from VIN, 2 x 8 pF cap_mim_m3_1 flying caps a stage (0.040 mm2 of MIM), 240 um input NMOS in deep n-well with the p-well on the stage input, 60 um output PMOS with the n-well on the stage output. |
| psc | a cross-coupled doubler stacked on VSTO, 200 fF flying caps driven by CK/CKB (its charge comes from the VIN-side clocks), NMOS in deep n-well on VSTO (DR7), 1.5 MOhm res_xhigh_po in series so that its strength does not follow the clock rate, an nfet_01v8_lvt diode clamp to VSTO (DR5) and 400 fF from VPSC to VSTO. |
| sw | pass and load switches, pfet_01v8_lvt 6/0.7 um, both held at VPSC (super cut-off) while open; two cross-coupled level shifters into the VPSC domain; the load's level shifter is gated by NOT(pass gate) and DET2, so the load closes only after the pass switch (DR3); HALT = NOT(load gate). Static CMOS on VSTO, so the gates sit at VSTO or VPSC from power-up (DR16). |
| core | det1, det2 and rsel. rsel: eight pfet_01v8_lvt diodes in their own n-wells divide VSTO (tap VSTO/8, or VSTO/6 when a PMOS with its gate on STRAP shorts two): STRAP drives one gate only, so no STRAP level can crowbar (DR15). det1/det2: an nfet_01v8_lvt top device with gate and body tied to its source (deep n-well) against an nfet_01v8 sense device on the tap, through a cascode; D2's sense device is 20 um against D1's 27.5 um (its offset comes from the sense device, DR12); hysteresis by a switched parallel sense device; a current-bounded second stage and two buffers. |

States: PUMPING (VSTO below D1) -> PASSED (DET1 high: pass switch closed, boost controller powered) ->
READY (DET1 and DET2 high: load switch closed, ring halted). Below D2's falling trip the load switch opens
and the ring restarts; below D1's falling trip, which lies under D2's, the pass switch reopens. There is no
clocked logic.

## What

### Signals (spice/narkick.spice)

| Signal | Dir | Domain | Description |
|---|---|---|---|
| VIN | in | 0.25-0.6 V | TEG input after its 10 ohm; supplies ring, buffers and pump |
| VSTO | inout | 0-1.45 V | external storage capacitor; pump output; supply of core and sw |
| VCTL | out | VSTO | boost controller supply, through the pass switch |
| VLOAD | out | VSTO | load, through the load switch; load decoupling at most 2 % of C_STO |
| STRAP | in | VSS or VSTO | tied to VSS: 0.9 V trips; tied to VSTO: 1.2 V trips; other levels are not supported |
| VSS | - | 0 V | ground, substrate |

### Key parameters and results

Schematic figures (no block is drawn yet), from S1. "Typical" is tt, 0.3 V, 27 C; "corners" are tt, ss, ff, sf,
fs at 0.4 and 0.6 V (the TEG's open-circuit voltage) and 0 and 70 C, as each row names; "mismatch" is 30 fixed-seed
samples at each corner and temperature. Worst values are over the runs that gave a figure; runs without one are
counted in the status.

| Row (limit) | Typical | Corners: range (worst at) | Mismatch | Status in S1 |
|---|---|---|---|---|
| coldstart_typ: 0 V to load closed, pass first (<= 2000 us) | 1066 us (pass at 841 us, lead 225 us) | - | - | met |
| coldstart_corners (<= 2000 us) | - | 10.9-1066 us over 17 of 20 runs; none at sf 0 C (0.4, 0.6 V) and fs 0 C 0.4 V | - | pending |
| startup_typ: VSTO >= VIN + 0.3 V (<= 1000 us) | 199 us (f_ck 275 kHz) | - | - | met |
| startup_corners (<= 1000 us) | - | 8.4-419 us (all 20 runs) | - | met |
| handover_typ, both straps (<= 1000 us) | 350 us (0.9 V strap), 594 us (1.2 V strap) | - | - | met |
| handover_corners (<= 1000 us) | - | 2.1-548 us over 29 of 40 runs, and 1154 us (over the limit) at fs 0 C 0.4 V, 0.9 V strap;; none at ff 70 C and at 6 fs points | - | pending |
| d1_trip_09 (0.75-1.05 V) | 0.995 V (0 C), 0.923 V (70 C) | 0.868-1.080 V (1.080 at sf 0 C) | 0.844-1.132 V | pending |
| d1_trip_12 (1.05-1.35 V) | 1.255 V (0 C), 1.190 V (70 C) | 1.117-1.291 V | 1.079-1.356 V | met |
| d2_above_d1 (>= 30 mV) | 70.3 mV (0 C), 75.1 mV (70 C) | 60.6-89.7 mV over 9 of 10; D2 does not switch at sf 0 C, 1.2 V strap | - | pending |
| d2_above_d1_mismatch (>= 30 mV, every sample) | - | - | 34.4-165 mV over 270 of 300; none in the 30 sf 0 C samples | pending |
| pump_out: into 1.0 V from 0.4 V (>= 200 nA) | - | 61.7 nA (fs 0 C) to 7978 nA (ff 70 C); fs 70 C 99.5 nA | - | pending |
| drain: from VSTO below D1, 70 C (<= 40 nA) | 1.45 nA (tt, 70 C) | 1.12-12.3 nA (ff, 0.9 V strap) | - | met |
| input_power: 0.3 V, VSTO held at 1.0 V (<= 4 uW) | 0.948 uW (136 nA into 1.0 V) | - | - | met |
| model_agreement (<= 20 %) | no model yet | - | - | pending |
| startup_250mv (stretch, <= 1000 us) | - | 132-596 us at sf, ss and tt 70 C; the other 7 runs do not start at 0.25 V | - | stretch, printed |
| handover_10nf (stretch, <= 100 ms) | no model yet | - | - | stretch, printed |
| vsto_peak (project, <= 1.45 V) | 1.435 V | 0.73-2.74 V (fs 0 C 0.6 V), 16 of 20 over | - | typical met, corners pending |
| vpsc_peak (project, <= 1.8 V) | 1.671 V | 0.96-3.17 V (fs 0 C 0.6 V), 16 of 20 over | - | typical met, corners pending |
| vdev_peak (project, <= 1.8 V) | 1.672 V | 0.96-3.17 V (fs 0 C 0.6 V), 16 of 20 over | - | typical met, corners pending |

Other figures from S1: the open ratios of the cold start stay at or under 0.042 (pass) and 0.0016 (load) wherever the
run hands over; VPSC sits 147-395 mV above VSTO while pumping (vpsc_min_mv); the hysteresis of the detectors is 84-453
mV where the det bench's down ramps find it (not at the 0 C points of tt, ss, sf, fs); the lag at 50 mV/us is over
0.4 V at every corner (d1_lag_mv withheld); the ring runs at 185 kHz (sf 0 C, 0.4 V) to 8.9 MHz (ff 70 C, 0.4 V) in
the pump bench. Layout results: none yet (stage 2). Area: not reported yet; the pump's flying caps alone are 0.040
mm2 of MIM.

## Use

```
make          # netlists (xschem -> build/netlist), then the typical cold start: signoff sim ... coldstart --corner tt
make test     # what CI runs: every netlist, signoff run signoff/narkick.toml, signoff/pending, the run's time
make block B=pump WITH=ring CORNER=ss TEMP=0 VDD=0.4   # one block bench (bench/block/), its own run folder
```

The project needs `signoff`, the project's sign-off tool (installed on the machine; `signoff help`), with
xschem, ngspice 45 and the sky130A kit under $PDK_ROOT. `signoff run` prints a verdict as its last line; only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which CI prints; FAIL and ERROR fail CI.

### Files

| Path | What |
|---|---|
| xschem/ | leaf cells ring, pump, psc, sw, and core (det1, det2, rsel), one block a file, with the reason for each size beside its device |
| spice/narkick.spice | the hand-written top level, with estimated wire loads |
| bench/*.sp | the sign-off benches (plain ngspice decks); bench/block/ the block benches |
| signoff/ | narkick.toml (the configuration), narkick.limits.toml (the locked limits), pending (what is not met or not built) |
| docs/review.md | each design-review finding with the bench or run that covers it |
| notes/failures.md | each design failure met: symptom, cause, fix |
