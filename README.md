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

BLOCKS_PLACEHOLDER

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
