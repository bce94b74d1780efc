* narkick with the bench's external parts (architecture, "Bench conditions"); included by the whole-IP benches.
* The deck gives Vteg (the TEG's open-circuit voltage, behind 10 ohm here), Vforce and the force control fctl (a source of that node), and .param strap.
Rteg teg vin 10
xdut vin 0 vsto vctl vload strap narkick
* storage: the external 50 pF
Csto vsto 0 50p
* boost controller before it switches: 30 MOhm || 1 pF (40 nA at 1.2 V; C_B = 2 % of C_STO)
Rb vctl 0 30Meg
Cb vctl 0 1p
* load: 1 MOhm || 1 pF (C_L = 2 % of C_STO)
Rl vload 0 1Meg
Cl vload 0 1p
* STRAP through 1 kOhm: strap = 1 ties it to VSTO (1.2 V trips), strap = 0 to VSS (0.9 V trips)
Rsth strap vsto {1k + (1 - strap) * 1T}
Rstl strap 0 {1k + strap * 1T}
.include bench/coreref.inc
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
* ring periods so far (bounds each run by a count of periods, DR13): a smooth comparator of CK against
* VIN / 2, 0 or 1, whose total swing over 2 is the number of whole clock periods; swings of CK that do not
* cross VIN / 2 do not count
Bck ckq 0 V = 0.5 * (1 + tanh((v(xdut.ck) - 0.5 * v(vin)) / 0.01))
Bcnt 0 cnt I = abs(ddt(v(ckq))) / 2
Ccnt cnt 0 1
* a DC path for the count node (1e12 s time constant); without it the count stayed at 0 after an earlier analysis
Rcnt cnt 0 1e12
* VPSC's margin over VSTO (DR7)
Bdpsc dpsc 0 V = v(xdut.vpsc) - v(vsto)
