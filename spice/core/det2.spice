* det2: detector D2 of the narkick core (fourth design; hand-written).
*
* det1's circuit with one change, the ratio that sets D2 - D1 (R11): MR is 34 units against D1's 16, so
* D2's pair trips where N5 is n VT ln(34/16) higher than D1's, and D2 - D1 = 8/3 x n VT ln 2.125 = 78 mV
* at 27 C, STRAP high (PTAT: about 68 mV at 0 C and 90 mV at 70 C). Corners and the shared VREF and divider
* cancel in the difference; only the two detectors' offsets enter it. With STRAP low the gain to VSTO is 2,
* not 8/3, so MSS opens 5 of MT's 20 units (MTS): K = 34/16 x 20/15 = 2.83, and D2 - D1 = 2 x n VT ln 2.83 =
* 78 mV at 27 C again. Every other device, its size and reason are det1's (spice/core/det1.spice).

.subckt det2 VSTO VSS TAP VREF VOK K BVB STRAP DET
* MT: 15 units, and 5 more (MTS) through MSS while STRAP is high
XMT DT TAP S VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=15 m=15
XMTS DT TAP SW VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=5 m=5
XMSS SW STRAP S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* MR: 34 units (D1: 16), the ratio that sets D2 - D1
XMR Z VREF S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=34 m=34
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
.ends det2
