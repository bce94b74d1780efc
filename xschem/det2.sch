v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det2 (D2): cascode MK 1 unit, reference mirror MPZ 2 units, hysteresis MPH 1 unit: its offset from its own stack and mirror sizes.} -400 -700 0 0 0.25 0.25 {}
T {Z falls when the cascode share of the sense current exceeds the mirrored reference; MP3 then lifts Y, two inverters drive DET, and Y switches off MPH} -400 -670 0 0 0.25 0.25 {}
T {(hysteresis). Every node stays within VSS..VSTO (<= 1.45 V): no device sees over 1.8 V.} -400 -640 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VSTO}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=N4}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=C}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=S}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=PM}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=K}
C {devices/opin.sym} -400 -240 0 0 {name=p8 lab=DET}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MK W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=Z}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=N4}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=C}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=S}
T {cascode share of the sense current: 1 of the 6 units on C (D2: 1/6 beside MK0 3/6 and D1 2/6); D2 trips where that share meets its 3-unit reference (MPZ 2 + MPH 1), above D1 whose 2/6 meets 4 units (with Z1 low MK1 no longer takes its share, which moves D2 further up): D2 - D1 61 mV and 86 mV at the two straps, det bench, tt 70 C, extracted} 40 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPZ W=2 L=0.5 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l5 lab=Z}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=PM}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 lab=VSTO}
C {devices/lab_pin.sym} 720 0 0 0 {name=l8 lab=VSTO}
T {reference mirror output, 2 units (of MPM 3): Z stays high while the sense share is below it} 740 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPH W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l9 lab=Z}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=PM}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l11 lab=H}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l12 lab=VSTO}
T {hysteresis: 1 more unit of reference while DET is low (switched off by Y): the falling trip sits n Vt ln(1 + 1/2) x N lower; 1 unit, not 2: with 2, D2 sat about 185 mV above D1 at the 1.2 V strap and the hand-over at tt 0.3 V took 1189 us (the pump nears its limit there)} 1440 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPW W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l13 lab=H}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=Y}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l15 lab=VSTO}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l16 lab=VSTO}
T {hysteresis switch: on while Y is low} 2140 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP3 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 lab=Y}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=Z}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=VSTO}
C {devices/lab_pin.sym} 20 260 0 0 {name=l20 lab=VSTO}
T {second stage: Y rises once Z falls about 0.4 V (regular Vt: off at Z = VSTO at every corner)} 40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MYR W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 0 {name=l21 lab=Y}
C {devices/lab_pin.sym} 680 260 0 0 {name=l22 lab=K}
C {devices/lab_pin.sym} 720 290 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 260 0 0 {name=l24 lab=VSS}
T {Y pull-down, ramp part (1/8 of the CB current): holds Y low while VSTO ramps up, weak against MP3 once Z is low} 740 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 260 0 0 {name=MZY W=1 L=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l25 lab=Y}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l28 lab=VSS}
T {Y pull-down, DC part: zero-Vgs LVT} 1440 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 260 0 0 {name=MIP W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l29 lab=YB}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l30 lab=Y}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l31 lab=VSTO}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l32 lab=VSTO}
T {first inverter pull-up, strong LVT: YB stays at VSTO until Y is near VSTO (skewed high, so a Y that floats up with VSTO at power-up does not pass)} 2140 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MIN W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l33 lab=YB}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=Y}
C {devices/lab_pin.sym} 20 550 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 0 {name=l36 lab=VSS}
T {first inverter pull-down, weak (L=4)} 40 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 520 0 0 {name=MOP W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 550 0 0 {name=l37 lab=DET}
C {devices/lab_pin.sym} 680 520 0 0 {name=l38 lab=YB}
C {devices/lab_pin.sym} 720 490 0 0 {name=l39 lab=VSTO}
C {devices/lab_pin.sym} 720 520 0 0 {name=l40 lab=VSTO}
T {output pull-up: drives the switch block gates} 740 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 520 0 0 {name=MON W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 490 0 0 {name=l41 lab=DET}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l42 lab=YB}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l44 lab=VSS}
T {output pull-down, LVT so it holds DET low from low VSTO} 1440 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 520 0 0 {name=MDL W=1 L=1 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l45 lab=DET}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l48 lab=VSS}
T {zero-Vgs leak on DET: defines DET below 0.3 V of VSTO where the inverters do not work} 2140 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CO model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 0 {name=l49 lab=DET}
C {devices/lab_pin.sym} 0 810 0 0 {name=l50 lab=VSS}
T {CO: 35 fF from DET to VSS (4 x 4 um), ten times the PMOS junction coupling to VSTO, so DET does not follow VSTO up at power-up} 40 770 0 0 0.15 0.15 {}
