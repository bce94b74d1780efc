v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rsel: range select. Eight identical PMOS diodes (own n-wells) in series with a 200 fF MIM across each: taps N4, N5, N6 at 4/8, 3/8, 2/8 of VSTO} -400 -700 0 0 0.25 0.25 {}
T {(STRAP high, 1.2 V trips) or 4/6, 3/6, 2/6 (STRAP low: MSW shorts the top two elements, 0.9 V trips). The caps make the ratio hold at any slope.} -400 -670 0 0 0.25 0.25 {}
T {N5 - N6 = VSTO/8 (VSTO/6) is what the detectors compare with the flavour difference of dref; N4 biases their cascodes.} -400 -640 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VSTO}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=STRAP}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=N4}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=N5}
C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=N6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MD0 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=N1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VSTO}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSTO}
T {divider element 0: pfet_01v8_lvt W=1 L=8 diode, body on its own source (own n-well), so all eight carry one current at one Vsg and the taps sit at k/8 (k/6) of VSTO at any PMOS corner; 8 um2 for about 2 mV sigma} 40 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MD1 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l5 lab=N2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=N2}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 lab=N1}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=N1}
T {divider element 1, same unit as MD0} 740 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MD2 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l9 lab=N3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=N3}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l11 lab=N2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=N2}
T {divider element 2, same unit as MD0} 1440 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MD3 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l13 lab=N4}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=N4}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l15 lab=N3}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=N3}
T {divider element 3, same unit as MD0} 2140 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MD4 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 lab=N5}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=N5}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=N4}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=N4}
T {divider element 4, same unit as MD0} 40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 260 0 0 {name=MD5 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 0 {name=l21 lab=N6}
C {devices/lab_pin.sym} 680 260 0 0 {name=l22 lab=N6}
C {devices/lab_pin.sym} 720 230 0 0 {name=l23 lab=N5}
C {devices/lab_pin.sym} 720 260 0 0 {name=l24 lab=N5}
T {divider element 5, same unit as MD0} 740 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 260 0 0 {name=MD6 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l25 lab=N7}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l26 lab=N7}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l27 lab=N6}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l28 lab=N6}
T {divider element 6, same unit as MD0} 1440 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 260 0 0 {name=MD7 W=1 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l31 lab=N7}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l32 lab=N7}
T {divider element 7, same unit as MD0} 2140 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MSW W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l33 lab=N2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=STRAP}
C {devices/lab_pin.sym} 20 490 0 0 {name=l35 lab=VSTO}
C {devices/lab_pin.sym} 20 520 0 0 {name=l36 lab=VSTO}
T {strap switch: STRAP low shorts MD0, MD1 (6 elements: taps at k/6, 0.9 V trips); STRAP at VSTO leaves 8 (k/8, 1.2 V trips); STRAP drives this gate only (no crowbar at any level, DR15); regular Vt: off-leak far under the divider current} 40 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 520 0 0 {name=CD0 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 490 0 0 {name=l37 lab=VSTO}
C {devices/lab_pin.sym} 700 550 0 0 {name=l38 lab=N1}
T {CD0: 200 fF (10 x 10 um) across MD0. Equal caps across equal elements keep every tap at its DC ratio on any VSTO slope (the PMOS diodes carry pA at 0 C and could not charge the tap loads on a 50 mV/us ramp); c0 (met3) on the upper node} 740 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 520 0 0 {name=CD1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 490 0 0 {name=l39 lab=N1}
C {devices/lab_pin.sym} 1400 550 0 0 {name=l40 lab=N2}
T {CD1: same as CD0, across MD1} 1440 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 520 0 0 {name=CD2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 490 0 0 {name=l41 lab=N2}
C {devices/lab_pin.sym} 2100 550 0 0 {name=l42 lab=N3}
T {CD2: same as CD0, across MD2} 2140 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CD3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 0 {name=l43 lab=N3}
C {devices/lab_pin.sym} 0 810 0 0 {name=l44 lab=N4}
T {CD3: same as CD0, across MD3} 40 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 780 0 0 {name=CD4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 750 0 0 {name=l45 lab=N4}
C {devices/lab_pin.sym} 700 810 0 0 {name=l46 lab=N5}
T {CD4: same as CD0, across MD4} 740 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 780 0 0 {name=CD5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l47 lab=N5}
C {devices/lab_pin.sym} 1400 810 0 0 {name=l48 lab=N6}
T {CD5: same as CD0, across MD5} 1440 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 780 0 0 {name=CD6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 750 0 0 {name=l49 lab=N6}
C {devices/lab_pin.sym} 2100 810 0 0 {name=l50 lab=N7}
T {CD6: same as CD0, across MD6} 2140 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=CD7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l51 lab=N7}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l52 lab=VSS}
T {CD7: same as CD0, across MD7} 40 1030 0 0 0.15 0.15 {}
