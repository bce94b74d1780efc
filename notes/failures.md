# Design failures

Each design failure met on the way: symptom, cause, fix. Newest last within each block.

## Benches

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
