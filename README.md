# narkick

SKY130 cold-start IP for a body-heat (TEG) patch: from 300 mV it clocks itself, pumps one external storage
capacitor, passes that capacitor with its charge to the boost controller at D1's trip (0.9 V or 1.2 V by
strap), then closes the load switch at D2.

**Status: the core's fourth design, drawn; sign-off open (S19: SIGNOFF OPEN on narkick, SIGNOFF PASS on the
core).** The five blocks are transistors; the core (D1, D2 and the range select: spice/core/, hand-written) is
drawn, DRC-clean, LVS-matched and extracted, and every bench simulates it extracted. D2 - D1 is a ratio of devices
in one comparison against one reference and one divider tap, and the reference's start-up lets go at a bias level
set by its own R (Design failures, core entry 44): all 300 mismatch samples keep D2 at least 30 mV above D1 (49.1
mV the least). The detectors' second stage is an inverter of W 0.42 L 12 a side, whose draw near a trip stays
under the pump's surplus at 0.3 V (37.6 nA at most before D2 at tt 27 C, probe run T26): on the product's 10 nF the
hand-over at D2 closes the load at both straps (row handover10n_d2), and the whole IP's cold start on 50 pF closes
it in every one of 12 mismatch samples (row coldstart_mismatch). The locked rows are met at every corner but two:
drain, withheld at ss and sf 70 C with the 0.9 V strap, where DET1 fires in the bench's holds after its fast
power-up (core entry 43), and model_agreement, 29.7 % against 20 %. The project's own rows on the detectors' lag
(d1_lag, pass_late) and the peaks at 0.4-0.6 V are not met: VSTO reaches 2.48 V and VPSC 2.85 V in the cold start
at sf 0 C, 0.6 V. They stand in signoff/pending with their reasons and attempts, and doc/datasheet.md lists them.
Every figure here and below is from run **S19** unless another run is named: `.ci/run` (`make venv && make test`: `signoff run signoff/core.toml`, then
`signoff run signoff/narkick.toml`) on a clean clone of commit eb06bbe, 2026-12-23, with an empty HOME, on 8 cores;
S18, the same command on the same commit earlier that day, gave the same value in every row of the sign-off table (in 49.1 minutes, 360.8 minutes of user time). S19 is
named wherever it is cited; S8 is the run of the fourth design before its second stage was lengthened (commit
f7c24b4, 2026-12-22), S6 and S7 the runs before the start-up change (commits 213c1a1 and 6da811d), S5 of the third
core design (commit a720492), S2 of the second (commit 9dc4631), S1 of the first cut (commit 4e02252).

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

## Results (run S19)

