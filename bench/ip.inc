* narkick with the bench's external parts (architecture, "Bench conditions"); included by the whole-IP benches.
* The deck gives Vteg (the TEG's open-circuit voltage, behind 10 ohm here), Vforce and the force control fctl (a source of that node), and .param strap.
Rteg teg vin 10
xdut vin 0 vsto vctl vload strap narkick
* storage: the external 50 pF (csto; the 10 nF hand-over sets 10n with alterparam)
.param csto=50p
Csto vsto 0 {csto}
* boost controller before it switches: 30 MOhm || 1 pF (40 nA at 1.2 V; C_B = 2 % of C_STO)
Rb vctl 0 30Meg
Cb vctl 0 {0.02 * csto}
* load: 1 MOhm || 1 pF (C_L = 2 % of C_STO)
Rl vload 0 1Meg
Cl vload 0 {0.02 * csto}
* STRAP through 1 kOhm: strap = 1 ties it to VSTO (1.2 V trips), strap = 0 to VSS (0.9 V trips)
Rsth strap vsto {1k + (1 - strap) * 1T}
Rstl strap 0 {1k + strap * 1T}
* D1's rising trip from the IP's own core (cold start, hand-over): with d1run = 1, the TEG at 0 V and the
* force open, Vd1r takes VSTO up to 0.6 V at 50 mV/us, holds it 50 us (the core's bias starts there at every
* corner) and ramps it at 0.03 mV/us (the det bench's 10 nF rate) through Sd1r; the deck stops once DET1 is
* high (up1r, from the ramp's start at 62 us: the hand-over's .ic puts VPSC at 1.25 V with VSTO at 0 V, and DET1
* then sat a few uV over 0.9 VSTO at the first step at 0 C) and reads D1 where DET1 crosses VSTO/2. d1run = 0 (the
* default) leaves Sd1r open. The decks
* once ran a copy of the core on a source of its own for this, which the IP then carried through every
* transient (about 30 % of a run's CPU, notes/failures.md, CI cost).
.param d1run=0
Vd1r vd1r 0 PWL(0 0 12u 0.6 62u 0.6 {62u + 0.85 / 30} 1.45)
Vd1c d1c 0 dc {d1run}
Sd1r vsto vd1r d1c 0 swforce
Bup1r up1r 0 V = (time > 62u) && (v(xdut.det1) > 0.9 * v(vsto)) ? 1 : 0
.save v(up1r) v(lhalf) v(xdut.det1)
* off-chip force on VSTO for held storage and the hand-over's starting point: closed while V(fctl) = 1,
* otherwise 1e15 ohm (1 fA at 1 V); it holds no charge of its own
Sforce vsto vf fctl 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e15
* measurement aids (voltage-controlled sources that load nothing): the arming level VIN + 0.3 V, the
* closed level 0.9 V(VSTO), half of VSTO for the detector outputs, and the
* open ratios of the two switches
Barm  larm 0 V = v(vin) + 0.3
Bl09  l09  0 V = 0.9 * v(vsto)
Bhalf lhalf 0 V = 0.5 * v(vsto)
Brctl rctl 0 V = v(vctl) / max(v(vsto), 1m)
Brld  rld  0 V = v(vload) / max(v(vsto), 1m)
* ring periods so far (bounds each run by a count of periods, DR13): whole clock periods, as V(cnt) in volts.
* A comparator of CK with hysteresis (a Schmitt trigger: its state q goes high once CK passes 0.6 VIN and low
* once CK falls under 0.4 VIN; 10 ns on q through 1 MOhm and 10 fF, which bridges glitches of CK) drives
* a master-slave pair of 1 F nodes: while q is high the master cntm takes cnt + 1, while q is low cnt takes
* cntm (1 ns time constants, gates that never overlap), so cnt steps by exactly 1 on each falling edge of q and
* holds between edges. V(cnt) crosses k - 0.5 when the k-th whole period ends. The count of the earlier benches
* (|ddt| of a smooth comparator into 1 F) jumped by tens to hundreds on single edges at 70 C, where the solver
* rejected steps at a CK edge, and elsewhere ran 1-18 % off (notes/failures.md, CI cost); this one cannot take
* more than 1 an edge.
Bckq ckq 0 V = 0.5 * (1 + tanh((v(xdut.ck) - v(vin) * (0.6 - 0.2 * v(q))) / 0.005))
Rckq ckq q 1Meg
Cckq q 0 10f
Bcntm 0 cntm I = 1e9 * 0.5 * (1 + tanh((v(q) - 0.8) / 0.02)) * (v(cnt) + 1 - v(cntm))
Ccntm cntm 0 1
Bcnt 0 cnt I = 1e9 * 0.5 * (1 + tanh((0.2 - v(q)) / 0.02)) * (v(cntm) - v(cnt))
Ccnt cnt 0 1
* DC paths for the count's nodes (1e12 s time constants): the operating point starts them at 0
Rcntm cntm 0 1e12
Rcnt cnt 0 1e12
* VPSC's margin over VSTO (DR7)
Bdpsc dpsc 0 V = v(xdut.vpsc) - v(vsto)
