# narkick datasheet

SKY130 cold-start IP for a body-heat (TEG) patch. Every figure names its source (**sch**: schematic, with
estimated wire loads; **ext**: the core drawn and extracted, the other blocks schematic; **model**: the real-number
model) and the run that made it. Run **S8** is `.ci/run` (`make venv && make test`) on a clean clone of commit
f7c24b4, 2026-12-22: `signoff run signoff/core.toml` (SIGNOFF PASS) and `signoff run signoff/narkick.toml` (SIGNOFF
OPEN: every row that fails is in signoff/pending; see "Not met"). The plots are from run **P4** (`make plots`'
benches, doc/plots.md) on commit 213c1a1, the trips' plot from run P3 (commit 1727489): both before the start-up
change of the core (Design failures, core entry 44), whose nominal trips S8 finds within 8 mV of S6's (S6: the sign-off
run of commit 213c1a1). This is the core's fourth design; the rows that are not met are at the end, plainly.

## What it is

From a TEG of 0.3 V (typical) the IP clocks itself (a 9-stage ring on VIN), charges one external storage capacitor
C_STO through a 5-stage charge pump, and at D1's trip (0.9 V or 1.2 V by STRAP) closes the pass switch, which hands
C_STO and its charge to the boost controller on VCTL; at D2, 30 mV or more above D1, it closes the load switch to
VLOAD and stops the ring (HALT). The pass switch is a PMOS held in super cut-off by psc (VPSC, about VSTO + 0.3 V)
while open; the core (one divider tap, one reference VREF from a beta-multiplier bias of 1-3 nA, and the two
detectors, whose difference is a ratio of devices) draws some 8-14 nA from VSTO held just under D1 (probe decks of
the core's schematic at D1 - 30 mV, before the start-up change of Design failures, core entry 44: 7.9 nA at ss 0 C,
13.8 nA at tt 0 C). There is no clocked logic in narkick, so
it has no digital flow (no OpenROAD run): the switches' gating is static CMOS inside sw.

```
TEG --10R-- VIN --> ring --CK,CKB--> pump ----> VSTO (C_STO) ---> core (D1, D2) --DET1, DET2--> sw --> VCTL, VLOAD
                     ^                  psc --VPSC----------------------------------------------^      |
                     +------------------------------------------- HALT ----------------------------------+
```

## Ports and pin states

| Pin | Dir | Domain | Description | State |
|---|---|---|---|---|
| VIN | in | 0.25-0.6 V | TEG after its source resistance; supplies ring, buffers and pump | TEG's open-circuit voltage behind about 10 ohm |
| VSTO | inout | 0-1.45 V | external storage capacitor C_STO; pump output; supply of core, psc and sw | C_STO to VSS |
| VCTL | out | VSTO | boost controller's supply through the pass switch | open (PMOS in super cut-off) below D1 while the ring runs; VSTO from D1 on. With the TEG cold the ring stops, VPSC falls under VSTO and the switch can conduct below D1: probe runs T20 (below) read VCTL at 0.997 of VSTO at fs 70 C and 0.88-0.90 at ff 70 C |
| VLOAD | out | VSTO | load through the load switch | open below D2 while the ring runs; VSTO from D2 on, after VCTL. With the TEG cold, as VCTL: T20 read VLOAD at 0.83-0.88 of VSTO at fs 70 C |
| STRAP | in | VSS or VSTO | trip select | **tie to VSS (0.9 V trips) or to VSTO (1.2 V trips) only**; mid-rail levels are not supported (a crossing run at VSTO/2 drew 12 pA into STRAP and 2.2 nA from VSTO, doc/crossings.md X4, but no trip is specified there) |
| VSS | - | 0 V | ground and substrate | |

