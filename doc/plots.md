# narkick: how the datasheet's plots are made

Four plots for the datasheet, each a PNG of 700 x 450 px drawn by doc/plots.py from the run folders of one plot
bench. `make plots` runs each bench of bench/plots.toml (kind models, no rows, never signed off, outside CI) with
`signoff sim bench/plots.toml BENCH --corner ... [--at vdd=...] -j 2`, one bench at a time, at the runs that
`doc/plots.py --args BENCH` names, then doc/plots.py (matplotlib 3.9.2 from requirements-doc.txt, in
build/venv-doc). Each run leaves its deck, log and files in build/signoff/plots.sim.BENCH/spec/BENCH/RUN/, where RUN
is the corner's name (PROCESS_TEMP), with `_vdd_VIN` after it for a VIN sweep. doc/plots.py reads the figures from
each run's run.log (`name = number` lines, or `name withheld: reason`), checks the corner in the first line of its
run.sp, and draws nothing from a run folder, file or figure that is missing or does not parse: it names what is
missing and exits 1. The core is the drawn one (extracted, as in signoff/narkick.toml); ring, pump, psc and sw are
schematics.

The PNGs in doc/ are from run **P1**: `make plots` in a copy of commit c8bb9eb with these plot files,
2026-12-21 (8 min in all on 2 cores). Times below are each run's wall time in that run.

## doc/coldstart_typ.png: the typical cold start

VIN, VSTO, VCTL and VLOAD (upper panel) and DET1 and DET2 (lower panel) against time, from every node at 0 V:
tt, 27 C, the TEG at 0.3 V behind 10 ohm, 1.2 V strap, 50 pF storage, the conditions of bench/coldstart.sp. The
dotted line is D1's trip at the 10 nF rate from the same deck's copy of the core (1.123 V); the dashed lines mark
where the pass switch (689 us) and the load switch (807 us) close, as coldstart takes them (armed rising crossings
of 0.9 V(VSTO)). The run ends 1 us after the load closes, as coldstart's does; VSTO peaks at 1.355 V.

- Bench: bench/plot/coldstart_wave.sp (bench/coldstart.sp's circuit, runs and stops, plus the waveform on 2000
  even time points written with wrdata to coldstart_wave.txt in its run folder).
- Run: `signoff sim bench/plots.toml coldstart_wave --corner tt_27` (corner tt_27: tt, 0.3 V, 27 C), 40 s.

## doc/trips_temp.png: D1 and D2 rising trips against temperature

The rising trips of D1 (solid) and D2 (dashed) at the 0.9 V strap (STRAP to VSS, left) and the 1.2 V strap (STRAP
to VSTO, right), at 0, 27 and 70 C, one line per process corner; resistors and capacitors typical at tt, sf and
fs, high at ss, low at ff. The core alone on VSTO from a source: up to 0.6 V, held 20 us, then up at 0.03 mV/us
(the hand-over rate); a trip is VSTO where DET crosses V(VSTO)/2. Over the 15 corners D1 lies in 0.822-0.938 V
(0.9 V strap) and 1.123-1.221 V (1.2 V strap); D2 - D1 is 34-60 mV and 52-88 mV (both least at tt 0 C).

- Bench: bench/plot/trips.sp (bench/det.sp's rising-trip runs alone).
- Run: `signoff sim bench/plots.toml trips --corner tt_0,tt_27,tt_70,ss_0,ss_27,ss_70,ff_0,ff_27,ff_70,sf_0,sf_27,sf_70,fs_0,fs_27,fs_70 -j 2`
  (all at VIN 0.3 V, which the core does not see), 1-2 s a corner, 12 s in all.

## doc/pump_iv.png: pump output against the storage voltage

The net current out of the pump into VSTO held by an ideal source at 0.3 to 1.5 V in 0.1 V steps, ring and pump
alone with the IP's wire loads (spice/narkick.spice), VIN 0.3 V behind 10 ohm: tt 27 C, ss 0 C (R, C high), ff 70 C
(R, C low). Each point is the mean over 20 whole clock periods after 58 periods at that level (the level steps
by the ring's own period count); the plot states how far that mean moved from the 20 periods before it (0.8,
0.1 and 8.8 nA). At 1.0 V: 145 nA (tt), 27 nA (ss), 247 nA (ff); at ff 70 C the pump sinks current above 1.3 V
(-178 nA at 1.5 V). psc's and the core's draws are not in these figures (bench/pump.sp and bench/drain.sp count
them).

- Bench: bench/plot/pump_iv.sp.
- Run: `signoff sim bench/plots.toml pump_iv --corner tt_27,ss_0,ff_70 -j 2`: tt_27 114 s, ss_0 123 s, ff_70 108 s.

## doc/startup_vin.png: start-up time against VIN

bench/startup.sp's t_up_us (the first time VSTO reaches VIN + 0.3 V, every node from 0 V, 50 pF, 1.2 V strap)
against the TEG's open-circuit voltage, 0.25 to 0.6 V in 0.05 V steps, at tt 27 C, ss 0 C and ff 70 C. A triangle
marks a run that ended (1.5 ms or 3000 ring periods) before VSTO got there: ss 0 C and ff 70 C at 0.25 V (at ff
70 C the ring made no period). At 0.3 V: 187 us (tt), 1117 us (ss 0 C), 76 us (ff 70 C).

- Bench: bench/startup.sp, the sign-off deck itself.
- Run: `signoff sim bench/plots.toml startup --corner tt_27,ss_0,ff_70 --at vdd=0.25,0.3,0.35,0.4,0.45,0.5,0.55,0.6 -j 2`,
  7-52 s a run (the longest at 0.25 V and at ss 0 C 0.3 V), 202 s in all.
