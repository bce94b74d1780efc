# Design failures met in psc and sw

Each entry: symptom, cause, fix. Figures come from exploration decks in build/block/psc-explore/ (plain ngspice,
same kit models) or from the block benches, whose commands are given.

## psc

1. **A diode clamp could not hold VPSC - VSTO across the clock range.**
   Symptom: doubler with 50-200 fF flying caps and one diode clamp (pfet_01v8_lvt 0.42/1 .. 0.42/8): 0.23-0.26 V
   at tt 0.3 V 1 MHz but 0.41-0.51 V at ff 70 C 0.6 V 300 MHz and 0.52-0.57 V at ss 0 C 0.6 V 300 MHz.
   Cause: with no series limit the pump's output conductance is 2 C f, which varies 300x from 1 to 300 MHz (and the
   open level from 0.28 to 0.57 V). A subthreshold clamp gains only one decade per ~85 mV, so no clamp size leaks
   little enough at tt 0.26 V and sinks the ff pump at 0.35 V.
   Fix: RS, 1.5 MOhm (res_xhigh_po_0p35, L = 262 um), in series with the output. The pump can then push at most
   about (open level - VPSC)/RS at any rate; RS C1 = 0.3 us stays under half a period at 1 MHz.

2. **PMOS clamp leaked at fast-P, hot corners.**
   Symptom: clamp pfet_01v8_lvt 0.42/1.5 with RS: VPSC - VSTO 0.21 V at fs 70 C 0.4 V 1 MHz, 0.25 V at fs 0 C.
   Cause: pfet_01v8_lvt at fs is far faster than at tt (71 nA at |Vgs| = 0.21 V, fs 70 C, W/L = 0.42/1, against
   1.9 nA at 0.26 V, tt 27 C).
   Fix: the clamp is nfet_01v8_lvt 2/0.5, diode-connected, p-well on VSTO in deep n-well. NMOS LVT spreads less over
   sf/fs; the same sweep gave 0.25-0.37 V over tt, ff, ss, sf, fs at 0.4-0.6 V.

3. **Recharge NMOS too weak at fs 0 C, too wide at tt.**
   Symptom: MN1/MN2 at W = 1-2 um: N1 came back only to VSTO - 0.14 V in half a 1 MHz period at fs 0 C 0.4 V, and
   VPSC - VSTO was 0.21 V there. At W = 20 um the tt figure fell from 0.274 V to 0.23 V.
   Cause: nfet_01v8_lvt at fs 0 C, VGS 0.38 V gives a few nA/um. The junction capacitance of a wide device divides
   the swing on N1 (alpha = C1/(C1 + Cp)).
   Fix: W = 5 um (W = 5 also gives about twice the current per um of narrow devices).

4. **Large ripple on VPSC biased the clamp.**
   Symptom: 0.12 V of ripple on VPSC with only the 50 fF load at fs 0 C 1 MHz. The clamp carried 14-24 nA on the
   peaks and the mean fell.
   Fix: CD, a MIM cap of ~400 fF (14 x 14 um) from VPSC to VSTO. It also makes VPSC follow steps on VSTO. The
   resistor's body terminal (~30 fF of poly-to-well capacitance) goes to VSTO for the same reason.

5. **VPSC lags VSTO on a ramp when no clock runs (not fixed: listed).**
   Symptom: `make -C /work/main block B=psc CORNER=tt TEMP=27 VDD=0.3` prints vpsc_noclk_min_mv = -402
   (-237 to -485 over the corners). VSTO is ramped 0 -> 1.2 V in 200 us with CK = CKB = 0.
   Cause: C1 and C2 tie N1 and N2 to the stopped clocks, i.e. to VSS. N1 and N2 stay low, so the cross-coupled
   MN1/MN2 have VGS < 0 and stay off, and MP1/MP2 conduct from VPX down to N1/N2 until the n+/p-well junctions on
   VSTO forward-bias at about 0.4 V. A larger CD (200 -> 400 fF) changed -405 mV to -402 mV.
   Status: with the clock running the same ramp (in 20 us) gives vpsc_ramp_min_mv = -3 .. -10 mV at every corner.
   In the IP, VSTO rises only while the ring clocks the pump. A hold or a droop with the clock stopped
   keeps VPSC >= VSTO through the clamp's VGS = 0 path and CD. The case needs a clock-independent pull-up of
   N1/N2 to VSTO that does not load the pump; none was designed.

