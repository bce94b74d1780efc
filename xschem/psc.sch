v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {psc: holds VPSC about 0.25-0.37 V above VSTO (super cut-off of the pass switch)} -400 -420 0 0 0.3 0.3 {}
T {Cross-coupled doubler on VSTO. Its charge is taken from the clocks (VIN domain): what VSTO gives the flying caps returns} -400 -390 0 0 0.2 0.2 {}
T {through the clamp MC, so the net draw from VSTO is the leakage to VSS only. No VSTO-domain driver is clocked (DR6).} -400 -370 0 0 0.2 0.2 {}
T {RS makes the output conductance about 1/(2 RS) at any clock rate: at 300 MHz the pump cannot push more than MC takes at ~0.35 V.} -400 -350 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VSTO}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=CKB}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=VPSC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l6 lab=N1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l7 lab=CK}
T {flying cap ~200 fF: 2Cf = 0.4 uS at 1 MHz, so MC's leak at tt 0.3 V costs < 10 mV; met3 plate (c1) on the clock side} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l8 lab=N2}
C {devices/lab_pin.sym} 0 230 0 0 {name=l9 lab=CKB}
T {flying cap ~200 fF, second phase (halves ripple and reversion loss)} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN1 W=5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l10 lab=N1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=VSTO}
C {devices/lab_pin.sym} -20 400 0 0 {name=l12 lab=N2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l13 lab=VSTO}
T {recharges N1 to VSTO while N2 is high; W=5 so fs 0 C (slow N) refills in < T/2 at 1 MHz; p-well on VSTO in deep n-well (DR7: no body effect near 1.2 V)} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN2 W=5 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l14 lab=N2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=VSTO}
C {devices/lab_pin.sym} -20 600 0 0 {name=l16 lab=N1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l17 lab=VSTO}
T {same as MN1 for N2; p-well on VSTO in deep n-well} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MP1 W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l18 lab=N1}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 lab=VPX}
C {devices/lab_pin.sym} -20 800 0 0 {name=l20 lab=N2}
C {devices/lab_pin.sym} 20 800 0 0 {name=l21 lab=VPX}
T {passes N1 to VPX while N1 is high; least size: L=0.35 has the least spread from 0.3 V tt to 0.6 V ff; n-well on VPX} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MP2 W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l22 lab=N2}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l23 lab=VPX}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l24 lab=N1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l25 lab=VPX}
T {same as MP1 for N2} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1200 0 0 {name=RS L=262 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l26 lab=VPX}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l27 lab=VPSC}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l28 lab=VSTO}
T {1.5 MOhm (xhigh_po 0.35 x 262 um): limits the pump to ~0.1 uA at ff 300 MHz; R C1 = 0.3 us < T/2 at 1 MHz; drawn over an n-well on VSTO so that its ~30 fF goes to VSTO, not VSS} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MC W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l29 lab=VPSC}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l30 lab=VSTO}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l31 lab=VPSC}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l32 lab=VSTO}
T {clamp, diode to VSTO: ~0.1 uA at 0.35 V ff 70 C, < 2 nA at 0.26 V tt; NMOS spreads less than PMOS LVT over sf/fs; p-well on VSTO in deep n-well} 40 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CD model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l33 lab=VPSC}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l34 lab=VSTO}
T {~400 fF to VSTO: VPSC follows VSTO steps and ramps (DR16) and the ripple on VPSC is filtered; met3 plate on VSTO} 40 1590 0 0 0.2 0.2 {}
