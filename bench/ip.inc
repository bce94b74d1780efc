* narkick with the bench's external parts (architecture, "Bench conditions"); included by the whole-IP benches.
* The deck gives Vteg (the TEG's open-circuit voltage, behind 10 ohm here), Vforce and Vfctl, and .param strap.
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
* a copy of the core on a source of its own, for D1's trip at the start of each deck (the core draws from
* VSTO alone, so VIN plays no part): a ramp from 0.6 V (both detectors low, one state) at 0.03 mV/us, the
* det bench's 10 nF rate, while the TEG stays at 0 V (.param tegon = 0). Its own ramp repeats in the later
* transients, apart from the IP. Two ways were tried before: a .dc sweep of the IP's own storage node with
* VIN = 0 left the unpowered ring and pump without a DC solution at each point, and a .dc sweep of this copy
* landed the bistable detectors in either state (notes/failures.md).
xcref vref 0 sref dref1 dref2 core
Vref vref 0 PWL(0 0.6 1u 0.6 30m 1.45)
Bup1r up1r 0 V = v(dref1) > 0.9 * v(vref) ? 1 : 0
Rsrh sref vref {1k + (1 - strap) * 1T}
Rsrl sref 0 {1k + strap * 1T}
Bhref lhref 0 V = 0.5 * v(vref)
.save v(vref) v(dref1) v(lhref) v(up1r)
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
