# narkick: crossing runs

Each block's shortest sign-off bench, run once outside CI at the crossings of the specification's ranges that the
sign-off corners do not reach (`make crossings`, configuration bench/crossings.toml: kind models, the core as drawn and
extracted, the other blocks as schematics). The run named here is **X1**: `make crossings` in a copy of the tree at
commit 9dc4631 (the design of run S2), 2026-12-21, `signoff sim bench/crossings.toml BENCH -j 2` for each bench.
Figures are printed by the benches; each is held against the specification's limit of the row it stands for
(stretch rows in bench/crossings.toml: printed, gating nothing). A case that misses is mended and kept as a row, or
listed in signoff/pending and in the review table (narkick: design review table, cases X1-X6).

| Corner | Process | VIN | Temp | res, cap | Crossing |
|---|---|---|---|---|---|
| ss_cold_hi | ss | 0.6 V | 0 C | high | slow and cold at the highest input |
| ff_hot_lo | ff | 0.3 V | 70 C | low | fast and hot at the lowest binding input |
| ff_hot_250 | ff | 0.25 V | 70 C | low | fast and hot at the stretch input |
| ff_rc_hi | ff | 0.4 V | 70 C | high | passives high against fast devices |
| ss_rc_lo | ss | 0.4 V | 0 C | low | passives low against slow devices |

## Results (run X1)

| Bench (block) | ss_cold_hi | ff_hot_lo | ff_hot_250 | ff_rc_hi | ss_rc_lo | Limit |
|---|---|---|---|---|---|---|
| det: D1, 0.9 V strap (V) (core) | 0.941 | 0.888 | 0.888 | 0.888 | 0.958 | 0.75-1.05 |
| det: D1, 1.2 V strap (V) | 1.236 | 1.217 | 1.217 | 1.217 | 1.259 | 1.05-1.35 |
| det: D2 - D1, smaller strap (mV) | 87.3 | 59.1 | 59.1 | 58.9 | 100.5 | >= 30 |
| det: power-up ratio | 0.069 | 0.055-0.08 | as ff_hot_lo | as ff_hot_lo | 0.085 | <= 0.1 |
| det: lag at 50 mV/us, 1.2 V strap (mV) | 254 | - | - | - | 262 | (R1: pass_late <= 100) |
| strapmid: STRAP current, STRAP at VSTO/2 (nA) (core, DR15) | 0.005 | 0.007 | 0.007 | 0.012 | 0.004 | <= 10 |
| strapmid: core's draw below 0.7 V, STRAP at VSTO/2 (nA) | 0.59 | 1.98 | 1.98 | 2.21 | 0.56 | <= 10 |
| strapmid: DET1 / DET2 rise, STRAP at VSTO/2 (V) | 1.059 / 1.201 | 1.078 / 1.148 | as ff_hot_lo | 1.071 / 1.136 | 1.079 / 1.135 | (not a supported strap) |
| startup: t_up (us) (ring, pump) | 16.2 | 76.1 | **no start** | 18.1 | 128.9 | <= 1000 |
| startup: f_ck (kHz) | 1533 | 1285 | - | 4980 | 314 | |
| pump: net current into 1.0 V (nA) (ring, pump, whole IP) | **timed out** | 229.9 | **timed out** | 1059 | **timed out** | >= 200 |
| pump: input power (uW) | - | 10.1 | - | 30.8 | - | (<= 4 at tt 0.3 V only) |
| drain: from VSTO at D1 - 100 .. - 20 mV (nA) (psc, sw, core) | **withheld** | 3.63 | **error** | 2.82 | **withheld** | <= 40 |

The det bench does not use VIN, so ff_hot_lo and ff_hot_250 give the same det and strapmid figures.

## Results on the core with the tail on N6 (run CX2)

Run CX2: the core-related benches again, on a clone of commit 5d78e36 (the design of run S4) after S4 itself,
2026-12-21: `signoff sim bench/crossings.toml BENCH -j 5` for det, drain, strapmid and pump. The ring and pump are
those of X1, so its start-up figures stand.

