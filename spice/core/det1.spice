* det1: detector D1 of the narkick core (fourth design; hand-written).
*
* First stage: MT (nfet_01v8 W 1 L 1 x 20) on the tap N5 against MR (nfet_01v8_lvt W 1 L 1 x 16) on VREF,
* sources on S, bodies on VSS, LVT PMOS mirror load (MPD diode, MPO). Z rises when MT's current passes MR's:
* N5 = VREF + dVgs(regular - LVT) - n VT ln(20/16), about 0.43 V, so D1 = 8/3 x 0.43 = 1.15 V (tt, STRAP
* high) and 6/3 x 0.43 = 0.86 V (STRAP low). The gain from an offset at the pair to VSTO is 8/3 (or 2).
* Mismatch (kit A_VT: nfet_01v8 3.36, nfet_01v8_lvt 5.46, pfet_01v8_lvt 10.9 mV um):
*   MT 3.36 / sqrt(20) = 0.75 mV, MR 5.46 / sqrt(16) = 1.37 mV, each load 10.9 / sqrt(32) = 1.93 mV,
*   in weak inversion referred 1:1: sigma = sqrt(0.75^2 + 1.37^2 + 2 x 1.93^2) = 3.1 mV at the pair,
*   8.3 mV at VSTO; D2 - D1 sees two detectors: 11.7 mV by this sum, 8.7 mV in 20 tt samples (run V7-M).
* Tail: MTAIL (LVT W 2 L 4 x 2) on VOK carries I_B (1 nA tt) once dref's VREF is up; MTK/MTKE add K's C dV/dt
*   (up to 15 nA at 15 mV/us) on rising ramps, also only once VOK is up.
* MZL (LVT W 4 L 1, gate on VSS): holds Z low while the tail is off (power-up).
* Hysteresis: MPH, a third mirror unit, feeds Z through MHS while Y is low (DET high): D1 falls about 80 mV
*   under its rising trip.
* Second stage: an inverter on Z (MP2A/MP2B LVT, MN2A/MN2B, each side W 0.42 L 12 as two L 6 in series: Z swings
*   from S to VSTO, so Y needs no current reference). Near a trip on a slow ramp Z crosses this stage's threshold
*   slowly, and the stage then conducts from VSTO; at 0.3 V it may take only what the pump leaves after R_B. With
*   L 2 on each side the core drew 172 nA at D2 (R18: the 10 nF hand-over stood there); L 12 cuts that current 6
*   times and keeps the threshold near mid-rail, where a current-limited pull-up put it at MN2's threshold (0.5 V)
*   and let DET1 fire on a half-decided Z and chatter at sf 0 C. L 16 lagged so much that VPSC passed 1.8 V in the
*   typical hand-over at the 0.9 V strap (Design failures, core entry 45). L 12 on N also holds MN2's leak, with Z
*   at S (0.1-0.3 V at 70 C), far under MP2A's pull-up. MNV opens the pull-down only once BVB is high; MPV (LVT)
*   holds Y at VSTO while BVB is low. BVB is dref's rail-to-rail copy of its bias comparator BV, which stands at
*   some 0.6 VSTO in some 0 C samples. CY (10 fF) lifts Y with VSTO.
* Output: MI1P/MI1N drive DET; MDL (LVT W 1 L 1 x 2, gate on VSS) and CDET (13.5 fF) hold DET low under 0.3 V,
*   where the 50 mV/us power-up ramp couples through MI1P's drain (pwrup_ratio, R3).

.subckt det1 VSTO VSS TAP VREF VOK K BVB DET
XMT DT TAP S VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=20 m=20
XMR Z VREF S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=16 m=16
XMTAIL S VOK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=2 m=2
XMTK S K SK VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XMTKE SK VOK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
XMZL Z VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
* load: LVT PMOS W 1 L 32, two L 16 in series (no bin past L 20)
XMPD0 DT DT MPD1 VSTO sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPD1 MPD1 DT VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPO0 Z DT MPO1 VSTO sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPO1 MPO1 DT VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPH0 HZ DT MPH1 VSTO sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPH1 MPH1 DT VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMHS Z Y HZ VSTO sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* second stage
* MP2A/MP2B: W 0.42 L 12 (two L 6 in series) and MN2A/MN2B: W 0.42 L 6 each (L 12): S8's inverter (L 2 both
* sides), 6 times longer on each side, so that its threshold on Z stays near mid-rail and its crowbar current at
* that threshold falls some 6 times: the core's peak draw 37.6 nA before D2 at tt 27 C (172 nA with L 2), probe T26
XMP2A Y Z YP VSTO sky130_fd_pr__pfet_01v8_lvt L=6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMP2B YP Z VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMN2A Y Z YA VSS sky130_fd_pr__nfet_01v8 L=6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMN2B YA Z YN VSS sky130_fd_pr__nfet_01v8 L=6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNV YN BVB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPV Y BVB VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* CY: 2.24 x 2.24 um = 10 fF
XCY VSTO Y sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24 MF=1 m=1
* output
XMI1P DET Y VSTO VSTO sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMI1N DET Y VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMDL DET VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
* CDET: 2.6 x 2.6 um = 13.5 fF. At 10 fF, once the row was redrawn for the second stage's stacks, DET2's wiring
* took 0.75 fF to VSTO (0.50 fF before) and DET2 reached 0.103 of VSTO at power-up (ff 0 C, extracted; dethold);
* 13.5 fF: 0.087
XCDET DET VSS sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1 m=1
.ends det1
