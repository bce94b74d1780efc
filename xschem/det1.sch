v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det1: off-current detector (D1: MS 27.5 um). Z falls when the sense device MS, gated by the divider tap X = VSTO/N (rsel),} -400 -500 0 0 0.25 0.25 {}
T {carries more than the top device MT's zero-Vgs off-current; MP2/MK2 turn that into a full-swing edge, MPA..MNB drive DET,} -400 -470 0 0 0.25 0.25 {}
T {and DET enables MH through MW (regenerative hysteresis). Every node stays within VSS..VSTO (<= 1.45 V): no device sees over 1.8 V.} -400 -440 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VSTO}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=X}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=DET}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MT W=100 L=0.5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {reference: zero-Vgs off-current (gate = source = Z); body on its source, so this p-well sits in deep n-well on VSTO (no body effect as Z moves); W=100 L=0.5: about 1.5 nA at ff 70 C (drain budget), 50 um2 for 0.7 mV sigma; L=0.5 gives more current per fF of drain junction than L=1 (lag). Same device in det1 and det2} 40 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=VSTO}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=Z}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=Z}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=Z}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MC W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, gate on VSTO: holds MS's drain near VSTO - 0.3 V while Z is high, so MS's short-channel DIBL does not load Z} 40 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=Z}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=VSTO}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=C}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MS W=27.5 L=0.25 nf=11 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sense: nfet_01v8 at Vgs = X against MT's nfet_01v8_lvt off-current, one polarity so corner shifts track; L=0.25 gave the flattest X-trip (about 0.15 V) over corners and 0-70 C; W=27.5 (11 fingers of 2.5 um) sets the trip (D1: MS 27.5 um; 20 um put the 10 nF-rate trips 0.1 V high, 1.05 V and 1.33 V at tt 0 C)} 40 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l13 lab=C}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MW W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {hysteresis switch: conducts only while DET is high (full VSTO drive)} 440 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 0 {name=l17 lab=C}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=DET}
C {devices/lab_pin.sym} 420 230 0 0 {name=l19 lab=H}
C {devices/lab_pin.sym} 420 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MH W=10 L=0.25 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {hysteresis: 10 um (4 fingers of 2.5 um) adds k = 0.36 of MS while DET is high, so the falling trip sits N n Vt ln(1+k) (about 60-70 mV) lower; same unit as MS} 440 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 0 {name=l21 lab=H}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second stage: conducts once Z falls about 0.4 V under VSTO; regular-Vt so its zero-Vgs leakage stays far under MK2's current (Y held low at power-up and near the trip)} 840 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=VSTO}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=Z}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=Y}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=VSTO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MK2 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pull-down of Y: zero-Vgs current source, bounds this stage's current to its off-current and holds Y low while VSTO ramps} 840 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 170 0 0 {name=l29 lab=Y}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 820 230 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPA W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {buffer 1 pull-up: regular Vt for low leakage while YB is low} 1240 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l33 lab=VSTO}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 lab=Y}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l35 lab=YB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l36 lab=VSTO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MNA W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {buffer 1 pull-down: LVT so it switches at a low Y} 1240 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=YB}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=Y}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPB W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output pull-up: 0.84 um regular Vt drives the switch block's gate loads at 0.9 V, leaks little while DET is low} 1640 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l41 lab=VSTO}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 lab=YB}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l43 lab=DET}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l44 lab=VSTO}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MNB W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {output pull-down: holds DET low from power-up (YB follows VSTO)} 1640 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l45 lab=DET}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l46 lab=YB}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l48 lab=VSS}
