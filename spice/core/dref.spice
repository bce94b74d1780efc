* dref: bias, start-up and the shared reference VREF of the narkick core (fourth design; hand-written).
*
* Bias: a beta multiplier with a triode PMOS as its resistor. PA (diode, 2 units) and PBK (4 units, K = 2,
* source on X) carry equal currents through the NMOS mirror NA/NBM; R drops n VT ln 2 = 23 mV (27 C). R also
* carries the start-up comparator's PXC (2 units at PBK's Vsg: I_B/2), so I_B = n VT ln 2 / (1.5 R). R is 20
* pfet_01v8_lvt W 0.42 L 20 in series, gate on VSS: triode, R = L / (W u Cox (VSTO - |Vt|)), about 15 MOhm at
* 1.15 V, I_B about 1 nA (tt): a weaker temperature coefficient than an off-current (R1, R10). R's |Vt| is
* about 0.6 V at sf 0 C, so below 0.75 V R leaves strong inversion and I_B falls some 20 times from 1.15 V to
* 0.65 V (a W 0.42 L 20 segment: 1.36 MOhm at 1.15 V, 27 MOhm at 0.65 V, sf 0 C): the bias is at tens of pA
* there, and the start-up below holds it up. A PB unit (pfet_01v8_lvt W 0.84 L 8) carries I_B/2.
* VREF: four flavour cells. Cell i: FS_i (one PB unit, I_B/2) feeds the regular diode R_i (nfet_01v8 W 1 L 1
* x 2) standing on Y(i-1); the LVT follower L_i (W 1 L 1 x 2, I_B/2) puts Y(i) = G(i) - Vgs(LVT); SK_i sinks
* L_i's current and the next cell's feed. Each cell adds Vgs(nfet_01v8) - Vgs(nfet_01v8_lvt) at equal
* density: 82-93 mV over tt, ss, ff, sf, fs and 0-70 C, +2 mV a decade of current (W 1 L 1, measured), so
* VREF = 0.33-0.39 V and moves 13 mV for 18 times the current. Its mismatch is common to D1 and D2.
* VOK: L4's drain current, mirrored (MLD, MLO) into MNT, is the detectors' tail bias: no tail current flows
* until L4 holds VREF, so a detector cannot fire on a VREF that has not come up (review finding V1).
* Headroom (doc/core.md): FS4 needs VSTO >= VREF + Vgs(L4) + Vsd(FS4) = 0.30 + 0.26 + 0.10 = 0.66 V (ss 0 C;
* 0.60 V at sf 0 C), and the VOK path VSTO >= VREF + Vds(L4) + Vsg(MLD), with Vds(L4) some 4 VT = 0.1 V for L4
* to stand in saturation. MLD and MLO are W 2 L 4 (W/L 4.8 times a PB unit's): Vsg(MLD) 0.29 V against 0.36 V
* at 0.65 V, sf 0 C, so the path needs 0.30 + 0.10 + 0.29 = 0.69 V (0.65 V at ss 0 C) where it needed 0.76 V;
* L = 4 keeps MLO's off-current, which lifts VOK before L4 conducts, under the pwrup rows' reach at 70 C.
* Start-up: while BV is low, SU (inverter) pulls PB down through MSU, and BVB (SU inverted again, rail to rail)
* holds the detectors' second stages (det1, det2). BV is a bias-level comparator: PBV (2 PB units, source on VSTO)
* pulls it up against NXM, a 3:2 copy of PXC (2 PB units, gate on PB, source on X below R's drop). At low current R
* drops nothing and PXC carries what PBV carries, so NXM (1.5 times that) holds BV low; at the working point R
* drops n VT ln 2 and PXC carries half of PBV's current, NXM 0.75 of it, and BV is high. BV rises where e^(-drop /
* n VT) = 2/3, that is where PBK's current is 0.58 of I_B at that VSTO, corner and temperature (R sets both). The
* former BV, two PB units against an LVT off-current (pA at 0 C), let the start-up go at pA: at sf 0 C the bias
* then grew over some 10 ms (C n VT / I with 1 pF and 10 pA) and came up only at VSTO 0.70-0.80 V on det's 0.03
* mV/us ramp, VREF overshooting to 0.37-0.51 V (Design failures, core entry 44). Margins: ln 1.5 = 0.41 at low
* current, ln(1/0.75) = 0.29 at the working point, against sigma about 0.14 for two PB units against two (A_VT 10.9
* mV um, 4.2 mV a unit, / n VT); a sample that keeps SU on holds the bias higher, where PXC falls further behind,
* so that BV still rises. NBVL's off-current keeps BV defined with no bias at all.
* Ramps: CNB (75 fF) injects C dV/dt into NA, so every branch rises alike (1.1 nA at 15 mV/us); CBST (1 pF)
* into MBR makes K, which adds C dV/dt to each detector's tail (det1, det2). CX (0.17 pF) gives an eighth of R's
* channel charge on ramps (1.4 pF of gate area), so that VREF stays near its level while VSTO rises (V5); more
* made the bias dip after fast ramps (Design failures, core entry 42).

.subckt dref VSTO VSS VREF VOK K BVB
* ---- beta multiplier
XPA PB PB VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=2 m=2
* PBK: K = 2 (4 units against PA's 2)
XPBK NB PB X VSTO sky130_fd_pr__pfet_01v8_lvt L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=4 m=4
* R: 20 x W 0.42 L 20 in series (no bin past L 20), gate on VSS, about 15 MOhm at 1.15 V
XR0 X VSS R1 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR1 R1 VSS R2 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR2 R2 VSS R3 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR3 R3 VSS R4 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR4 R4 VSS R5 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR5 R5 VSS R6 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR6 R6 VSS R7 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR7 R7 VSS R8 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR8 R8 VSS R9 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR9 R9 VSS R10 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR10 R10 VSS R11 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR11 R11 VSS R12 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR12 R12 VSS R13 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR13 R13 VSS R14 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR14 R14 VSS R15 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR15 R15 VSS R16 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR16 R16 VSS R17 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR17 R17 VSS R18 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR18 R18 VSS R19 VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XR19 R19 VSS VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* CX: 9.3 x 9.3 um = 0.17 pF, an eighth of R's channel charge (1.4 pF of gate area): without it VREF rose to
* 0.6-0.7 V on a 6 mV/us ramp (R's channel charge drawn through R) and D1 tripped 0.7 V late; 0.7 pF (half the
* charge) or 0.35 pF let the bias dip for some 200 us once a 50 mV/us ramp stopped, so that D1 fired 30-100 mV
* under its trip (Design failures, core entry 42)
XCX VSTO X sky130_fd_pr__cap_mim_m3_1 W=9.3 L=9.3 MF=1 m=1
* NA, NBM: LVT W 2 L 4 x 2 (1:1); NB is the NMOS side's gate, I_B through NA
XNA NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
XNBM PB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
* CNB: 6.12 x 6.12 um = 75 fF, C dV/dt into NA on rising ramps (start, and every branch alike); 150 fF let the
* bias dip after a fast ramp at ss 0 C with high MIM (Design failures, core entry 42)
XCNB VSTO NB sky130_fd_pr__cap_mim_m3_1 W=6.12 L=6.12 MF=1 m=1
* ---- ramp boost line K: CBST (22.36 x 22.36 um = 1 pF) into MBR (nfet W 1 L 1 x 2); the detectors' MTK copy it
XCBST VSTO K sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 MF=1 m=1
XMBR K K VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
* ---- sink line NR: one PB unit (I_B/2) into NRD (nfet W 1 L 4); sinks of 2 units take I_B, of 1 unit I_B/2
XPNR NR PB VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XNRD NR NR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* ---- VREF: four flavour cells (regular diode R_i, LVT follower L_i, both W 1 L 1 x 2, at I_B/2 each)
XFS1 G1 PB VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XR1D G1 G1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XL1 VSTO G1 Y1 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XSK1 Y1 NR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XFS2 G2 PB VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XR2D G2 G2 Y1 VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XL2 VSTO G2 Y2 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XSK2 Y2 NR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XFS3 G3 PB VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XR3D G3 G3 Y2 VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XL3 VSTO G3 Y3 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XSK3 Y3 NR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XFS4 G4 PB VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XR4D G4 G4 Y3 VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
* L4's drain on LD: its current is VOK's
XL4 LD G4 VREF VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XSK4 VREF NR VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* ---- VOK: L4's current (I_B/2) through MLD, copied by MLO into MNT (LVT W 2 L 4); each tail (2 units) takes I_B.
* MLD/MLO W 2 L 4: 60 mV less Vsg than a PB unit, so that L4 keeps 57 mV of Vds at 0.65 V, sf 0 C (9 mV before)
XMLD LD LD VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMLO VOK LD VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMNT VOK VOK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* ---- BV: two PB units (PBV) against NXM (the comparator below) and an LVT off-current (NBVL, W 0.42 L 0.5: BV
* defined with no bias); 5 fF
XPBV BV PB VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=2 m=2
XNBVL BV VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XCBV BV VSS sky130_fd_pr__cap_mim_m3_1 W=1.58 L=1.58 MF=1 m=1
* ---- start-up: SU = not BV (LVT, so that it works from 0.4 V; the PMOS at L 4, so that its off-current at
* 70 C stays under MSUN's), MSU pulls PB down while SU is high. MSU at L 8 (L 1 before): with the comparator
* holding SU until the bias stands, L 1 yanked PB to 0.08 V at the end of det's 50 mV/us ramp, the bias to
* some 100 times its level, and at sf 70 C VREF sagged 60 mV for 300 us as it decayed, so that D1 fired at
* 0.60 V in one of 30 samples (entry 44)
XMSUP SU BV VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMSUN SU BV VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* BVB = not SU: BV's level made rail to rail for the detectors' MNV and MPV (BV stands at some 0.6 VSTO in some
* 0 C samples, where MNV barely conducted: Design failures, core entry 45); MSUP's and MSUN's sizes for the same reasons
XMBBP BVB SU VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMBBN BVB SU VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMSU PB SU VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* ---- bias-level comparator (BV, start-up release): PXC (2 PB units, source on X, below R's drop) into NXD (LVT W 2
* L 4 x 2, NA's unit), copied 3:2 by NXM onto BV against PBV (2 PB units, source on VSTO); header for the margins
XPXC XC PB X VSTO sky130_fd_pr__pfet_01v8_lvt L=8 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=2 m=2
XNXD XC XC VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
XNXM BV XC VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=3 m=3
.ends dref
