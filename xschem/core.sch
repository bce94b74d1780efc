v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core: D1 (det1), D2 (det2), their shared comparison (dref) and the range select (rsel), supplied from VSTO alone.} -400 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VSTO}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=STRAP}
C {devices/opin.sym} -400 -320 0 0 {name=p4 lab=DET1}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=DET2}
C {rsel.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 lab=VSTO}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 lab=STRAP}
C {devices/lab_pin.sym} -80 20 0 0 {name=l4 lab=N4}
C {devices/lab_pin.sym} -80 40 0 0 {name=l5 lab=N5}
C {devices/lab_pin.sym} -80 60 0 0 {name=l6 lab=N6}
C {dref.sym} 0 300 0 0 {name=x4}
C {devices/lab_pin.sym} -80 260 0 0 {name=l7 lab=VSTO}
C {devices/lab_pin.sym} -80 280 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -80 300 0 0 {name=l9 lab=N4}
C {devices/lab_pin.sym} -80 320 0 0 {name=l10 lab=N5}
C {devices/lab_pin.sym} -80 340 0 0 {name=l11 lab=N6}
C {devices/lab_pin.sym} -80 360 0 0 {name=l12 lab=C}
C {devices/lab_pin.sym} -80 380 0 0 {name=l13 lab=S}
C {devices/lab_pin.sym} -80 400 0 0 {name=l14 lab=PM}
C {devices/lab_pin.sym} -80 420 0 0 {name=l15 lab=K}
C {det1.sym} 0 600 0 0 {name=x2}
C {devices/lab_pin.sym} -80 560 0 0 {name=l16 lab=VSTO}
C {devices/lab_pin.sym} -80 580 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -80 600 0 0 {name=l18 lab=N4}
C {devices/lab_pin.sym} -80 620 0 0 {name=l19 lab=C}
C {devices/lab_pin.sym} -80 640 0 0 {name=l20 lab=S}
C {devices/lab_pin.sym} -80 660 0 0 {name=l21 lab=PM}
C {devices/lab_pin.sym} -80 680 0 0 {name=l22 lab=K}
C {devices/lab_pin.sym} -80 700 0 0 {name=l23 lab=DET1}
C {det2.sym} 0 900 0 0 {name=x3}
C {devices/lab_pin.sym} -80 860 0 0 {name=l24 lab=VSTO}
C {devices/lab_pin.sym} -80 880 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} -80 900 0 0 {name=l26 lab=N4}
C {devices/lab_pin.sym} -80 920 0 0 {name=l27 lab=C}
C {devices/lab_pin.sym} -80 940 0 0 {name=l28 lab=S}
C {devices/lab_pin.sym} -80 960 0 0 {name=l29 lab=PM}
C {devices/lab_pin.sym} -80 980 0 0 {name=l30 lab=K}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l31 lab=DET2}
