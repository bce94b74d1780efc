v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw: pass switch VSTO->VCTL (gate VPSC before D1, VSS after), load switch VSTO->VLOAD and HALT from DET1 AND DET2} -400 -440 0 0 0.3 0.3 {}
T {Both switch gates are driven from cross-coupled level shifters into the VPSC domain (no static current either way), so each open} -400 -410 0 0 0.2 0.2 {}
T {switch sits in super cut-off. pfet_01v8_lvt at L=0.35 leaks 0.2-0.4 uA/um at VGS=0, 70 C (ff, fs): no PMOS here is left off at VGS=0 unless long.} -400 -390 0 0 0.2 0.2 {}
T {Power-up (DR16): DET1B and LGN are static CMOS on VSTO and follow VSTO while DETs are low; they pull PGB and LGX low, so PG and LG follow VPSC.} -400 -370 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VSTO}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=VPSC}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=DET1}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=DET2}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=VCTL}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=VLOAD}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=HALT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPASS W=6 L=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=VSTO}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 lab=VCTL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=PG}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=VSTO}
T {pass switch 6/0.7: ~4 kOhm at 0.9 V tt; L=0.7 because L=0.35 leaks 1.3-6 nA/um at 70 C even with the gate 0.25 V above VSTO} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MLOAD W=6 L=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=VSTO}
C {devices/lab_pin.sym} 20 230 0 0 {name=l14 lab=VLOAD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 lab=LG}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=VSTO}
T {load switch 6/0.7: ~16 kOhm at 0.75 V ss 0 C, ~30 kOhm at sf 0 C (4 um gave 44 kOhm there); off gate at VPSC (super cut-off)} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPA W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=VPSC}
C {devices/lab_pin.sym} 420 30 0 0 {name=l18 lab=PG}
C {devices/lab_pin.sym} 380 0 0 0 {name=l19 lab=PGB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=VPSC}
T {LS1 pull-up of PG: weak (0.42/2) so MNA wins with DET1 at VSTO; n-well on VPSC} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MPB W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l21 lab=VPSC}
C {devices/lab_pin.sym} 420 230 0 0 {name=l22 lab=PGB}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 lab=PG}
C {devices/lab_pin.sym} 420 200 0 0 {name=l24 lab=VPSC}
T {LS1 pull-up of PGB: off at VGS=0 while DETs are low, so long (0.42/4) for its leak} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MNA W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l25 lab=PG}
C {devices/lab_pin.sym} 420 430 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l27 lab=DET1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l28 lab=VSS}
T {LS1 pull-down of PG (closes the pass switch): 2/0.35 overpowers MPA ~10x at VSTO 0.75 V} 440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MNB W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l29 lab=PGB}
C {devices/lab_pin.sym} 420 630 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 380 600 0 0 {name=l31 lab=DET1B}
C {devices/lab_pin.sym} 420 600 0 0 {name=l32 lab=VSS}
T {LS1 pull-down of PGB, gate DET1B = VSTO while DET1 is low: sets PG high at power-up} 440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MPC W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l33 lab=VPSC}
C {devices/lab_pin.sym} 420 830 0 0 {name=l34 lab=LG}
C {devices/lab_pin.sym} 380 800 0 0 {name=l35 lab=LGX}
C {devices/lab_pin.sym} 420 800 0 0 {name=l36 lab=VPSC}
T {LS2 pull-up of LG (load gate), as MPA} 440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MPD W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l37 lab=VPSC}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l38 lab=LGX}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l39 lab=LG}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l40 lab=VPSC}
T {LS2 pull-up of LGX, as MPB (long for its leak)} 440 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MNC1 W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l41 lab=LG}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l42 lab=NC}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l43 lab=PCL}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l44 lab=VSS}
T {LS2 pull-down of LG: gate PCL (pass closed), in series with DET2: the load closes after the pass switch, never in a race with it (DR3)} 440 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=MNC2 W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l45 lab=NC}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l47 lab=DET2}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l48 lab=VSS}
T {LS2 series pull-down on DET2 (DET2 gated by the closed pass switch)} 440 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MND W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l49 lab=LGX}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l51 lab=LGN}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l52 lab=VSS}
T {LS2 pull-down of LGX, gate LGN = NAND(DET1, DET2): sets LG high while either DET is low} 440 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPI1 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l53 lab=VSTO}
C {devices/lab_pin.sym} 820 30 0 0 {name=l54 lab=DET1B}
C {devices/lab_pin.sym} 780 0 0 0 {name=l55 lab=DET1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l56 lab=VSTO}
T {DET1B inverter: on while DET1 is low; L=1, off only after D1} 840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MNI1 W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l57 lab=DET1B}
C {devices/lab_pin.sym} 820 230 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l59 lab=DET1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l60 lab=VSS}
T {DET1B inverter pull-down (NMOS LVT leaks ~20 pA/um at 70 C: short is fine)} 840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MPN1 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l61 lab=VSTO}
C {devices/lab_pin.sym} 820 430 0 0 {name=l62 lab=LGN}
C {devices/lab_pin.sym} 780 400 0 0 {name=l63 lab=DET1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l64 lab=VSTO}
T {NAND(DET1, DET2) -> LGN: either DET low holds LGN at VSTO (power-up)} 840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPN2 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l65 lab=VSTO}
C {devices/lab_pin.sym} 820 630 0 0 {name=l66 lab=LGN}
C {devices/lab_pin.sym} 780 600 0 0 {name=l67 lab=DET2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l68 lab=VSTO}
T {NAND pull-up on DET2} 840 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MNN1 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l69 lab=LGN}
C {devices/lab_pin.sym} 820 830 0 0 {name=l70 lab=NS}
C {devices/lab_pin.sym} 780 800 0 0 {name=l71 lab=DET1}
C {devices/lab_pin.sym} 820 800 0 0 {name=l72 lab=VSS}
T {NAND series pull-down, 1 um: the pair beats the PMOS above VSTO ~0.5 V} 840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MNN2 W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l73 lab=NS}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l75 lab=DET2}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l76 lab=VSS}
T {NAND series pull-down on DET2} 840 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MPG W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l77 lab=VSTO}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l78 lab=PCL}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l79 lab=PG}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l80 lab=VSTO}
T {PCL = NOT PG on VSTO, skewed low: weak 0.42/4 pull-up against MNG, so PCL rises only once PG is near VSS (pass switch fully on); VSTO-level gate for MNC1 that does not sag with VPSC} 1240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MNG W=1 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l81 lab=PCL}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l83 lab=PG}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l84 lab=VSS}
T {PCL pull-down 1/0.35, holds PCL low until PG falls below its threshold (power-up: PCL low, load held open)} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPH W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l85 lab=VSTO}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l86 lab=HALT}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l87 lab=LG}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l88 lab=VSTO}
T {HALT = NOT LG = DET1 AND DET2 (VSTO domain); its gate at VPSC while off (super cut-off); drives ~2 fF} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MNH W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l89 lab=HALT}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l91 lab=LG}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l92 lab=VSS}
T {HALT pull-down, on while LG is high (power-up: HALT low)} 1240 190 0 0 0.2 0.2 {}
