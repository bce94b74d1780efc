# narkick datasheet

SKY130 cold-start IP for a body-heat (TEG) patch. Every figure names its source (**sch**: schematic, with
estimated wire loads; **ext**: the core drawn and extracted, the other blocks schematic; **model**: the real-number
model) and the run that made it. Run **S19** is `.ci/run` (`make venv && make test`) on a clean clone of commit
eb06bbe, 2026-12-23: `signoff run signoff/core.toml` (SIGNOFF PASS) and `signoff run signoff/narkick.toml` (SIGNOFF
OPEN: every row that fails is in signoff/pending; see "Not met"). The plots are from run **P4** (`make plots`'
benches, doc/plots.md) on commit 213c1a1, the trips' plot from run P3 (commit 1727489): both on an earlier core, before
the start-up change (Design failures, core entry 44) and the longer second stage (entry 45); the layout's picture is of
the core as S19 ran it. This is the core's fourth design; the rows that are not met are at the end, plainly.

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

At typical (tt, 27 C, 0.3 V) the cold start keeps VSTO at 1.343 V and VPSC at 1.586 V (S19); the widest span
across the switches is 1.586 V. The design does **not** hold them at 0.6 V or at the corners at 0.4 V (see "Not met"):
VSTO reaches 2.477 V and VPSC 2.849 V (sf 0 C, 0.6 V) in S19's cold starts, and 2.451 V and 2.875 V in its
hand-overs (ss 0 C, 0.6 V, 0.9 V strap), far over the kit's 1.8 V; the detectors' lag lets VSTO run on past D2. A
stress run over every device, still to be built, is to bound them device by device.

## Operating conditions