| Bench (block) | ss_cold_hi | ff_hot_lo | ff_hot_250 | ff_rc_hi | ss_rc_lo | Limit |
|---|---|---|---|---|---|---|
| det: D1, 0.9 V strap (V) (core) | 0.938 | 0.877 | 0.877 | 0.877 | 0.951 | 0.75-1.05 |
| det: D1, 1.2 V strap (V) | 1.221 | 1.211 | 1.211 | 1.211 | 1.227 | 1.05-1.35 |
| det: D2 - D1, smaller strap (mV) | 45.7 | 60.4 | 60.4 | 60.9 | 44.9 | >= 30 |
| det: power-up ratio | 0.069 | 0.064 | as ff_hot_lo | 0.055 | 0.085 | <= 0.1 |
| det: lag at 50 mV/us, 1.2 V strap (mV) | over 400 (withheld) | 390 | as ff_hot_lo | 388 | over 400 (withheld) | (R1: pass_late <= 100) |
| strapmid: STRAP current, STRAP at VSTO/2 (nA) (core, DR15) | 0.007 | 0.004 | 0.004 | 0.008 | 0.013 | <= 10 |
| strapmid: core's draw below 0.7 V, STRAP at VSTO/2 (nA) | 0.67 | 2.02 | 2.02 | 2.26 | 0.63 | <= 10 |
| strapmid: DET1 / DET2 rise, STRAP at VSTO/2 (V) | 1.326 / 1.364 | 1.009 / 1.037 | as ff_hot_lo | 1.013 / 1.040 | 1.333 / 1.371 | (not a supported strap) |
| drain: from VSTO at D1 - 100 .. - 20 mV (nA) (psc, sw, core) | -2.8 (holds -3.0, -3.5, -2.8) | 8.89 | **error** | 8.08 | 0.32 | <= 40 |
| pump: net current into 1.0 V (nA) (ring, pump, whole IP) | 2296 | 232.8 | **timed out** | 1086 | 310.0 | >= 200 |
| pump: input power (uW) | 28.1 | 10.1 | - | 30.8 | 1.55 | (<= 4 at tt 0.3 V only) |

At ss_cold_hi every drain hold read a current into VSTO: psc, fed from the VIN side at 0.6 V, pushes charge into
the storage node; the deck printed -1 nA for it, a bench fault since mended (Design failures, Benches). The drain
error at ff_hot_250 is X3's: no ring period to hold for.

## Cases

- **X1, drain at slow, cold crossings: the core fires inside a hold.** ss_cold_hi and ss_rc_lo: DET1 (and at ss_rc_lo
  DET2) went high during the hold at D1 - 20 mV (det1_v 0.92 and 0.94 V): the pass switch closed and the hold read
  293 nA (R_B). The third design's DC trip lay below its slow-ramp trip (Design failures, core entry 21). Mended by
  the tail on N6 and the mirror capacitor (core entry 30): in run CX2 every hold stays low (det1_v under 1 uV).
  Holds longer than the bench's (40 ms) still fire the core below its slow-ramp trip at 0 C (listed: core_dc_trip).
- **X2, pump bench past its 10 minutes at ss 0 C.** ss_cold_hi and ss_rc_lo (and ff_hot_250): the whole-IP pump run
  did not finish in 10 minutes with eight other simulations on the machine's 8 cores. In run CX2, with the detectors
  low at 1.0 V, both ss crossings finished inside the 10 minutes (2296 and 310 nA); ff_hot_250 still times out, as
  the ring does not start there (X3). The sign-off's own pump runs (20 minutes) took at most 281 s in run S4.
- **X3, start-up at 250 mV, fast and hot.** ff_hot_250: the ring does not start (as at the stretch row's other fast
  corners: pfet_01v8_lvt leakage beats the starved pull-downs); the drain deck then has no ring period and stops
  with an error. The stretch row startup_250mv is printed, gating nothing.
- **X4, STRAP at mid-level (DR15).** STRAP at VSTO/2 draws at most 12 pA and the core at most 2.2 nA below 0.7 V:
  no crowbar, as STRAP drives one gate. With STRAP there the trips fall between the two straps' (D1 1.06-1.08 V):
  the datasheet allows STRAP at VSS or VSTO only.
- **X5, passives against transistors.** ff_rc_hi and ss_rc_lo move D1 by under 45 mV from the neighbouring sign-off
  corners (ff 70 C, ss 0 C: run S2); start-up and pump hold at ff_rc_hi; ss_rc_lo is X1 and X2.
- **X6, psc's resistor (res_xhigh_po, 1.93 MOhm).** bench/block/res.sp (tt): ngspice gives 1.93228 MOhm at 0, 27 and
  70 C: the kit's body resistor is a voltage-dependent expression, which drops the model's tc1 and tc2; those
  coefficients give 2.065 MOhm at 0 C and 1.737 MOhm at 70 C. Its noise at 1 kHz is 1.93 nV/rtHz against the
  179 nV/rtHz of 4kTR: only the resistor's heads make noise in ngspice. Effect on VPSC, from bench/block/psc.sp
  with L scaled to the coefficients' resistance (280.1 um at 0 C, 235.6 um at 70 C) against L = 262 um: ff 70 C
  0.6 V: VPSC - VSTO 312.9 -> 314.8 mV, VPSC at VSTO = 1.45 V 1.7986 -> 1.8023 V; fs 0 C 0.4 V: 348.0 -> 347.8 mV;
  ss 0 C 0.4 V: 346.7 -> 346.5 mV. The missing coefficient moves VPSC by under 4 mV; at VSTO = 1.45 V VPSC sits at
  the 1.8 V rating either way (the vpsc_peak rows). The missing noise is left: VPSC is the gate bias of a switch held
  off, where 179 nV/rtHz over any band the IP sees is far below the 0.3 V of super cut-off.