Probe runs T20 (outside CI, 2026-12-22): the whole IP of commit f51680c (the core as extracted by signoff sim of
that commit, the other blocks schematic) with the TEG at 0 V, VSTO held 2 ms at 0.75 V (0.9 V strap) or 1.05 V
(1.2 V strap), R_B 30 MOhm and R_L 1 MOhm on the switches: DET1 low at fs 70 C, ff 70 C and tt 27 C, where VCTL
read 0.997 (fs 70 C), 0.88-0.90 (ff 70 C) and under 0.003 (tt 27 C) of VSTO, VLOAD 0.83-0.88 (fs 70 C), 0.06 (ff
70 C) and under 0.0001 (tt 27 C); at ss 0 C, 0.9 V strap, both under 0.0001. A patch whose TEG cools with the
capacitor part charged can thus feed the boost controller, and at fs the load, from under D1.

## Absolute maximum ratings

| Quantity | Rating | Reason |
|---|---|---|
| Any device terminal pair (VIN, VSTO, VCTL, VLOAD, STRAP, internal nodes) | 1.8 V | the kit's 1.8 V devices (pfet/nfet_01v8 and _lvt) |
| VSTO | 1.45 V | design limit of the project rows vsto_peak (DR5): the pass gate supply VPSC sits about 0.3 V above VSTO |
| VIN | 0.6 V | the highest input that the benches run |

At typical (tt, 27 C, 0.3 V) the cold start keeps VSTO at 1.335 V and VPSC at 1.578 V (S8); the widest span
across the switches is 1.578 V. The design does **not** hold them at 0.6 V or at the corners at 0.4 V (see "Not met"):
VSTO reaches 2.225 V and VPSC 2.597 V (sf 0 C, 0.6 V) in S8's cold starts, far over the kit's 1.8 V;
the detectors' lag lets VSTO run on past D2. Device by device, the next issue's stress run bounds them.

## Operating conditions

