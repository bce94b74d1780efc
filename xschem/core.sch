v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: D1 (det1), D2 (det2) and the range select (rsel), supplied from VSTO alone. det1 and det2 share rsel's tap X.} -400 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VSTO}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=STRAP}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=DET1}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=DET2}
C {rsel.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l6 lab=VSTO}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -80 0 0 0 {name=l8 lab=STRAP}
C {devices/lab_pin.sym} -80 20 0 0 {name=l9 lab=X}
C {det1.sym} 0 300 0 0 {name=x2}
C {devices/lab_pin.sym} -80 260 0 0 {name=l10 lab=VSTO}
C {devices/lab_pin.sym} -80 280 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -80 300 0 0 {name=l12 lab=X}
C {devices/lab_pin.sym} -80 320 0 0 {name=l13 lab=DET1}
C {det2.sym} 0 600 0 0 {name=x3}
C {devices/lab_pin.sym} -80 560 0 0 {name=l14 lab=VSTO}
C {devices/lab_pin.sym} -80 580 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 600 0 0 {name=l16 lab=X}
C {devices/lab_pin.sym} -80 620 0 0 {name=l17 lab=DET2}