| Quantity | Min | Typ | Max | Note |
|---|---|---|---|---|
| VIN (TEG open-circuit voltage) | 0.3 V (0.4 V at every corner) | 0.3 V | 0.6 V | 0.25 V is a stretch row: starts at sf, ss and tt 70 C only |
| Temperature | 0 C | 27 C | 70 C | |
| Process | ss, sf, fs, ff | tt | | sky130A corners with matching resistor and capacitor corners |
| C_STO | 50 pF | 10 nF | - | 50 pF on every transistor bench; the 10 nF hand-over at D2 is run at typical (handover10n_d2) |
| C_B (boost controller's input capacitance) | - | - | 2 % of C_STO | the pass-on droop is C_B / (C_STO + C_B) (DR2) |
| R_B (boost controller before it switches) | 30 MOhm | | | 40 nA at 1.2 V; the pump must exceed it plus the drains at D2 |
| C_L (load capacitance) | - | - | 2 % of C_STO | |
| R_L (load) | 1 MOhm | | | |

## Electrical characteristics

Min/max are over the corners that each row names (processes tt, ss, ff, sf, fs at 0 and 70 C, and VIN 0.4 and
0.6 V where the row has it); typ is tt, 27 C, 0.3 V, or tt at 0 and 70 C where the row has no 27 C point.

| Parameter | Source, run | Min | Typ | Max | Limit |
|---|---|---|---|---|---|
| Cold start, 0 V to the load switch closed, 50 pF, 1.2 V strap, 0.3 V | sch, S19 | | 779.7 us | | <= 2000 us |
| Cold start, 12 mismatch samples, 0.3 V | sch, S19 | 611.5 us | | 1002.4 us; 12 of 12 closed | <= 2000 us |
| Cold start over corners, 0.4-0.6 V | sch, S19 | 66.0 us | | 528.3 us (sf 0 C 0.4 V) | <= 2000 us |
| Start-up, VSTO = VIN + 0.3 V, 0.3 V | sch, S19 | | 188.9 us | | <= 1000 us |
| Start-up over corners, 0.4-0.6 V | sch, S19 | 10.8 us | | 142.8 us | <= 1000 us |
| Start-up at 0.25 V (stretch) | sch, S19 | 160.7 us (sf 70 C) | | 293.2 us (ss 70 C); no start within 1.5 ms at 7 of 10 points | <= 1000 us |
| Hand-over, D1 - 0.1 V to the load closed, 50 pF, 0.9 / 1.2 V strap | sch, S19 | | 361.6 / 329.1 us | | <= 1000 us |
| Hand-over over corners, both straps, 0.4-0.6 V | sch, S19 | 41.6 us | | 377.3 us (sf 0 C 0.4 V, 0.9 V strap) | <= 1000 us |
| Hand-over at D2 on 10 nF: from D2 - 30 mV, pass switch closed, to the load closed, 0.9 / 1.2 V strap, 0.3 V | sch, S19 | | 354.6 / 729.6 ring periods (1.76 / 3.62 ms) | | <= 3000 periods |
| D1 rising trip, STRAP to VSS | ext, S19 | 0.805 V | 0.844 V (0 C), 0.855 V (70 C) | 0.903 V | 0.75-1.05 V |
| D1 rising trip, STRAP to VSTO | ext, S19 | 1.087 V | 1.159 V (0 C), 1.171 V (70 C) | 1.242 V | 1.05-1.35 V |
| D1 rising trip, STRAP to VSTO, core alone as drawn | ext, S19 (core.toml) | 1.0833 V (ss 0 C) | 1.1586 V (tt 27 C) | 1.2420 V (ff 70 C) | 1.05-1.35 V |
| D2 - D1, both straps | ext, S19 | 63.9 mV (ss 0 C) | 67.2 mV (tt 0 C), 89.4 mV (tt 70 C) | 90.7 mV | >= 30 mV |
| D2 - D1, 300 mismatch samples | ext, S19 | 49.1 mV (sf 0 C) | | 108.4 mV | >= 30 mV: 300 of 300 |
| Sigma of D1 at VSTO, 30 samples a point | ext, S19 | 55.0 mV (0.9 V strap) | | 87.9 mV (1.2 V strap) | plan: 7 mV (not met) |
| Pump output into 1.0 V from 0.4 V, 0-70 C | sch, S19 | 221.2 nA (fs 0 C) | | 1815 nA | >= 200 nA |
| Drain from VSTO below D1, 70 C | sch, S19 | 4.55 nA | 4.55 / 8.48 nA (tt, 0.9 / 1.2 V strap) | 19.28 nA (fs, 1.2 V strap); ss and sf 0.9 V strap withheld | <= 40 nA |
| Input power, 0.3 V, VSTO held at 1.0 V | sch, S19 | | 0.820 uW | | <= 4 uW |
| Power-up state, DET over VSTO while VSTO rises | ext, S19 | 0.029 | | 0.073 | <= 0.1 |
| Hold 30 mV under / over D1's 0.03 mV/us trip: DET1/VSTO | ext, S19 | | | under: 1.2e-6 at most, at all ten points; over: 1.00 at all ten | <= 0.1 / >= 0.9 |
| Ring frequency, 0.3 V | sch, S19 | | 203 kHz | | |
| Model against transistors, 50 pF hand-over, 1.2 V strap | model and sch, S19 | | 29.7 % (transistors 329.1 us, model 231.5 us) | | <= 20 % |
| Model against transistors, 10 nF hand-over at D2, 1.2 V strap | model and sch, S19 | | 13.3 % (transistors 3.62 ms, model 4.11 ms) | | <= 20 % |
| Hand-over of 10 nF, 0 V to the load closed, 1.2 V strap, 0.3 V | model, S19 | | 77.5 ms (the model on the landed core; its 10 nF hand-over at D2 agrees with the transistors within 13.3 %, row model_10nf_d2) | | <= 100 ms (stretch) |

Near a trip the detectors' second stage, an inverter of W 0.42 L 12 a side on the first stage's high-impedance node,
conducts from VSTO while that node passes mid-rail: the core draws at most 26.0 nA before D1 and 37.6 nA before D2
(probe run T26: DC sweeps of VSTO over the core's schematic, tt 27 C, 1.2 V strap, outside CI), under the pump's
surplus at 0.3 V with the pass switch closed and R_B drawing 40 nA. On 10 nF VSTO rises to 1.226 V at the 1.2 V strap,
10 mV under D2's 0.03 mV/us trip (on that slow rise D2 trips at its settled level), and the load closes (S19). The
model (model/narkick.sv, Verilator) takes every parameter from block runs at the same corner in the same sign-off
run (narkick/extract.py), the drain between D1 and D2 among them; on the drawn core its 50 pF hand-over runs fast
(Design failures, model entries M4, M5 and M7).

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

The core as drawn (layout/core.tcl; picture by layout/png.py), 6460.6 um2 (S19).

## Area

| Part | Area | Source |
|---|---|---|
| core (D1, D2, range select), drawn | 6460.6 um2 (0.0065 mm2; the plan: 0.005 mm2, listed: core_area) | layout, S19 (core.area_um2) |
| pump flying caps (2 x 8 pF a stage, 5 stages) | 0.040 mm2 of MIM | estimate from their sizes, not drawn |
| ring, psc, sw and wiring | not drawn | estimate: the top level's floorplan of about 200 um x 250 um (0.05 mm2) holds the whole IP (spice/narkick.spice) |
| whole IP | about 0.05-0.06 mm2 | estimate; the budget is 0.05 mm2 |

## Not met (from signoff/pending)

- **Drain at ss and sf 70 C, 0.9 V strap**: withheld in S19, DET1 high in the drain bench's holds after its fast
  power-up (the start-up's kick, then the sink line and the loads' gate trailing the bias: Design failures, core entry
  43); the other eight points 4.55-19.28 nA. A product whose storage rises fast to just under D1 and stops there can
  trip D1 early at these corners.
- **The model** runs the 50 pF hand-over 29.7 % fast (limit 20 %; S5: 16.0 %); its 10 nF hand-over at D2 agrees
  within 13.3 %.
- **Overshoot and device stress at the 0.4-0.6 V corners**: VSTO up to 2.477 V and VPSC up to 2.849 V in the cold
  starts (sf 0 C, 0.6 V), 2.451 V and 2.875 V in the hand-overs (ss 0 C, 0.6 V, 0.9 V strap), over the 1.8 V rating;
  every cold-start corner point exceeds 1.45 V, and 37 of 40 hand-over points. The detectors lag VSTO's ramp: on a
  50 mV/us ramp from 0 V DET1 rises only once the core's bias stands (d1_lag: 400 mV at tt 0 C and ss 70 C, no rise
  within 120 us at the other eight points). The pump's 0.6 V current is not limited (pump_limit).
- **The pass switch closes late**: 155.7 mV above D1's trip at typical, 281-1160 mV over the corners (limit 100 mV).
- **Sigma of D1**: 55.0-87.9 mV at VSTO against the plan's 7 mV; D2 - D1 (one VREF for both) does not see it.
- **The pump's input node** falls to -1.619 V at 0.6 V (ff 0 C).
- **Start-up at 0.3 V, ss 0 C** takes 1139 us (P4), over the 1000 us of the start-up rows, which the corners run at
  0.4-0.6 V only.
- **Core area**: 6460.6 um2 against the plan's 5000 um2.
- **CI's cost**: S19 took 427.1 minutes of user time, some 214 minutes on a 2-core machine, over CI's 120
  (signoff/pending, ci_cpu).