6. **Bench at 300 MHz and 0.3 V was not settled.**
   Symptom: i_vsto_na = 6-7.6 nA at tt 0.3 V 300 MHz, and the mean of VPSC kept creeping.
   Cause: MN1/MN2 at VGS = 0.28 V need ~0.3 us to refill N1. At 300 MHz that is 100 periods, so the mean of
   N1 drifts and C1 carries a net current. A 0.3 V ring does not run at 300 MHz.
   Fix (bench): the fast clock follows the supply (300 MHz at VIN >= 0.55 V, 30 MHz at 0.35-0.55 V, 3 MHz below).
   The bench prints the drift between consecutive windows.

## sw

7. **pfet_01v8_lvt at L = 0.35 um leaks far more than expected when off.**
   Symptom: first cut (load switch 1/0.35 with its gate at VSTO, HALT inverter 0.42/0.35): 2.48 nA into VLOAD at
   tt 27 C; the bench printed i_drain_na = 5.0 nA at tt.
   Cause: at VGS = 0, |VDS| = 1.25 V: 2.5 nA/um at tt 27 C, 185 nA/um at ff 70 C and 428 nA/um at fs 70 C for
   L = 0.35. At L = 1 the figures are 22 pA/um, 2.7 nA/um and 9.0 nA/um. The 18 pA/um in the project facts does
   not hold for L = 0.35.
   Fix: both switches are 6/0.7 with their open gates at VPSC (super cut-off). The load gate now comes from a second
   level shifter (LS2). HALT's PMOS takes its gate from LG (at VPSC while open). PMOS left at VGS = 0 with DETs low
   (MPB, MPD) are 0.42/4. Result: i_vload_na <= 0.025 nA and i_drain_na <= 1.04 nA at every corner up to 70 C.

8. **Drain figure read before VPSC had settled.**
   Symptom: i_drain_na = 5.26 nA at fs 0 C 0.4 V, which fell to 0.085 nA when the run was 80 us long.
   Cause: VPSC settles in ~30 us at 30 MHz. Charging the gate and well capacitances of the level shifters and of
   CL from VSTO looked like drain.
   Fix (bench): run A lasts max(50 us, 40 us + 400 periods), and i_drain_drift_na is printed.

9. **Too fast a power-up ramp opened the pass switch.**
   Symptom: VSTO 0 -> 1.25 V in 2 us with a 3 MHz clock at tt: the pass gate fell 184 mV below VSTO and VCTL rose to
   0.5 V (open ratio 0.4).
   Cause: VPSC follows VSTO through CD (divided by the gate and well capacitances to VSS) and through RS. It cannot
   follow 0.6 V/us, 30x the slew the tt pump can give 50 pF.
   Fix (bench): the ramp is 10 us (pg_min_fast_mv, a stress figure: -69 mV at tt 3 MHz, -44 mV at ss 0 C,
   -39 mV at sf 0 C, > -6 mV elsewhere). The 20 us ramp at 1 MHz (pg_min_mv) gives -5 .. -31 mV. The tt stress
   figure misses -50 mV and is listed in the report.

10. **Load closing in a race with the pass switch; then a deadlock at fs 0 C.**
    Symptom: with LG pulled down by DET1 AND DET2 directly, the load closed only 7-30 ns after the pass switch when
    DET2 was high first (the order was a race). Gating LS2's pull-down with PGB instead deadlocked at fs 0 C,
    VSTO = 0.75 V: VPSC fell to 0.47 V, LG stuck at 0.44 V, and the load never closed.
    Cause: PGB is in the VPSC domain. The crowbar through the ratioed LS2 pulled the weak VPSC (1.5 MOhm source)
    down, and that weakened the NMOS gated by PGB.
    Fix: PCL = NOT PG, an inverter on VSTO, skewed so that it rises only once PG is near VSS. It gates LS2's
    pull-down in series with DET2. The load now closes causally after the pass gate is down, and its pull-down
    does not sag with VPSC.
