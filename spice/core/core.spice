* core: detectors D1 and D2 with the range select and the shared reference (fourth design; hand-written).
* Ports unchanged: VSTO VSS STRAP DET1 DET2; cells rsel, dref, det1, det2 (spice/core/*.spice, one a file).
* D1 and D2 compare the one tap N5 = 3/8 VSTO (STRAP high) or 3/6 VSTO (STRAP low) with the one VREF; D2 - D1
* comes from the ratio of det2's MR to det1's (R11). doc/core.md gives the hand calculation and the runs.

.subckt core VSTO VSS STRAP DET1 DET2
x1 VSTO VSS STRAP N5 rsel
x4 VSTO VSS VREF VOK K BVB dref
x2 VSTO VSS N5 VREF VOK K BVB DET1 det1
x3 VSTO VSS N5 VREF VOK K BVB STRAP DET2 det2
.ends core