"Typical" is tt, 0.3 V, 27 C; "corners" are tt, ss, ff, sf, fs at 0.4 and 0.6 V (the TEG's open-circuit voltage)
and 0 and 70 C as each row names; "mismatch" is 30 fixed-seed samples at each corner and temperature. The source of
each figure: **sch** the schematic (ring, pump, psc, sw; the core drawn and extracted inside the whole IP), **ext**
the core alone, extracted. Ranges are over the runs that gave a figure; runs without one are counted in the status.

| Row (limit) | Source | Typical | Corners: range (worst at) | Mismatch | Status |
|---|---|---|---|---|---|
| coldstart_typ: 0 V to load closed, pass first (<= 2000 us) | sch | 779.7 us (pass at 697.7 us) | - | - | met |
| coldstart_mismatch: the same in every one of 12 samples (<= 2000 us) | sch | - | - | 12 of 12 closed, 611.5-1002.4 us | met |
| coldstart_corners (<= 2000 us) | sch | - | 66.0-528.3 us, all 20 (528.3 at sf 0 C 0.4 V) | - | met |
| startup_typ: VSTO >= VIN + 0.3 V (<= 1000 us) | sch | 188.9 us (f_ck 203 kHz) | - | - | met |
| startup_corners (<= 1000 us) | sch | - | 10.8-142.8 us, all 20 | - | met |
| handover_typ, both straps (<= 1000 us) | sch | 361.6 us (0.9 V strap), 329.1 us (1.2 V strap) | - | - | met |
| handover_corners (<= 1000 us) | sch | - | 41.6-377.3 us, all 40 (377.3 at sf 0 C 0.4 V, 0.9 V strap) | - | met |
| handover10n_d2: 10 nF from D2 - 30 mV, pass closed, to the load closed (<= 3000 ring periods) | sch | 354.6 periods, 1.76 ms (0.9 V strap); 729.6 periods, 3.62 ms (1.2 V strap) | - | - | met |
| d1_trip_09 (0.75-1.05 V) | ext | 0.844 V (0 C), 0.855 V (70 C) | 0.805-0.903 V | - | met |
| d1_trip_12 (1.05-1.35 V) | ext | 1.159 V (0 C), 1.171 V (70 C) | 1.087-1.242 V | - | met |
| d2_above_d1 (>= 30 mV) | ext | 67.2 mV (0 C), 89.4 mV (70 C) | 63.9-90.7 mV (63.9 at ss 0 C) | - | met |
| d2_above_d1_mismatch (>= 30 mV, every sample) | ext | - | - | 300 of 300 at or over 30 mV, 49.1 mV the least (sf 0 C) | met |
| pump_out: into 1.0 V from 0.4 V (>= 200 nA) | sch | - | 221.2-1815.0 nA (221.2 at fs 0 C) | - | met |
| drain: from VSTO below D1, 70 C (<= 40 nA) | sch | 4.55 / 8.48 nA (0.9 / 1.2 V strap) | 4.55-19.28 nA at 8 of 10 points; ss and sf 70 C, 0.9 V strap withheld (DET1 high in the holds) | - | pending |
| input_power: 0.3 V, VSTO held at 1.0 V (<= 4 uW) | sch | 0.820 uW (141 nA into 1.0 V, f_ck 203 kHz) | - | - | met |
| model_agreement (<= 20 %) | model and sch | 29.7 % (transistors 329.1 us, model 231.5 us) | - | - | pending (S5: 16.0 %) |
| model_10nf_d2: model against transistors, 10 nF from D2 - 30 mV, 1.2 V strap (<= 20 %) | model and sch | 13.3 % (transistors 3.62 ms, 729.6 periods; model 4.11 ms, 832.9 periods) | - | - | met |
| handover_10nf (stretch, <= 100 ms) | model | 77.5 ms (10 nF from 0 V, 1.2 V strap; the model's 10 nF hand-over at D2 within 13.3 % of the transistors', model_10nf_d2) | - | - | met (stretch) |
| startup_250mv (stretch, <= 1000 us) | sch | - | 160.7-293.2 us at tt, ss and sf 70 C; no start within 1.5 ms at the other 7 | - | stretch, not met |
| pass_late (project, <= 100 mV) | sch | 155.7 mV | 281-1160 mV, over at all 20 | - | pending (typical too) |
| pwrup_ratio (project, <= 0.1) | ext | 0.062 (0 C), 0.054 (70 C) | 0.029-0.073 | - | met |
| d1_hold_lo, d1_hold_hi (project: DET1 <= 0.1 VSTO over a hold at D1 - 30 mV, >= 0.9 VSTO after one at D1 + 30 mV) | ext | - | low at all 10 points (4.0e-8 to 1.2e-6); high at all 10 | - | met |
| d1_lag (project, <= 100 mV at 50 mV/us) | ext | 400 mV (0 C); no rise within the 120 us run (70 C) | 400 mV at tt 0 C and ss 70 C; no rise within the 120 us run at the other 8 | - | pending |
| vsto_peak (project, <= 1.45 V) | sch | 1.343 V | 1.503-2.477 V: over at all 20 | - | typical met, corners pending |
| vpsc_peak, vdev_peak (project, <= 1.8 V) | sch | 1.586 V | 1.804-2.849 V: over at all 20 | - | typical met, corners pending |
| vsto/vpsc/vdev_peak_ho (project, hand-over) | sch | VSTO 1.224 / 1.323 V, VPSC 1.466 / 1.567 V (0.9 / 1.2 V strap) | VSTO 1.243-2.451 V, VPSC 1.495-2.875 V: over at 37 and 36 of 40 | - | typical met, corners pending |
| d1_trip_12_drawn (core alone, 1.05-1.35 V; signoff/core.toml) | ext | 1.1586 V (tt 27 C) | 1.0833 V (ss 0 C), 1.2420 V (ff 70 C) | - | met |

On the 10 nF hand-over at D2 the second stage's draw near the trip (at most 37.6 nA before D2 at tt 27 C, probe run
T26: DC sweeps of VSTO over the core's schematic, outside CI) stays under the pump's surplus: VSTO rises to 1.226 V
at the 1.2 V strap, 10 mV under D2's 0.03 mV/us trip (1.235 V; on a slow rise D2 trips at its settled level), and
the load closes (S19).

Planted faults (tests/faults/, patches that signoff's faults check applies to a copy; S19: all three caught):
d2_ratio_as_d1 (D2's MR at D1's 16 units: d2_above_d1 0-1.26 mV at the ten points), d1_ratio_as_d2 (D1's MR at D2's
34 units: d2_above_d1 -0.57 to 0 mV; D1 moves from 1.159 to 1.232 V at tt 0 C and from 1.171 to 1.262 V at tt 70 C,
and D1 is a parameter of the model: run F2 in doc/design_review.rst), and the layout fault strap_switch_wrong_node
(signoff/core.toml: LVS refuses it). The faults rerun only the det bench (the trips); the hold, power-up and lag rows
are bench/dethold.sp's, which in S6 and S7 made a faulted det run pass its minutes.

Other figures from S19: the open ratios of the cold start stay at or under 0.0226 (pass) and 0.00063 (load) in all
21 runs; the load closes 8.6-82.0 us after the pass switch (lead_us); the pump's input node PIN falls to -1.619 V at
0.6 V (pin_min_v, ff 0 C; listed: pump_pin); D1's falling trips are found at all ten det points at both straps
(0.620-0.821 V and 0.980-1.143 V), D2's 68.6-110.5 mV above D1's, the hysteresis 71-187 mV; the sample standard
deviation of D1 at VSTO over each point's 30 samples is 80.8-87.9 mV (1.2 V strap) and 55.0-63.7 mV (0.9 V strap),
that of D2 - D1 6.2-10.0 mV (listed: core_sigma_d1). S19's .ci/run took 56.3 minutes on 8 cores, 427.1 minutes of
user time: some 214 minutes on a 2-core machine, over CI's 120 (listed: ci_cpu); its longest runs were the drain
holds at ff 70 C (620-633 s, over half of that bench's 20 minutes) and the 0.6 V hand-overs (up to 536 s of 25
minutes). The model bench outside CI at ss 0 C and ff 70 C, 0.6 V (review finding R15) gave no err_pct: see
doc/design_review.rst.

### Layout (run S19)

![core layout](doc/core_layout.png)

The core (layout/core.tcl, made by `make layout`; picture by layout/png.py): 6460.6 um2 (core.area_um2, S19), over
the plan's 0.005 mm2 (listed: core_area); signoff's drc, lvs and pex checks pass (S19). Floorplan, bottom to top
(layout/core.tcl's header): the divider's eight PMOS diodes in one row (own n-wells, a dummy at each end) with dref's
PMOS feed units (PA and PBK interleaved, every I_B/2 copy at one pitch, the start-up's PBV and PXC on either side of
the centre) and the VOK mirror MLD/MLO; the VREF chain (each cell's diode and follower as R L L R) and the start-up
(with MBBN, BVB's pull-down); the sinks, MSW, MSUP and MBBP and the W 2 L 4 mirrors of dref, the detectors' tails
and the start-up's XC mirror; the detectors' small devices, with each second stage's two-device stacks (MP2A/MP2B, MN2A/MN2B); the
detectors' input array (det1's MT and MR, det2's MT, MTS and MR in three rows of 30, common centroid, a dummy at each
row's end: D2 - D1 is the ratio MR_2 : MR_1 about one centroid); and the R chain (20 segments) with the detectors'
PMOS loads (MPD and MPO interdigitated A B B A). The divider's MIMs lie over the R chain and loads, CBST and CX over
the bottom rows, CDET beside each output stage. The rest of the IP is not drawn; the pump's flying caps alone are
0.040 mm2 of MIM (estimate from their sizes).

## Why

A wearable patch harvests body heat with a thermoelectric generator (TEG) that gives a few hundred millivolts.
Nothing on the chip runs from that until something turns it into a clock and a usable rail. narkick is that
something: it starts from 300 mV at the typical corner, charges one external capacitor, and hands it over,
charge and all, to the boost controller at a strap-selected level (the capacitor pass-on scheme of Chen et
al., "A 95mV-Startup Step-Up Converter with VTH-Tuned Oscillator by Fixed-Charge Programming and Capacitor
Pass-On Scheme", ISSCC 2011, paper 12.1: one storage capacitor instead of two).

## How

| Block | Circuit (xschem/ and spice/core/, reasons for each size beside its devices) |
|---|---|
| ring | 9-stage inverter ring on VIN, nfet_01v8_lvt 15 um / pfet_01v8_lvt 1 um at L = 0.35 um: NMOS-heavy, since in this kit the LVT PMOS is the strong and leaky device at 0.3-0.4 V. Each pull-down is starved by an nfet_01v8_lvt (45/0.35) gated by NB, which a 1 MOhm res_xhigh_po and a 10 um diode hold near VIN up to 0.4 V and near 0.4 V above it: the clock rate stops growing exponentially with VIN (S2's start-up runs: 1.5-5.2 MHz at 0.6 V). Two tapered buffer chains drive CK and CKB; chain B starts with a phase interpolator. HALT (VSTO domain) shunts ring node n0. |
| pump | 5 cross-coupled stages, 2 x 8 pF cap_mim_m3_1 flying caps a stage (0.040 mm2 of MIM), fed from VIN through RP, 400 kOhm res_xhigh_po (550 kOhm until the fourth core: at 550 and 450 kOhm the typical cold start or hand-over left VSTO at D2's trip, ring and pump entry 19): the flying caps pass no DC, so the output current is RP's current: 2.3-2.5 uA into 1.0 V at 0.6 V with 550 kOhm (pump block bench, `make block B=pump WITH=ring`, tt, ff 70 C and fs 0 C; Design failures, ring and pump entry 12), 3.2-3.8 uA with 400 kOhm (the scan noted in xschem/pump.sch), against 10-100 uA in S1. 240 um input NMOS in deep n-well with the p-well on the stage input, 30 um output PMOS (60 um leaked back from the output at fs). |
| psc | a cross-coupled doubler stacked on VSTO, 200 fF flying caps driven by CK/CKB (its charge comes from the VIN-side clocks), NMOS in deep n-well on VSTO (DR7), a res_xhigh_po in series (1.93 MOhm in ngspice) so that its strength does not follow the clock rate, an nfet_01v8_lvt diode clamp to VSTO (DR5) and 400 fF from VPSC to VSTO. |
| sw | pass and load switches, pfet_01v8_lvt 6/0.7 um, both held at VPSC (super cut-off) while open; two cross-coupled level shifters into the VPSC domain; the load's level shifter is gated by NOT(pass gate) and DET2, so the load closes only after the pass switch (DR3); HALT = NOT(load gate). Static CMOS on VSTO, so the gates sit at VSTO or VPSC from power-up (DR16). |
| core | rsel, dref, det1, det2 (spice/core/, hand-written SPICE, fourth design; hand calculation in doc/core.md). rsel: eight pfet_01v8_lvt diodes (W 1, L 8) in their own n-wells divide VSTO, with MIMs of C/2, C/3 and C/3 (less the tap's 30 fF of gate load) so that the ratio holds on ramps; one tap N5 = 3/8 VSTO (STRAP high, 1.2 V trips) or 3/6 VSTO (STRAP low: a PMOS with its gate on STRAP shorts the top two; STRAP drives one gate, so no level of it can crowbar, DR15). dref: a beta multiplier whose R is 20 long LVT PMOS in triode (I_B about 1.5 nA at tt, 0.9-3 nA over corners: a weaker temperature coefficient than an off-current, R10, R12), four flavour cells (Vgs of nfet_01v8 less Vgs of nfet_01v8_lvt, 82-93 mV each) that make VREF, VOK (the detectors' tails take their bias from the chain's last cell, so no detector can fire before VREF stands) and BV with a start-up inverter. det1/det2: N5 on a regular NMOS (MT, 20 units) against VREF on LVT NMOS (MR: 16 units in D1, 34 in D2), LVT PMOS mirror loads W 1 L 32, a third load unit switched for hysteresis, an inverter second stage of W 0.42 L 12 a side (two L 6 in series: long, so that its crowbar while Z passes mid-rail near a trip, at most 37.6 nA before D2 at tt 27 C in probe run T26, stays under the pump's surplus at 0.3 V with the pass switch closed; enabled by BVB, a rail-to-rail copy of BV) and two output inverters: D2 - D1 = 8/3 n VT ln(34/16), a ratio in which corners, VREF and the divider cancel (R11); at the 0.9 V strap MSS opens 5 of D2's 20 MT units so the difference stays the same. |

States: PUMPING (VSTO below D1) -> PASSED (DET1 high: pass switch closed, boost controller powered) ->
READY (DET1 and DET2 high: load switch closed, ring halted). On a slow fall the load switch opens at D2's falling
trip and the ring restarts, and the pass switch reopens at D1's falling trip, which lies under D2's. The detectors
lag a fast fall as they lag a fast rise: with 50 pF and a 1 MOhm load VSTO falls at about V / (R_L C_STO), 24
mV/us at 1.2 V, faster than they follow, so the switches open only once VSTO is under their falling trips, and their
order on such a fall is not specified. Below D1, the switches' open state holds while the ring runs (psc keeps VPSC over VSTO); with
the TEG cold the ring stops, VPSC falls under VSTO, and the switches can conduct below D1 (Ports and
pin states of the narkick datasheet). There is no clocked logic, so there is no OpenROAD flow.

### The model

model/narkick.sv is a real-number SystemVerilog model of the IP at one corner, run in Verilator (`--binary
--timing`). It reads like its equations: C dV/dt = [ck] I_pump(V) - I_drain(V) - [pass] V / R_B - [load] V / R_L
on VSTO, with C = C_STO + [ck] C_pump + [pass] C_B + [load] C_L and I_drain the blocks' drain with DET1 low or with
DET1 high (the second holds the detectors' draw near D2, R18); each detector rises at its trip plus a lag read at
VSTO's present slope and falls at its falling trip; each switch that closes shares charge, V <- (C V + C_x V_x -
Q_x) / (C + C_x), charge conserved. Its parameters come from block runs at the corner that signoff sets
(narkick/extract.py, decks in bench/model/, every run made afresh): the ring's f_ck and the pump's current at 13
held levels of VSTO (ring and pump alone), the pump's own charge C_pump from a charge-up of 50 pF (Design failures,
model entry M1), the core's trips and lags on ramps of 0.01-10 mV/us, the drain of ring, psc, core and switches
held from operating points below D1 (DET1 low) and between D1 and D2 (DET1 high, the pass switch closed; entries
M6, M7), and the charge Q_x that each switch event takes from VSTO (entry M2). The command bench `model` runs them,
then the transistor hand-overs (bench/handover.sp, 50 pF, and bench/handover10n.sp, 10 nF from D2 - 30 mV with the pass
switch closed; both at the 1.2 V strap) and the model from the same starts, and prints err_pct, err_10nf_d2_pct and
the model's 10 nF cold start, t_ready_10nf_ms.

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

## Use

```
make            # netlists (xschem and spice/core -> build/netlist), then the typical cold start: signoff sim ... coldstart --corner tt
make layout     # the core's layout: layout/core.tcl in Magic -> build/layout/core.gds (never committed)
make test       # what CI runs: netlists, layout, the model and its checks, pytest, signoff run on signoff/core.toml and
                #   signoff/narkick.toml, signoff/pending, the time (`make venv` first: pytest from requirements-test.txt)
make model      # the real-number model (model/, Verilator) -> build/model/; make model-check runs its closed-form checks
make crossings  # the crossing runs outside CI (bench/crossings.toml; results in doc/crossings.md)
make plots      # the datasheet's plots outside CI (bench/plots.toml, then doc/plots.py; matplotlib from requirements-doc.txt)
make model-example  # the model on model/params_tt.txt: the 50 pF hand-over and cold start, the 10 nF cold start and hand-over at D2
make block B=pump WITH=ring CORNER=ss TEMP=0 VDD=0.4   # one block bench (bench/block/), its own run folder
```

The project needs `signoff`, the project's sign-off tool (installed on the machine; `signoff help`), with
xschem, ngspice 45, Magic, Netgen, KLayout, Verilator 5, Python 3 with venv, and the sky130A kit under $PDK_ROOT. `signoff run` prints a verdict as
its last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list (signoff/pending), which CI prints; FAIL and ERROR fail CI.

### Files

| Path | What |
|---|---|
| xschem/ | leaf cells ring, pump, psc, sw, one block a file, with the reason for each size beside its device |
| spice/core/ | the core's cells rsel, dref, det1, det2 and core, hand-written SPICE with the reason for each size beside its device (`make netlist` joins them into build/netlist/core.spice) |
| spice/narkick.spice | the hand-written top level, with estimated wire loads between the blocks |
| layout/ | core.tcl, the core's drawing (Magic, the kit's device cells); png.py, which makes doc/core_layout.png |
| bench/*.sp | the sign-off benches (plain ngspice decks); bench/block/ the block benches; bench/model/ the model's block runs (decks that narkick/extract.py fills in); bench/crossings.toml the crossing runs; bench/plots.toml the datasheet's plot runs (the sign-off decks and the model bench's pump holds at the plots' corners) |
| signoff/ | narkick.toml (the whole IP, kind models), core.toml (the drawn core, kind analog), narkick.limits.toml (the locked limits), pending (what is not met or not built) |
| model/ | the real-number model of the IP (narkick.sv, its parameter reader narkick_params.sv, narkick_dut.svh the benches' shared instance, tb_narkick.sv for one case, tb_checks.sv for the closed-form checks, params_tt.txt the model bench's parameters at tt, a generated file) |
| narkick/ | Python product code: measure.py (the waveform reader, crossings, integrals, means over whole periods, the two-point Thevenin fit); extract.py (the model bench: block runs at signoff's corner, the parameter file, the transistor hand-over and the model) |
| tests/ | test_measure.py and test_extract.py (pytest), cases/ (inputs the project writes, with their generator, and the model's closed-form cases), faults/ (the planted faults: patches applied to a copy by signoff's faults check) |
| doc/ | datasheet.md; core.md (the core's hand calculation); design_review.rst (each review finding, its fix and the run that covers it); crossings.md (the crossing runs); plots.md and plots.py (the datasheet's plots, `make plots`) with the PNGs they make; core_layout.png |
| notes/failures.md | each design failure met: symptom, cause, fix |