| Quantity | Min | Typ | Max | Note |
|---|---|---|---|---|
| VIN (TEG open-circuit voltage) | 0.3 V (0.4 V at every corner) | 0.3 V | 0.6 V | 0.25 V is a stretch row: starts at sf, ss and tt 70 C only |
| Temperature | 0 C | 27 C | 70 C | |
| Process | ss, sf, fs, ff | tt | | sky130A corners with matching resistor and capacitor corners |
| C_STO | 50 pF | 10 nF | - | 50 pF on every transistor bench; on 10 nF the typical hand-over stalls at D2 (R18, open) |
| C_B (boost controller's input capacitance) | - | - | 2 % of C_STO | the pass-on droop is C_B / (C_STO + C_B) (DR2) |
| R_B (boost controller before it switches) | 30 MOhm | | | 40 nA at 1.2 V; the pump must exceed it plus the drains at D2 |
| C_L (load capacitance) | - | - | 2 % of C_STO | |
| R_L (load) | 1 MOhm | | | |

## Electrical characteristics

Min/max are over the corners that each row names (processes tt, ss, ff, sf, fs at 0 and 70 C, and VIN 0.4 and
0.6 V where the row has it); typ is tt, 27 C, 0.3 V, or tt at 0 and 70 C where the row has no 27 C point.

| Parameter | Source, run | Min | Typ | Max | Limit |
|---|---|---|---|---|---|
| Cold start, 0 V to the load switch closed, 50 pF, 1.2 V strap, 0.3 V | sch, S8 | | 792.9 us | | <= 2000 us |
| Cold start over corners, 0.4-0.6 V | sch, S8 | 58.1 us | | 528.5 us (sf 0 C 0.4 V) | <= 2000 us |
| Start-up, VSTO = VIN + 0.3 V, 0.3 V | sch, S8 | | 188.9 us | | <= 1000 us |
| Start-up over corners, 0.4-0.6 V | sch, S8 | 10.8 us | | 142.8 us | <= 1000 us |
| Start-up at 0.25 V (stretch) | sch, S8 | 160.7 us (sf 70 C) | | 293.1 us (ss 70 C); no start within 1.5 ms at 7 of 10 points | <= 1000 us |
| Hand-over, D1 - 0.1 V to the load closed, 50 pF, 0.9 / 1.2 V strap | sch, S8 | | 355.9 / 347.1 us | | <= 1000 us |
| Hand-over over corners, both straps, 0.4-0.6 V | sch, S8 | 38.3 us | | 387.2 us (sf 0 C 0.4 V, 0.9 V strap) | <= 1000 us |
| D1 rising trip, STRAP to VSS | ext, S8 | 0.802 V | 0.843 V (0 C), 0.853 V (70 C) | 0.901 V | 0.75-1.05 V |
| D1 rising trip, STRAP to VSTO | ext, S8 | 1.091 V | 1.163 V (0 C), 1.168 V (70 C) | 1.239 V | 1.05-1.35 V |
| D1 rising trip, STRAP to VSTO, core alone as drawn | ext, S8 (core.toml) | 1.0838 V (ss 0 C) | 1.1571 V (tt 27 C) | 1.2392 V (ff 70 C) | 1.05-1.35 V |
| D2 - D1, both straps | ext, S8 | 65.7 mV (ss 0 C) | 67.2 mV (tt 0 C), 89.8 mV (tt 70 C) | 91.2 mV | >= 30 mV |
| D2 - D1, 300 mismatch samples | ext, S8 | 51.9 mV (tt 0 C) | | 108.0 mV | >= 30 mV: 300 of 300 |
| Sigma of D1 at VSTO, 30 samples a point | ext, S8 | 48 mV (0.9 V strap) | | 69 mV (1.2 V strap) | plan: 7 mV (not met) |
| Pump output into 1.0 V from 0.4 V, 0-70 C | sch, S8 | 220.2 nA (fs 0 C) | | 1818 nA | >= 200 nA |
| Drain from VSTO below D1, 70 C | sch, S8 | 4.63 nA | 4.63 / 8.51 nA (tt, 0.9 / 1.2 V strap) | 19.2 nA (fs, 1.2 V strap); ss and sf 0.9 V strap withheld | <= 40 nA |
| Input power, 0.3 V, VSTO held at 1.0 V | sch, S8 | | 0.820 uW | | <= 4 uW |
| Power-up state, DET over VSTO while VSTO rises | ext, S8 | 0.028 | | 0.089 | <= 0.1 |
| Hold 30 mV under / over D1's 0.03 mV/us trip: DET1/VSTO | ext, S8 | | | under: 7.2e-6 at most, at all ten points; over: 1.00 at all ten | <= 0.1 / >= 0.9 |
| Ring frequency, 0.3 V | sch, S8 | | 203 kHz | | |
| Model against transistors, 50 pF hand-over, 1.2 V strap | model and sch, S8 | | 26.7 % (transistors 347.1 us, model 254.5 us) | | <= 20 % |
| Hand-over of 10 nF, 0 V to the load closed, 1.2 V strap, 0.3 V | model, S8 | | withdrawn (S8's 75.9 ms): the typical 10 nF hand-over stalls at D2's trip (below) | | <= 100 ms (stretch) |

The model's 10 nF figure is withdrawn. The model takes the IP's drain below D1 only, and near a trip the detectors'
second stage, an inverter on the first stage's high-impedance node, conducts from VSTO while that node passes
mid-rail: probe run T19 of the core alone (schematic of f51680c, tt 27 C, VSTO ramped at 0.05 mV/us, outside CI)
drew 76 nA over the last 2 mV before D1 and 130 nA before D2, against 10-15 nA 20 mV under. At 0.3 V, with the
pass switch closed and R_B drawing 42 nA, that is more than the pump's surplus, so on 10 nF, where VSTO approaches
D2 at some mV/ms, the typical hand-over at the 1.2 V strap stalls at D2's trip and the load switch does not close
(review finding R18, open). The 50 pF benches pass, since there the detectors' lag carries VSTO past D2 before the
pass switch closes. The model (model/narkick.sv, Verilator) takes every parameter from block runs at the same
corner in the same sign-off run (narkick/extract.py); on the drawn core its 50 pF hand-over runs fast (Design
failures, model entries M4 and M5).

## Curves

![typical cold start](coldstart_typ.png)

The typical cold start (P4, sch; tt, 27 C, 0.3 V, 50 pF, 1.2 V strap): VSTO rises for 685 us, DET1 and the pass
switch act with VSTO near 1.29 V, 129 mV above D1's slow-ramp trip (the dotted line), where its rise slows at the
pump's ceiling; the load closes at 771 us.

![trips against temperature](trips_temp.png)

D1 (solid) and D2 (dashed) rising trips at 0, 27 and 70 C, each process corner, both straps (P3, ext): D2 - D1 is a
ratio of devices in weak inversion, so it grows with temperature.

![pump current](pump_iv.png)

The pump's net output current into a held VSTO at 0.3 V input (P4, sch; ring and pump alone, the model bench's pump
holds, RP 400 kOhm): tt 27 C, ss 0 C and ff 70 C; at 1.0 V 148.2, 27.2 and 259.3 nA. At ff 70 C it sinks current above
1.3 V.

![start-up against VIN](startup_vin.png)

Start-up time against the TEG's voltage (P4, sch): at 0.3 V, 189 us (tt 27 C), 1139 us (ss 0 C) and 75 us (ff
70 C); at 0.25 V, 863 us at tt 27 C, and ss 0 C and ff 70 C do not start.

