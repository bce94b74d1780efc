v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dref: the shared comparison of D1 and D2. MS1 (nfet_01v8) at tap N5 against MP2 (nfet_01v8_lvt) at N6 share source S: their current ratio depends only on} -400 -700 0 0 0.25 0.25 {}
T {N5 - N6 (= VSTO/8 or /6) against the flavour difference, not on the tail. MP2 current is mirrored from PM into det1/det2; MS1 current is split by cascodes} -400 -670 0 0 0.25 0.25 {}
T {(MK0 here, MK1 in det1, MK2 in det2). The tail is one LVT device on tap N6 (DC, about 100x the LVT off-current at 0 C) plus C dVSTO/dt (speed while VSTO ramps); CX sets up the mirror on ramps.} -400 -640 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VSTO}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=N4}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=N5}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=N6}
C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=C}
C {devices/opin.sym} -400 -260 0 0 {name=p7 lab=S}
C {devices/opin.sym} -400 -240 0 0 {name=p8 lab=PM}
C {devices/opin.sym} -400 -220 0 0 {name=p9 lab=K}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VSTO}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=K}
T {CB: 200 fF from VSTO into MBR: a bias current C dVSTO/dt (10 nA at 50 mV/us, 6 pA at the 0.03 mV/us trip ramp) so that every deciding node is fast while VSTO ramps; costs charge only} 40 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MBR W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l3 lab=K}
C {devices/lab_pin.sym} 680 0 0 0 {name=l4 lab=K}
C {devices/lab_pin.sym} 720 30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l6 lab=VSS}
T {ramp-bias diode: takes the CB current; small gate (K follows VSTO through CB until it conducts) so the bias is set up within about 0.3 V of VSTO} 740 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MZK W=1 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l7 lab=VSTO}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l8 lab=K}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l9 lab=K}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l10 lab=VSS}
T {zero-Vgs LVT (gate tied to source): a DC floor for K, so the ramp bias starts from a conducting diode} 1440 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MTR W=0.42 L=0.5 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l11 lab=S}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l12 lab=K}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l14 lab=VSS}
T {tail, ramp part: 4 x the CB current (40 nA at 50 mV/us)} 2140 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MZT W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=S}
C {devices/lab_pin.sym} -20 260 0 0 {name=l16 lab=N6}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l18 lab=VSS}
T {tail, DC part: one nfet_01v8_lvt W=0.42 L=1 with its gate on tap N6, which sits at 0.3 V at either strap's trip: near Vth its current spreads about 40x over corners and 0-70 C (zero-Vgs units: 600x), so the pair runs 100x above the LVT off-current floor at 0 C and D1 no longer fires in holds below its slow-ramp trip (core entry 30); a 0.42 um2 gate so that N6 keeps its share on ramps; drain below D1 1.36-6.42 nA at 70 C, every corner (sign-off run S4)} 40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 260 0 0 {name=MP2 W=1 L=1 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 0 {name=l19 lab=PM}
C {devices/lab_pin.sym} 680 260 0 0 {name=l20 lab=N6}
C {devices/lab_pin.sym} 720 290 0 0 {name=l21 lab=S}
C {devices/lab_pin.sym} 720 260 0 0 {name=l22 lab=S}
T {reference: LVT at tap N6; W=1 L=1 units because at that size the nfet_01v8 - nfet_01v8_lvt Vgs difference is flat (80-92 mV) over corners, 0-70 C and 0.1-1 nA, and both flavours have the same subthreshold slope; body on S (p-well in deep n-well, shared with MS1 and the cascodes)} 740 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MS1 W=1 L=1 nf=1 mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l23 lab=C}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l24 lab=N5}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l25 lab=S}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l26 lab=S}
T {sense: nfet_01v8 at tap N5, same unit as MP2; D1 trips where 1/3 of its current exceeds 4/3 of MP2 mirrored: N5 - N6 = 86 mV + n Vt ln(4 x 5/6), about 150 mV, so D1 = 6 (8) x 150 mV} 1440 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MK0 W=0.42 L=1 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l27 lab=VSTO}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l28 lab=N4}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l29 lab=C}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l30 lab=S}
T {cascode to VSTO: takes 3/6 of MS1 current, so that C stays up (MS1 never collapses) whatever Z1, Z2 do; this is what lets the detectors fall again} 2140 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPM W=2 L=0.5 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l31 lab=PM}
C {devices/lab_pin.sym} -20 520 0 0 {name=l32 lab=PM}
C {devices/lab_pin.sym} 20 490 0 0 {name=l33 lab=VSTO}
C {devices/lab_pin.sym} 20 520 0 0 {name=l34 lab=VSTO}
T {reference mirror diode: 3 units of W=2 L=0.5 regular PMOS (regular Vt: its off-current stays far under MP2 current at fs 70 C, where LVT PMOS leak 1000 x more); unit shared with PZ, PH in det1, det2} 40 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CX model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 0 {name=l90 lab=PM}
C {devices/lab_pin.sym} 0 810 0 0 {name=l91 lab=VSS}
T {CX: 50 fF from PM to VSS. The mirror gates (about 80 fF to VSTO) carry PM up with VSTO on a ramp from 0 V, so the reference mirror stays off until MP2 pulls PM down; when a ramp stopped below the trip, Z fell and D1 latched (core entry 30). CX draws C dV/dt through MPM while VSTO ramps (the mirror is set up, late side) and nothing at DC; 20 and 35 fF still let a hold after a 50 mV/us ramp fire at ss 0 C (bench/block/core.sp)} 40 770 0 0 0.15 0.15 {}
