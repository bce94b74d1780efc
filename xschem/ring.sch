v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring: 9-stage NMOS-starved inverter ring on VIN (0.25-0.6 V) + two tapered buffer chains -> CK, CKB (complementary)} -400 -700 0 0 0.4 0.4 {}
T {Ring devices NMOS-heavy (15 um N : 1 um P at L 0.35): pfet_01v8_lvt at fs conducts 15-20 nA/um at Vgs = 0 (0.4 V, 0-70 C), nfet_01v8_lvt gives 5.6 nA/um at fs 0 C; the N:P ratio keeps the low level at fs 70 C and sets K = f(tt 0.3)/f(sf 0 C 0.4) near 1.5} -400 -640 0 0 0.25 0.25 {}
T {9 stages (not 5): a ring half period must cover the buffers' FO3 edges at tt 0.3 V (NMOS 2.5 nA/um), else CK does not reach its rails. Each pull-down is starved by MS<k> (gate NB, held near 0.4 V by RB and MNB above VIN = 0.4 V): the clock no longer grows exponentially with VIN (6.3 MHz at ff 70 C 0.6 V, where the unstarved ring ran tens of MHz), and the slower ring at fs leaves the buffers' slow NMOS edges more of each half period} -400 -610 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -470 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -440 0 0 {name=p3 lab=HALT}
C {devices/opin.sym} -600 -410 0 0 {name=p4 lab=CK}
C {devices/opin.sym} -600 -380 0 0 {name=p5 lab=CKB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MP0 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l6 lab=VIN}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l8 lab=n0}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l9 lab=VIN}
T {ring pull-up 1 um: sf 0 C 0.4 V speed vs fs 70 C leakage (N:P 15:1)} 40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MN0 W=15 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l11 lab=s0}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l12 lab=n0}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l13 lab=VSS}
T {ring pull-down switch 3 x 5 um fingers (5 um fingers give 2x/um): weak device at 0.3 V; source on its starving device} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -300 0 0 {name=MP1 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -330 0 0 {name=l14 lab=VIN}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l15 lab=n2}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l16 lab=n1}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l17 lab=VIN}
T {ring pull-up 1 um: sf 0 C 0.4 V speed vs fs 70 C leakage (N:P 15:1)} 360 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -150 0 0 {name=MN1 W=15 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -180 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} 340 -120 0 0 {name=l19 lab=s1}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l20 lab=n1}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l21 lab=VSS}
T {ring pull-down switch 3 x 5 um fingers (5 um fingers give 2x/um): weak device at 0.3 V; source on its starving device} 360 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -300 0 0 {name=MP2 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -330 0 0 {name=l22 lab=VIN}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l23 lab=n3}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l24 lab=n2}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l25 lab=VIN}
T {ring pull-up 1 um: sf 0 C 0.4 V speed vs fs 70 C leakage (N:P 15:1)} 680 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -150 0 0 {name=MN2 W=15 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -180 0 0 {name=l26 lab=n3}
C {devices/lab_pin.sym} 660 -120 0 0 {name=l27 lab=s2}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l28 lab=n2}
C {devices/lab_pin.sym} 660 -150 0 0 {name=l29 lab=VSS}
T {ring pull-down switch 3 x 5 um fingers (5 um fingers give 2x/um): weak device at 0.3 V; source on its starving device} 680 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -300 0 0 {name=MP3 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l30 lab=VIN}
C {devices/lab_pin.sym} 980 -270 0 0 {name=l31 lab=n4}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l32 lab=n3}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l33 lab=VIN}
T {ring pull-up 1 um: sf 0 C 0.4 V speed vs fs 70 C leakage (N:P 15:1)} 1000 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -150 0 0 {name=MN3 W=15 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -180 0 0 {name=l34 lab=n4}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l35 lab=s3}
C {devices/lab_pin.sym} 940 -150 0 0 {name=l36 lab=n3}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l37 lab=VSS}
T {ring pull-down switch 3 x 5 um fingers (5 um fingers give 2x/um): weak device at 0.3 V; source on its starving device} 1000 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -300 0 0 {name=MP4 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l38 lab=VIN}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l39 lab=n5}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l40 lab=n4}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l41 lab=VIN}
T {ring pull-up 1 um: sf 0 C 0.4 V speed vs fs 70 C leakage (N:P 15:1)} 1320 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -150 0 0 {name=MN4 W=15 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -180 0 0 {name=l42 lab=n5}
C {devices/lab_pin.sym} 1300 -120 0 0 {name=l43 lab=s4}
C {devices/lab_pin.sym} 1260 -150 0 0 {name=l44 lab=n4}
C {devices/lab_pin.sym} 1300 -150 0 0 {name=l45 lab=VSS}
T {ring pull-down switch 3 x 5 um fingers (5 um fingers give 2x/um): weak device at 0.3 V; source on its starving device} 1320 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MP5 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l46 lab=VIN}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l47 lab=n6}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l48 lab=n5}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l49 lab=VIN}
T {ring pull-up 1 um: sf 0 C 0.4 V speed vs fs 70 C leakage (N:P 15:1)} 1640 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -150 0 0 {name=MN5 W=15 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l50 lab=n6}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l51 lab=s5}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l52 lab=n5}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l53 lab=VSS}
T {ring pull-down switch 3 x 5 um fingers (5 um fingers give 2x/um): weak device at 0.3 V; source on its starving device} 1640 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -300 0 0 {name=MP6 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 -330 0 0 {name=l54 lab=VIN}
C {devices/lab_pin.sym} 1940 -270 0 0 {name=l55 lab=n7}
C {devices/lab_pin.sym} 1900 -300 0 0 {name=l56 lab=n6}
C {devices/lab_pin.sym} 1940 -300 0 0 {name=l57 lab=VIN}
T {ring pull-up 1 um: sf 0 C 0.4 V speed vs fs 70 C leakage (N:P 15:1)} 1960 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -150 0 0 {name=MN6 W=15 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 -180 0 0 {name=l58 lab=n7}
C {devices/lab_pin.sym} 1940 -120 0 0 {name=l59 lab=s6}
C {devices/lab_pin.sym} 1900 -150 0 0 {name=l60 lab=n6}
C {devices/lab_pin.sym} 1940 -150 0 0 {name=l61 lab=VSS}
T {ring pull-down switch 3 x 5 um fingers (5 um fingers give 2x/um): weak device at 0.3 V; source on its starving device} 1960 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -300 0 0 {name=MP7 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 -330 0 0 {name=l62 lab=VIN}
C {devices/lab_pin.sym} 2260 -270 0 0 {name=l63 lab=n8}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l64 lab=n7}
C {devices/lab_pin.sym} 2260 -300 0 0 {name=l65 lab=VIN}
T {ring pull-up 1 um: sf 0 C 0.4 V speed vs fs 70 C leakage (N:P 15:1)} 2280 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -150 0 0 {name=MN7 W=15 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 -180 0 0 {name=l66 lab=n8}
C {devices/lab_pin.sym} 2260 -120 0 0 {name=l67 lab=s7}
C {devices/lab_pin.sym} 2220 -150 0 0 {name=l68 lab=n7}
C {devices/lab_pin.sym} 2260 -150 0 0 {name=l69 lab=VSS}
T {ring pull-down switch 3 x 5 um fingers (5 um fingers give 2x/um): weak device at 0.3 V; source on its starving device} 2280 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2560 -300 0 0 {name=MP8 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 -330 0 0 {name=l70 lab=VIN}
C {devices/lab_pin.sym} 2580 -270 0 0 {name=l71 lab=n0}
C {devices/lab_pin.sym} 2540 -300 0 0 {name=l72 lab=n8}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l73 lab=VIN}
T {ring pull-up 1 um: sf 0 C 0.4 V speed vs fs 70 C leakage (N:P 15:1)} 2600 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 -150 0 0 {name=MN8 W=15 L=0.35 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 -180 0 0 {name=l74 lab=n0}
C {devices/lab_pin.sym} 2580 -120 0 0 {name=l75 lab=s8}
C {devices/lab_pin.sym} 2540 -150 0 0 {name=l76 lab=n8}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l77 lab=VSS}
T {ring pull-down switch 3 x 5 um fingers (5 um fingers give 2x/um): weak device at 0.3 V; source on its starving device} 2600 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=MH W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l78 lab=n0}
C {devices/lab_pin.sym} -280 -120 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l80 lab=HALT}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l81 lab=VSS}
T {HALT shunt (VSTO domain, up to 1.45 V): holds n0 low; 01v8 Vth for 28 fA/um off; 2 um beats the 1 um ring PMOS at ff 0.6 V by > 10x} -260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MPa1 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l82 lab=VIN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l83 lab=a1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l84 lab=n0}
C {devices/lab_pin.sym} 20 100 0 0 {name=l85 lab=VIN}
T {FO3 taper from the ring tap; N:P about 10:1 from the ring's corner ratio} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MNa1 W=20 L=0.35 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l86 lab=a1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l88 lab=n0}
C {devices/lab_pin.sym} 20 250 0 0 {name=l89 lab=VSS}
T {FO3 taper from the ring tap; N:P about 10:1 from the ring's corner ratio} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 100 0 0 {name=MPa2 W=6 L=0.35 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 0 {name=l90 lab=VIN}
C {devices/lab_pin.sym} 440 130 0 0 {name=l91 lab=a2}
C {devices/lab_pin.sym} 400 100 0 0 {name=l92 lab=a1}
C {devices/lab_pin.sym} 440 100 0 0 {name=l93 lab=VIN}
T {FO3 taper} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 250 0 0 {name=MNa2 W=60 L=0.35 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 220 0 0 {name=l94 lab=a2}
C {devices/lab_pin.sym} 440 280 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 400 250 0 0 {name=l96 lab=a1}
C {devices/lab_pin.sym} 440 250 0 0 {name=l97 lab=VSS}
T {FO3 taper} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 100 0 0 {name=MPa3 W=27 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 0 {name=l98 lab=VIN}
C {devices/lab_pin.sym} 860 130 0 0 {name=l99 lab=a3}
C {devices/lab_pin.sym} 820 100 0 0 {name=l100 lab=a2}
C {devices/lab_pin.sym} 860 100 0 0 {name=l101 lab=VIN}
T {FO3 taper; P in 3 um fingers (least leakage per um of on-current at fs 70 C)} 880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 250 0 0 {name=MNa3 W=180 L=0.35 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 220 0 0 {name=l102 lab=a3}
C {devices/lab_pin.sym} 860 280 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 820 250 0 0 {name=l104 lab=a2}
C {devices/lab_pin.sym} 860 250 0 0 {name=l105 lab=VSS}
T {FO3 taper; P in 3 um fingers (least leakage per um of on-current at fs 70 C)} 880 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 100 0 0 {name=MPa4 W=90 L=0.35 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 70 0 0 {name=l106 lab=VIN}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l107 lab=a4}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l108 lab=a3}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l109 lab=VIN}
T {FO3 taper} 1300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 250 0 0 {name=MNa4 W=600 L=0.35 nf=120 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l110 lab=a4}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l112 lab=a3}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l113 lab=VSS}
T {FO3 taper} 1300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 100 0 0 {name=MPa5 W=99 L=0.35 nf=33 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l114 lab=VIN}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l115 lab=CKB}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l116 lab=a4}
C {devices/lab_pin.sym} 1700 100 0 0 {name=l117 lab=VIN}
T {final driver: N sinks N_pump x Iout (~1.5 uA) at fs 0 C 0.4 V (6 nA/um at 10 um fingers), P sources it at sf 0 C (40 nA/um); ratio keeps CK low within 0.1 V at fs 70 C} 1720 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 250 0 0 {name=MNa5 W=500 L=0.35 nf=50 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l118 lab=CKB}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1660 250 0 0 {name=l120 lab=a4}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l121 lab=VSS}
T {final driver: N sinks N_pump x Iout (~1.5 uA) at fs 0 C 0.4 V (6 nA/um at 10 um fingers), P sources it at sf 0 C (40 nA/um); ratio keeps CK low within 0.1 V at fs 70 C} 1720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 850 0 0 {name=MPb10 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 820 0 0 {name=l122 lab=VIN}
C {devices/lab_pin.sym} -80 880 0 0 {name=l123 lab=b1}
C {devices/lab_pin.sym} -120 850 0 0 {name=l124 lab=n1}
C {devices/lab_pin.sym} -80 850 0 0 {name=l125 lab=VIN}
T {interpolator half from n1} -60 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 1000 0 0 {name=MNb10 W=10 L=0.35 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 970 0 0 {name=l126 lab=b1}
C {devices/lab_pin.sym} -80 1030 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} -120 1000 0 0 {name=l128 lab=n1}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l129 lab=VSS}
T {interpolator half from n1: n1 lags, n8 leads NOT n0 by one stage, so b1 = n0 aligned with a1 = NOT n0. Where n1 and n8 differ the 1 um PMOS beats the 10 um NMOS at every corner but sf, so b1 acts as NAND(n1, n8): CK is high 61-71 % of the period and both phases are high 8-24 % of it (tt 0.3 V, fs 0 C); the pump loses less to that than to a skew or to any both-low time (a 2-ring anti-phase clock with < 1 % overlap gave no more current)} -60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 850 0 0 {name=MPb11 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 820 0 0 {name=l130 lab=VIN}
C {devices/lab_pin.sym} 120 880 0 0 {name=l131 lab=b1}
C {devices/lab_pin.sym} 80 850 0 0 {name=l132 lab=n8}
C {devices/lab_pin.sym} 120 850 0 0 {name=l133 lab=VIN}
T {interpolator half from n8} 140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1000 0 0 {name=MNb11 W=10 L=0.35 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 0 {name=l134 lab=b1}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l136 lab=n8}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l137 lab=VSS}
T {interpolator half from n8: as the half from n1} 140 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 850 0 0 {name=MPb2 W=6 L=0.35 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 820 0 0 {name=l138 lab=VIN}
C {devices/lab_pin.sym} 440 880 0 0 {name=l139 lab=b2}
C {devices/lab_pin.sym} 400 850 0 0 {name=l140 lab=b1}
C {devices/lab_pin.sym} 440 850 0 0 {name=l141 lab=VIN}
T {FO3 taper} 460 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1000 0 0 {name=MNb2 W=60 L=0.35 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 970 0 0 {name=l142 lab=b2}
C {devices/lab_pin.sym} 440 1030 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l144 lab=b1}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l145 lab=VSS}
T {FO3 taper} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 850 0 0 {name=MPb3 W=27 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 820 0 0 {name=l146 lab=VIN}
C {devices/lab_pin.sym} 860 880 0 0 {name=l147 lab=b3}
C {devices/lab_pin.sym} 820 850 0 0 {name=l148 lab=b2}
C {devices/lab_pin.sym} 860 850 0 0 {name=l149 lab=VIN}
T {FO3 taper; P in 3 um fingers (least leakage per um of on-current at fs 70 C)} 880 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1000 0 0 {name=MNb3 W=180 L=0.35 nf=36 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 0 {name=l150 lab=b3}
C {devices/lab_pin.sym} 860 1030 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l152 lab=b2}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l153 lab=VSS}
T {FO3 taper; P in 3 um fingers (least leakage per um of on-current at fs 70 C)} 880 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 850 0 0 {name=MPb4 W=90 L=0.35 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 820 0 0 {name=l154 lab=VIN}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l155 lab=b4}
C {devices/lab_pin.sym} 1240 850 0 0 {name=l156 lab=b3}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l157 lab=VIN}
T {FO3 taper} 1300 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1000 0 0 {name=MNb4 W=600 L=0.35 nf=120 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 970 0 0 {name=l158 lab=b4}
C {devices/lab_pin.sym} 1280 1030 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l160 lab=b3}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l161 lab=VSS}
T {FO3 taper} 1300 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 850 0 0 {name=MPb5 W=99 L=0.35 nf=33 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 820 0 0 {name=l162 lab=VIN}
C {devices/lab_pin.sym} 1700 880 0 0 {name=l163 lab=CK}
C {devices/lab_pin.sym} 1660 850 0 0 {name=l164 lab=b4}
C {devices/lab_pin.sym} 1700 850 0 0 {name=l165 lab=VIN}
T {final driver: N sinks N_pump x Iout (~1.5 uA) at fs 0 C 0.4 V (6 nA/um at 10 um fingers), P sources it at sf 0 C (40 nA/um); ratio keeps CK low within 0.1 V at fs 70 C} 1720 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1000 0 0 {name=MNb5 W=500 L=0.35 nf=50 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 970 0 0 {name=l166 lab=CK}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l168 lab=b4}
C {devices/lab_pin.sym} 1700 1000 0 0 {name=l169 lab=VSS}
T {final driver: N sinks N_pump x Iout (~1.5 uA) at fs 0 C 0.4 V (6 nA/um at 10 um fingers), P sources it at sf 0 C (40 nA/um); ratio keeps CK low within 0.1 V at fs 70 C} 1720 950 0 0 0.2 0.2 {}
T {CK and CKB are complementary and cross near mid-swing; no non-overlap: in a cross-coupled pump both-low lets the PMOS of a stage conduct back from its output, and both-high lets the NMOS conduct back to its input, so any gap in either sense is loss; the switches are timed by their own flying nodes} -400 1150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -50 0 0 {name=MS0 W=45 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l300 lab=s0}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l301 lab=VSS}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l302 lab=NB}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l303 lab=VSS}
T {starving device 9 x 5 um (3x the switch, so the stack costs little at 0.3 V), gate on NB: NB is 20-30 mV under VIN up to 0.4 V and stays near 0.4 V above it, bounding the fall current} 40 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -50 0 0 {name=MS1 W=45 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l304 lab=s1}
C {devices/lab_pin.sym} 340 -20 0 0 {name=l305 lab=VSS}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l306 lab=NB}
C {devices/lab_pin.sym} 340 -50 0 0 {name=l307 lab=VSS}
T {starving device 9 x 5 um (3x the switch, so the stack costs little at 0.3 V), gate on NB: NB is 20-30 mV under VIN up to 0.4 V and stays near 0.4 V above it, bounding the fall current} 360 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -50 0 0 {name=MS2 W=45 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l308 lab=s2}
C {devices/lab_pin.sym} 660 -20 0 0 {name=l309 lab=VSS}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l310 lab=NB}
C {devices/lab_pin.sym} 660 -50 0 0 {name=l311 lab=VSS}
T {starving device 9 x 5 um (3x the switch, so the stack costs little at 0.3 V), gate on NB: NB is 20-30 mV under VIN up to 0.4 V and stays near 0.4 V above it, bounding the fall current} 680 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -50 0 0 {name=MS3 W=45 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l312 lab=s3}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l313 lab=VSS}
C {devices/lab_pin.sym} 940 -50 0 0 {name=l314 lab=NB}
C {devices/lab_pin.sym} 980 -50 0 0 {name=l315 lab=VSS}
T {starving device 9 x 5 um (3x the switch, so the stack costs little at 0.3 V), gate on NB: NB is 20-30 mV under VIN up to 0.4 V and stays near 0.4 V above it, bounding the fall current} 1000 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -50 0 0 {name=MS4 W=45 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -80 0 0 {name=l316 lab=s4}
C {devices/lab_pin.sym} 1300 -20 0 0 {name=l317 lab=VSS}
C {devices/lab_pin.sym} 1260 -50 0 0 {name=l318 lab=NB}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l319 lab=VSS}
T {starving device 9 x 5 um (3x the switch, so the stack costs little at 0.3 V), gate on NB: NB is 20-30 mV under VIN up to 0.4 V and stays near 0.4 V above it, bounding the fall current} 1320 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -50 0 0 {name=MS5 W=45 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -80 0 0 {name=l320 lab=s5}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l321 lab=VSS}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l322 lab=NB}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l323 lab=VSS}
T {starving device 9 x 5 um (3x the switch, so the stack costs little at 0.3 V), gate on NB: NB is 20-30 mV under VIN up to 0.4 V and stays near 0.4 V above it, bounding the fall current} 1640 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -50 0 0 {name=MS6 W=45 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 -80 0 0 {name=l324 lab=s6}
C {devices/lab_pin.sym} 1940 -20 0 0 {name=l325 lab=VSS}
C {devices/lab_pin.sym} 1900 -50 0 0 {name=l326 lab=NB}
C {devices/lab_pin.sym} 1940 -50 0 0 {name=l327 lab=VSS}
T {starving device 9 x 5 um (3x the switch, so the stack costs little at 0.3 V), gate on NB: NB is 20-30 mV under VIN up to 0.4 V and stays near 0.4 V above it, bounding the fall current} 1960 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -50 0 0 {name=MS7 W=45 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 -80 0 0 {name=l328 lab=s7}
C {devices/lab_pin.sym} 2260 -20 0 0 {name=l329 lab=VSS}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l330 lab=NB}
C {devices/lab_pin.sym} 2260 -50 0 0 {name=l331 lab=VSS}
T {starving device 9 x 5 um (3x the switch, so the stack costs little at 0.3 V), gate on NB: NB is 20-30 mV under VIN up to 0.4 V and stays near 0.4 V above it, bounding the fall current} 2280 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 -50 0 0 {name=MS8 W=45 L=0.35 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 -80 0 0 {name=l332 lab=s8}
C {devices/lab_pin.sym} 2580 -20 0 0 {name=l333 lab=VSS}
C {devices/lab_pin.sym} 2540 -50 0 0 {name=l334 lab=NB}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=l335 lab=VSS}
T {starving device 9 x 5 um (3x the switch, so the stack costs little at 0.3 V), gate on NB: NB is 20-30 mV under VIN up to 0.4 V and stays near 0.4 V above it, bounding the fall current} 2600 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -600 100 0 0 {name=RB L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 70 0 0 {name=l336 lab=VIN}
C {devices/lab_pin.sym} -600 130 0 0 {name=l337 lab=NB}
C {devices/lab_pin.sym} -620 100 0 0 {name=l338 lab=VSS}
T {RB 1 MOhm (xhigh_po 0.35 x 175 um, 2 kOhm/sq): NB = VIN - RB x I(MNB); a few nA at 0.3 V (NB a few mV to 20 mV under VIN), 0.2-0.5 uA at 0.6 V} -560 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 250 0 0 {name=MNB W=10 L=0.35 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 220 0 0 {name=l339 lab=NB}
C {devices/lab_pin.sym} -580 280 0 0 {name=l340 lab=VSS}
C {devices/lab_pin.sym} -620 250 0 0 {name=l341 lab=NB}
C {devices/lab_pin.sym} -580 250 0 0 {name=l342 lab=VSS}
T {MNB: diode clamp of NB, the same device as the starving NMOS, so NB sits lower at fast-N corners. 5 x 2 um, from a scan of 2-20 um: the clamp falls ~2 mV/K, and at fs 70 C 0.4 V each stage must still beat its 1 um PMOS leak (153 nA at L 0.35); 20 um put NB at 0.29 V there and the ring stopped (signoff pump, fs 70 C). 10 um: f at ff 70 C 0.6 V 6.3 MHz (4 um: 10 MHz), ring runs at fs 70 C 0.4 V (2.6 MHz)} -560 240 0 0 0.15 0.15 {}