![core layout](core_layout.png)

The core as drawn (layout/core.tcl; picture by layout/png.py), 6082 um2.

## Area

| Part | Area | Source |
|---|---|---|
| core (D1, D2, range select), drawn | 6082 um2 (0.0061 mm2; the plan: 0.005 mm2, listed: core_area) | layout, S8 (core.area_um2) |
| pump flying caps (2 x 8 pF a stage, 5 stages) | 0.040 mm2 of MIM | estimate from their sizes, not drawn |
| ring, psc, sw and wiring | not drawn | estimate: the top level's floorplan of about 200 um x 250 um (0.05 mm2) holds the whole IP (spice/narkick.spice) |
| whole IP | about 0.05-0.06 mm2 | estimate; the budget is 0.05 mm2 |

## Not met (from signoff/pending)

- **Drain at ss and sf 70 C, 0.9 V strap**: withheld in S8, DET1 high in the drain bench's holds after its fast
  power-up (the start-up's kick, then the sink line and the loads' gate trailing the bias: Design failures, core entry
  43); the other eight points 4.6-19.2 nA. A product whose storage rises fast to just under D1 and stops there can trip
  D1 early at these corners.
- **The 10 nF hand-over at 0.3 V stalls at D2's trip** (typical, 1.2 V strap): near a trip the detectors' second
  stage draws more than the pump's surplus (review finding R18, open; a fix is not yet fit to land: Design failures,
  core entry 45, four attempts on branches stall-d2 and stall-d3). The model's 10 nF figure is withdrawn.
- **The model** runs the 50 pF hand-over 26.7 % fast (limit 20 %; S5: 16.0 %).
- **Overshoot and device stress at the 0.4-0.6 V corners**: VSTO up to 2.23 V and VPSC up to 2.65 V (0.6 V), over the
  1.8 V rating; every cold-start corner point exceeds 1.45 V. The detectors lag VSTO's ramp: on a 50 mV/us ramp from
  0 V DET1 rises only once the core's bias stands (d1_lag). The pump's 0.6 V current is not limited (pump_limit).
- **The pass switch closes late**: 128.1 mV above D1's trip at typical, 270-801 mV over the corners (limit 100 mV).
- **Sigma of D1**: 48-69 mV at VSTO against the plan's 7 mV; D2 - D1 (one VREF for both) does not see it.
- **The pump's input node** falls to -1.619 V at 0.6 V (ff 0 C).
- **Start-up at 0.3 V, ss 0 C** takes 1139 us (P4), over the 1000 us of the start-up rows, which the corners run at
  0.4-0.6 V only.
- **Core area**: 6082 um2 against the plan's 5000 um2.
- **CI's cost** is over the issue's 40 % of S5's (signoff/pending, ci_cpu).
