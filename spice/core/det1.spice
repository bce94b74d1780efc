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
* Second stage: an inverter on Z with a limited pull-up. MPL (LVT W 2.52 L 2 x 2, gate on dref's PB, where a
*   W 0.84 L 8 unit carries I_B/2) passes at most 2 x 12 x I_B/2, some 12-18 nA at tt: near a trip Z crosses
*   this stage's threshold slowly, and the stage may then draw only what the pump leaves at 0.3 V (R18: with an
*   unlimited MP2A the core drew 130 nA over D2's last 2 mV, more than the pump's surplus after R_B, and the
*   10 nF hand-over stood at D2). MP2A (LVT W 0.42 L 2) and MN2A/MN2B (W 0.42 L 2, two in series: L 4 holds
*   their leak, with Z at S, 0.1-0.3 V at 70 C, under MPL's current while the bias is starved at low VSTO) switch
*   it. MNV opens the pull-down only once BVB is high; MPV (LVT) holds Y at VSTO while BVB is low. BVB is dref's
*   rail-to-rail copy of its bias comparator BV: BV itself stands at some 0.6 VSTO in some 0 C samples, where
*   MNV then barely conducted. CY (10 fF) lifts Y with VSTO.
* Output: MI1P/MI1N drive DET; MDL (LVT W 1 L 1 x 2, gate on VSS) and CDET (13.5 fF) hold DET low under 0.3 V,
*   where the 50 mV/us power-up ramp couples through MI1P's drain (pwrup_ratio, R3).

.subckt det1 VSTO VSS TAP VREF VOK K PB BVB DET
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
* MPL: the pull-up's limit, 2 x 12 PB units' W/L (W/L 1.26 against 0.105), some 12-18 nA at tt
XMPL YP PB VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=2 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 mult=2 m=2
XMP2A Y Z YP VSTO sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* MN2A, MN2B: W 0.42 L 2 in series (L 4): their leak with Z at S stays under MPL's current at 70 C
XMN2A Y Z YA VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMN2B YA Z YN VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNV YN BVB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPV Y BVB VSTO VSTO sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* CY: 2.24 x 2.24 um = 10 fF
XCY VSTO Y sky130_fd_pr__cap_mim_m3_1 W=2.24 L=2.24 MF=1 m=1
* output
XMI1P DET Y VSTO VSTO sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 m=1
XMI1N DET Y VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMDL DET VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2
* CDET: 2.6 x 2.6 um = 13.5 fF. At 10 fF, once the row was redrawn for MPL and MN2A/MN2B, DET2's wiring took 0.75 fF
* to VSTO (0.50 fF before) and DET2 reached 0.103 of VSTO at power-up (ff 0 C, extracted; dethold); 13.5 fF: 0.087
XCDET DET VSS sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1 m=1
.ends det1
