* narkick: SKY130 cold-start IP for a thermoelectric (TEG) patch (hand-written top level)
*
* From a TEG of a few hundred mV (VIN) the ring clocks itself, the pump charges the external storage
* capacitor on VSTO, and at D1's trip (0.9 V or 1.2 V by STRAP) the pass switch hands VSTO and its
* charge to the boost controller (VCTL); at D2 the load switch closes (VLOAD) and HALT stops the ring.
*
* Ports: VIN VSS VSTO VCTL VLOAD STRAP (architecture, "Ports of narkick").
* Leaf cells (xschem/<cell>.sch, netlisted by make into build/netlist/<cell>.spice):
*   ring  VIN VSS HALT CK CKB          odd ring + two-phase buffers, VIN domain
*   pump  VIN VSS CK CKB VSTO          cross-coupled charge pump into VSTO
*   psc   VSTO VSS CK CKB VPSC         pass-switch gate supply, VPSC ~ VSTO + 0.3 V
*   core  VSTO VSS STRAP DET1 DET2     detectors D1, D2 and range select
*   sw    VSTO VSS VPSC DET1 DET2 VCTL VLOAD HALT   pass and load switches, their drivers, HALT
*
* Wire loads: estimated from a floorplan of about 200 um x 250 um (flying caps of the pump fill most of
* it; ring and psc beside the pump; core and sw next to the VSTO pad). Capacitance to VSS only, at
* 0.1 fF/um for met1/met2 at minimum width and 0.15 fF/um for a 2 um wide met3 rail (area plus fringe);
* resistance is left out (under 100 ohm on every net against source impedances of kOhm and more).
* Each is removed when the block at its ends is drawn and extracted.

.subckt narkick VIN VSS VSTO VCTL VLOAD STRAP
xring  VIN VSS HALT CK CKB        ring
xpump  VIN VSS CK CKB VSTO        pump
xpsc   VSTO VSS CK CKB VPSC       psc
xcore  VSTO VSS STRAP DET1 DET2   core
xsw    VSTO VSS VPSC DET1 DET2 VCTL VLOAD HALT sw

* clock phases from the ring's buffers along the pump's 5 stages: 250 um of met2 each (25 fF), plus the
* flying caps' met3 bottom plates to substrate, which the MIM model leaves out: 20000 um2 a phase at about
* 0.06 fF/um2 (1.2 pF), and the psc's 100 um2 a phase (6 fF)
cwck   CK    VSS 1.23p
cwckb  CKB   VSS 1.23p
* VSTO rail: pump output to core, sw and pad, 300 um of 2 um met3
cwsto  VSTO  VSS 45f
* VPSC from psc to the pass gate driver in sw: 60 um of met2
cwpsc  VPSC  VSS 6f
* DET1, DET2 from core to sw: 40 um of met1 each
cwd1   DET1  VSS 4f
cwd2   DET2  VSS 4f
* HALT from sw back to the ring's shunt: 150 um of met2
cwhalt HALT  VSS 15f
* STRAP from its pad to rsel in core: 40 um of met1
cwstr  STRAP VSS 4f
* VCTL and VLOAD from the switches to their pads: 50 um of 2 um met3 each
cwctl  VCTL  VSS 8f
cwld   VLOAD VSS 8f
* VIN from its pad to ring and pump: 200 um of 2 um met3
cwin   VIN   VSS 30f
.ends narkick
