# Design failures met: ring and pump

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
