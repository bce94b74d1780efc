v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rsel: range select. Eight identical diode-connected PMOS in series, each in its own n-well on its source, carry one current,} -400 -500 0 0 0.25 0.25 {}
T {so the tap X is VSTO/8 (STRAP high: 1.2 V trips) or, with MSW shorting the top two, VSTO/6 (STRAP low: 0.9 V trips), whatever the PMOS corner.} -400 -470 0 0 0.25 0.25 {}
T {X feeds only gates (det1 and det2 share it, so divider mismatch moves D1 and D2 together). STRAP drives only MSW's gate: no crowbar at any STRAP level.} -400 -440 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VSTO}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=STRAP}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MD0 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {divider element: pfet_01v8_lvt W=1 L=8 (8 um2 for about 2 mV sigma; long L keeps the divider near 1 nA at ff 70 C); body on its own source (own n-well) so all eight see the same Vsg} 40 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=VSTO}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=N1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=N1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=VSTO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MD1 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {divider element, same as MD0} 340 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=N1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=N2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=N2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=N1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MD2 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {divider element, same as MD0} 640 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=N2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=N3}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=N3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=N2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MD3 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {divider element, same as MD0} 940 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l17 lab=N3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 lab=N4}
C {devices/lab_pin.sym} 920 30 0 0 {name=l19 lab=N4}
C {devices/lab_pin.sym} 920 0 0 0 {name=l20 lab=N3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MD4 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {divider element, same as MD0} 1240 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=N4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=N5}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=N5}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=N4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MD5 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {divider element, same as MD0} 1540 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l25 lab=N5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 lab=N6}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l27 lab=N6}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l28 lab=N5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MD6 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {divider element, same as MD0} 1840 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l29 lab=N6}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l31 lab=X}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l32 lab=N6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MD7 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {divider element, same as MD0} 2140 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l33 lab=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l36 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MSW W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {strap switch: STRAP low turns it on and shorts MD0, MD1 (N = 6, 0.9 V); STRAP at VSTO turns it off (N = 8, 1.2 V); regular Vt, so its off leakage is far below the divider current; gate only, so 1 kOhm in series does nothing} 40 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l37 lab=VSTO}
C {devices/lab_pin.sym} -20 300 0 0 {name=l38 lab=STRAP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l39 lab=N2}
C {devices/lab_pin.sym} 20 300 0 0 {name=l40 lab=VSTO}
