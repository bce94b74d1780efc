# narkick

SKY130 cold-start IP for a body-heat (TEG) patch: from 300 mV it clocks itself, pumps one external storage
capacitor, passes that capacitor with its charge to the boost controller at D1's trip (0.9 V or 1.2 V by
strap), then closes the load switch at D2.

STATUS_PLACEHOLDER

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
| core | det1, det2 and rsel. rsel: eight pfet_01v8_lvt diodes in their own n-wells divide VSTO (tap VSTO/8, or VSTO/6 when a PMOS with its gate on STRAP shorts two): STRAP drives one gate only, so no STRAP level can crowbar (DR15). det1/det2: an nfet_01v8_lvt top device with gate and body tied to its source (deep n-well) against an nfet_01v8 sense device on the tap, through a cascode; D2's sense device is 3/4 of D1's (its offset comes from the sense device, DR12); hysteresis by a switched parallel sense device; a current-bounded second stage and two buffers. |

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

RESULTS_PLACEHOLDER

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
