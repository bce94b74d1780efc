# narkick core, fourth design (D1, D2, the divider rsel and the shared reference dref) as one cell, drawn from the
# kit's device cells (sky130:: PCells). Run in build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl
# Writes core.mag (the device cells' .mag beside it) and core.gds. Ports: VSTO VSS STRAP DET1 DET2.
#
# Floorplan, bottom to top: band A (the divider's eight diodes, each in its own n-well, and dref's PMOS feed units,
# all turned so that their length runs up) | dref's VREF chain and start-up | the sinks, MSW, MSUP and the W 2 L 4
# mirrors (dref's and the detectors' tails), turned | the detectors' small devices, turned | the detectors' input array
# (three rows, common centroid) | band B (the 20 R segments in series and the detectors' PMOS loads, turned).
# Between rows, channels of horizontal tracks (section 6 lists the rows). The MIMs lie over devices, where few
# risers pass: the divider's CT, CM, CL side by side over band B, CBST and CX left and right of the risers' middle
# lane over band A and the rows above it, the detectors' CDET, CY and the small ones beside the detectors' rows.
# Layers: li and m1 inside the device cells; m1 stubs from each pin straight up or down to its net's track in the
# channel above or below; m2 tracks; m3 risers between channels; m2 bars and jumps inside a row (gates of a turned
# group, the divider chain); m3 (bottom plate) and m4 (top plate) of the MIMs, whose tails drop to risers below them.
# Sections 1 to 4 hold the design; 5 and 6 only draw it. A change of sizes (m, W, L) is a change of section 1 alone:
# the matched orders of section 2 are built from the unit counts, and the rows, channels and risers follow. The
# script stops if a device is drawn with other than m units, or if two nets' stubs, tracks or risers would meet.
# CORE_DEBUG=1 in the environment prints each pass of the channel loop and the risers' places.

# ================================================================ 1. Devices (build/netlist/core.spice, flattened)
# name  model  W/finger  L  m  d g s b: one line per netlist device (m units of one finger each), plus the dummies
# (every terminal on one net). Devices and nets of det1 end in _1, of det2 in _2; N1-N7 are rsel's divider nodes.
# A detector's load halves: MPD0 (drain side) and MPD1 (source side) in series through MPD_k (MPO, MPH alike).
set devices {
  MD0     pfet_01v8_lvt 1    8    1  N1    N1    VSTO  VSTO
  MD1     pfet_01v8_lvt 1    8    1  N2    N2    N1    N1
  MD2     pfet_01v8_lvt 1    8    1  N3    N3    N2    N2
  MD3     pfet_01v8_lvt 1    8    1  N4    N4    N3    N3
  MD4     pfet_01v8_lvt 1    8    1  N5    N5    N4    N4
  MD5     pfet_01v8_lvt 1    8    1  N6    N6    N5    N5
  MD6     pfet_01v8_lvt 1    8    1  N7    N7    N6    N6
  MD7     pfet_01v8_lvt 1    8    1  VSS   VSS   N7    N7
  DVT     pfet_01v8_lvt 1    8    1  VSTO  VSTO  VSTO  VSTO
  DVB     pfet_01v8_lvt 1    8    1  VSS   VSS   VSS   VSS
  MSW     pfet_01v8     0.42 0.5  1  N2    STRAP VSTO  VSTO
  PA      pfet_01v8_lvt 0.84 8    2  PB    PB    VSTO  VSTO
  PBK     pfet_01v8_lvt 0.84 8    4  NB    PB    X     VSTO
  PNR     pfet_01v8_lvt 0.84 8    1  NR    PB    VSTO  VSTO
  FS1     pfet_01v8_lvt 0.84 8    1  G1    PB    VSTO  VSTO
  FS2     pfet_01v8_lvt 0.84 8    1  G2    PB    VSTO  VSTO
  FS3     pfet_01v8_lvt 0.84 8    1  G3    PB    VSTO  VSTO
  FS4     pfet_01v8_lvt 0.84 8    1  G4    PB    VSTO  VSTO
  PBV     pfet_01v8_lvt 0.84 8    2  BV    PB    VSTO  VSTO
  PXC     pfet_01v8_lvt 0.84 8    2  XC    PB    X     VSTO
  MLD     pfet_01v8_lvt 2    4    1  LD    LD    VSTO  VSTO
  MLO     pfet_01v8_lvt 2    4    1  VOK   LD    VSTO  VSTO
  DF      pfet_01v8_lvt 0.84 8    2  VSTO  VSTO  VSTO  VSTO
  MSUP    pfet_01v8_lvt 0.42 4    1  SU    BV    VSTO  VSTO
  MBBP    pfet_01v8_lvt 0.42 4    1  BVB   SU    VSTO  VSTO
  NA      nfet_01v8_lvt 2    4    2  NB    NB    VSS   VSS
  NBM     nfet_01v8_lvt 2    4    2  PB    NB    VSS   VSS
  MNT     nfet_01v8_lvt 2    4    1  VOK   VOK   VSS   VSS
  NXD     nfet_01v8_lvt 2    4    2  XC    XC    VSS   VSS
  NXM     nfet_01v8_lvt 2    4    3  BV    XC    VSS   VSS
  MBR     nfet_01v8     1    1    2  K     K     VSS   VSS
  NRD     nfet_01v8     1    4    1  NR    NR    VSS   VSS
  SK1     nfet_01v8     1    4    2  Y1    NR    VSS   VSS
  SK2     nfet_01v8     1    4    2  Y2    NR    VSS   VSS
  SK3     nfet_01v8     1    4    2  Y3    NR    VSS   VSS
  SK4     nfet_01v8     1    4    1  VREF  NR    VSS   VSS
  R1D     nfet_01v8     1    1    2  G1    G1    VSS   VSS
  L1      nfet_01v8_lvt 1    1    2  VSTO  G1    Y1    VSS
  R2D     nfet_01v8     1    1    2  G2    G2    Y1    VSS
  L2      nfet_01v8_lvt 1    1    2  VSTO  G2    Y2    VSS
  R3D     nfet_01v8     1    1    2  G3    G3    Y2    VSS
  L3      nfet_01v8_lvt 1    1    2  VSTO  G3    Y3    VSS
  R4D     nfet_01v8     1    1    2  G4    G4    Y3    VSS
  L4      nfet_01v8_lvt 1    1    2  LD    G4    VREF  VSS
  NBVL    nfet_01v8_lvt 0.42 0.5  1  BV    VSS   VSS   VSS
  MSUN    nfet_01v8_lvt 0.42 2    1  SU    BV    VSS   VSS
  MBBN    nfet_01v8_lvt 0.42 2    1  BVB   SU    VSS   VSS
  MSU     nfet_01v8     0.42 8    1  PB    SU    VSS   VSS
  DN      nfet_01v8     1    1    2  VSS   VSS   VSS   VSS
  DW      nfet_01v8_lvt 2    4    2  VSS   VSS   VSS   VSS
  MT_1    nfet_01v8     1    1    20 DT_1  N5    S_1   VSS
  MR_1    nfet_01v8_lvt 1    1    16 Z_1   VREF  S_1   VSS
  MT_2    nfet_01v8     1    1    15 DT_2  N5    S_2   VSS
  MTS_2   nfet_01v8     1    1    5  DT_2  N5    SW_2  VSS
  MR_2    nfet_01v8_lvt 1    1    34 Z_2   VREF  S_2   VSS
  MSS_2   nfet_01v8     0.42 0.5  1  SW_2  STRAP S_2   VSS
}
# the detectors' other devices, the same in det1 and det2 (k = 1, 2)
foreach k {1 2} {
  append devices [string map [list @ $k] {
  MTAIL_@ nfet_01v8_lvt 2    4    2  S_@   VOK   VSS   VSS
  MTK_@   nfet_01v8     1    1    2  S_@   K     SK_@  VSS
  MTKE_@  nfet_01v8_lvt 1    1    2  SK_@  VOK   VSS   VSS
  MZL_@   nfet_01v8_lvt 4    1    1  Z_@   VSS   VSS   VSS
  MPD0_@  pfet_01v8_lvt 1    16   1  DT_@  DT_@  MPD_@ VSTO
  MPD1_@  pfet_01v8_lvt 1    16   1  MPD_@ DT_@  VSTO  VSTO
  MPO0_@  pfet_01v8_lvt 1    16   1  Z_@   DT_@  MPO_@ VSTO
  MPO1_@  pfet_01v8_lvt 1    16   1  MPO_@ DT_@  VSTO  VSTO
  MPH0_@  pfet_01v8_lvt 1    16   1  HZ_@  DT_@  MPH_@ VSTO
  MPH1_@  pfet_01v8_lvt 1    16   1  MPH_@ DT_@  VSTO  VSTO
  MHS_@   pfet_01v8     0.42 0.5  1  Z_@   Y_@   HZ_@  VSTO
  MP2A_@  pfet_01v8_lvt 0.42 6    1  Y_@   Z_@   YP_@  VSTO
  MP2B_@  pfet_01v8_lvt 0.42 6    1  YP_@  Z_@   VSTO  VSTO
  MN2A_@  nfet_01v8     0.42 6    1  Y_@   Z_@   YA_@  VSS
  MN2B_@  nfet_01v8     0.42 6    1  YA_@  Z_@   YN_@  VSS
  MNV_@   nfet_01v8     0.42 0.5  1  YN_@  BVB   VSS   VSS
  MPV_@   pfet_01v8_lvt 0.42 0.5  1  Y_@   BVB   VSTO  VSTO
  MI1P_@  pfet_01v8     0.84 1    1  DET@  Y_@   VSTO  VSTO
  MI1N_@  nfet_01v8_lvt 1    0.5  1  DET@  Y_@   VSS   VSS
  MDL_@   nfet_01v8_lvt 1    1    2  DET@  VSS   VSS   VSS
  }]
}
append devices { DL pfet_01v8_lvt 1 16 4 VSTO VSTO VSTO VSTO }
# R: 20 segments W 0.42 L 20 in series from X (R0's drain) to VSTO (R19's source), gates on VSS
for {set i 0} {$i < 20} {incr i} {
  append devices " R$i pfet_01v8_lvt 0.42 20 1 [expr {$i ? "R$i" : "X"}] VSS [expr {$i < 19 ? "R[expr {$i + 1}]" : "VSTO"}] VSTO"
}
foreach {n m w l mult d g s b} $devices {
  set D($n) [list $m $w $l]; set MU($n) $mult; foreach t {d g s b} { set N($n,$t) [set $t] }
}
# MIM capacitors (cap_mim_m3_1): name W=L top-plate bottom-plate (the netlist's first terminal is the top plate)
set caps {
  CT     20    VSTO  N2
  CM     16.33 N2    N5
  CL     14.7  N5    VSS
  CX     9.3   VSTO  X
  CBST   22.36 VSTO  K
  CNB    6.12  VSTO  NB
  CBV    1.58  BV    VSS
  CY_1   2.24  VSTO  Y_1
  CDET_1 2.6   DET1  VSS
  CY_2   2.24  VSTO  Y_2
  CDET_2 2.6   DET2  VSS
}
foreach {n w t b} $caps { set CP($n) [list $w $t $b] }

# ================================================================ 2. Matched groups and rows (bottom to top)
# Each row: its orientation (0: gate contact at the bottom, drain and source up; 270: turned, the length up, the
# gate contact on the right), then its items left to right: device names (one unit each; the unit orders are built
# below from the counts of section 1), T (a body tap: p-tap in the substrate, n-tap in a PMOS group's n-well),
# | (a gap between groups), || (a wider one, between n-wells of two nets). Consecutive PMOS units share one n-well on
# VSTO, except the divider's (own wells).
#
# (a) Input array: det1's MT and MR, det2's MT, MTS and MR, all W 1 L 1, in three rows of 30 with a dummy at each
# row's end: point-symmetric about the array's centre (each device's centroid on it), the units spread evenly
# (MR_2 34, MT_1 20, MR_1 16, MT_2 15, MTS_2 5). D2 - D1 is the ratio MR_2 : MR_1 at equal MT, so the four share
# one centroid and one gradient. The odd pair (MT_2 15, MTS_2 5) shares the central pair of places.
set cc_devs {MR_2 MT_1 MR_1 MT_2 MTS_2}
set cc_odd  {MT_2 MTS_2}
set cc_rows 3
set cc_dummy DN
# (b) VREF chain: each cell's regular diode and LVT follower as R L L R (common centroid in the cell), the four
# cells in a row at one pitch, a dummy at each end; both flavours of every cell see the same neighbours.
set vref_cells {{R1D L1} {R2D L2} {R3D L3} {R4D L4}}
# (c) PMOS feed units (W 0.84 L 8, turned): the beta multiplier's PA (2) and PBK (4) interleaved as B A B B A B,
# every I_B/2 copy (FS1-4, PNR, PBV, PXC) in the same row at the same pitch, PBV and PXC (the start-up's
# comparison) each on either side of the centre, the VOK mirror MLD/MLO (W 2 L 4) beside them; a dummy at each
# end; an n-tap in the middle (latch-up: no diffusion 15 um from its tap).
set feed {DF FS1 FS2 PBV PXC PBK PA PBK T PBK PA PBK PXC PBV PNR FS3 FS4 MLD MLO DF}
# (d) Divider: eight diodes at one pitch and orientation, each in its own n-well (body on its source), a dummy at
# each end; the chain runs left to right from VSTO to VSS.
set divider {DVT MD0 MD1 MD2 MD3 MD4 MD5 MD6 MD7 DVB}
# (e) Loads (turned): each detector's mirror pair MPD/MPO interdigitated as A B B A (each device's two series halves
# on either side of the centre, so that the pair shares one centroid), the hysteresis unit MPH's halves outside
# them on the same centroid; one orientation, a dummy at each end of each detector's group; det2's group mirrors
# det1's order. The halves' middle nodes join at the top: MPO's (adjacent) in m1, MPD's and MPH's on tracks over
# the row.
set loads_1 {DL MPH1_1 MPD1_1 MPO1_1 MPO0_1 MPD0_1 MPH0_1 DL}
set loads_2 {DL MPH0_2 MPD0_2 MPO0_2 MPO1_2 MPD1_2 MPH1_2 DL}
# (f) R: 20 segments side by side, joined end to end in a serpentine (top, bottom, top ...): X and VSTO leave at
# the bottom of the first and last.
set rchain {}; for {set i 0} {$i < 20} {incr i} { lappend rchain R$i }
# (g) Mirrors: the LVT W 2 L 4 units in one group, a dummy at each end: NA/NBM as A B B A, then the tail mirror MNT
# in the middle of det1's and det2's tails (1 2 M 2 1), then the start-up's XC mirror NXD/NXM (M D M D M); the sink
# line NRD beside its copies SK1-SK4.
set w2l4  {DW NA NBM NBM NA MTAIL_1 MTAIL_2 MNT MTAIL_2 MTAIL_1 NXM NXD NXM NXD NXM DW}
set sinks {NRD SK1 SK1 SK2 SK2 T SK3 SK3 SK4}
# the detectors' small devices, det2's mirroring det1's about the row's centre, their small PMOS between them
set detsmall_1 {MTK_1 MTK_1 MTKE_1 MTKE_1 MZL_1 MN2A_1 MN2B_1 MNV_1 MI1N_1 MDL_1 MDL_1}
set detsmall_2 {MDL_2 MDL_2 MI1N_2 MNV_2 MN2B_2 MN2A_2 MZL_2 MTKE_2 MTKE_2 MTK_2 MTK_2 MSS_2}
set pmos_small {MI1P_1 MPV_1 MP2A_1 MP2B_1 MHS_1 MHS_2 MP2B_2 MP2A_2 MPV_2 MI1P_2}
# (h) MIMs: name, row, x of capm's left edge, its height over the row's base. The divider's CT, CM, CL side by side
# over band B (the R chain and the loads); CBST left and CX right over band A and the two rows above it, out of the
# risers' middle lane; CDET over the detectors' small devices, its tail in the channel under them, where DET's pins
# land (DET then needs no riser: its wiring stays off the nodes that rise at power-up, pwrup_ratio); CY, CBV, CNB
# over the input array's ends. Each MIM's plates drop (m4, then m3) to the channel under it. One capm lies 3.0 um
# from the next (1.66 um of plate past capm's right, then capm.11's 1.34 um); 1.25 um over the row keeps capm.11
# clear of the channel's top track.
set capplace {
  CT     7 -31.9   1.25
  CM     7 -8.9    1.25
  CL     7  10.43  1.25
  CBST   0 -32.1   1.2
  CX     0  11.9   1.2
  CDET_1 3 -14.5  1.2
  CDET_2 3  8.5   1.2
  CY_1   4 -32.1   1.2
  CBV    4 -26.86  1.2
  CY_2   4  22.96  1.2
  CNB    5  11.0   1.2
}

# ================================================================ 3. Local wiring, pins and channels
# m1 joins inside a unit: gd (gate to drain: a diode), gs (gate to source), all (a dummy: every terminal).
set joins {
  MD0 gd MD1 gd MD2 gd MD3 gd MD4 gd MD5 gd MD6 gd MD7 gd DVT all DVB all DF all DL all DN all DW all
  PA gd MLD gd MPD0_1 gd MPD0_2 gd NA gd MNT gd NXD gd MBR gd NRD gd R1D gd R2D gd R3D gd R4D gd
  MZL_1 gs MZL_2 gs MDL_1 gs MDL_2 gs NBVL gs
}
# Turned units: which of drain and source lies at the top (the other at the bottom)
set top {}
foreach n [array names MU] {
  if {[lindex $D($n) 0] ne "pfet_01v8_lvt" || [lindex $D($n) 2] < 8} continue
  # series halves: the node between them at the top, where they are joined; the divider and feed: drain up
  dict set top $n d
  if {[regexp {^MP[DOH]1_} $n]} { dict set top $n d }
  if {[regexp {^MP[DOH]0_} $n]} { dict set top $n s }
  if {[regexp {^MD|^DV} $n]} { dict set top $n d }
}
for {set i 0} {$i < 20} {incr i} { dict set top R$i [expr {$i % 2 ? "d" : "s"}] }
# the output stages: DET at the bottom (to the channel under the row), away from Y's drains (MP2A, MN2) at the top;
# MHS: HZ (which rises at power-up) at the top, Z at the bottom
foreach k {1 2} { foreach n [list MI1P_$k MI1N_$k MDL_$k MHS_$k] { dict set top $n s } }
# the second stages' inner nodes at the bottom, joined to their neighbour in the row: MP2B's drain YP beside
# MP2A's source, MN2B's drain YA beside MN2A's source
foreach k {1 2} { foreach n [list MP2B_$k MN2B_$k] { dict set top $n s } }
# Nets joined inside their row only (no track): the R chain's nodes, MPO's halves' node, the divider's inner
# nodes (chain jumps in m2 between neighbouring wells)
set local {MPO_1 MPO_2 N1 N3 N4 N6 N7 YP_1 YP_2 YA_1 YA_2}
for {set i 1} {$i < 20} {incr i} { lappend local R$i }
# Turned groups: a gate bar (m2, across the row's middle) joins every unit's gate of one net; the net reaches its
# track through a diode's join (PA, MLD, MPD0, NRD, NA, MNT, NXD) or through the gate stub of the units named here (down,
# or up for those of gateup): R19 (the R chain's gates), MSW, MSUP, MBBP and the detectors' small devices.
set gatestub [concat R19 MSW MSUP MBBP $detsmall_1 $detsmall_2 $pmos_small]
# Gate stubs that go up: in the detectors' row, every gate net that rises at power-up (Y, K, Z, STRAP, BV) leaves to
# the channel over the row, so that the channel under it, where DET's pins and CDET's tail land, holds DET beside
# sources and VOK only: DET's coupling to those nets lifted DET to 0.22-0.37 of VSTO at power-up (pwrup_ratio)
set gateup {MI1P_1 MI1N_1 MI1P_2 MI1N_2 MHS_1 MHS_2 MTK_1 MTK_2 MN2A_1 MN2A_2 MN2B_1 MN2B_2 MP2A_1 MP2A_2 MP2B_1 MP2B_2
  MSS_2 MNV_1 MNV_2 MPV_1 MPV_2}
# Pins that leave their unit, where not all: the VREF diodes' source and gate (their drain is the gate, joined);
# none of the bottom dummy's (it joins VSS through the divider's chain)
set exits {R1D {0 g} R2D {0 g} R3D {0 g} R4D {0 g}}
set noexit {DVB}
# Track pitch in the channels (m2: via pads from both sides of a track need 0.46 um), riser pitch (m3)
set pitch 0.46
set rpitch 0.65

# ================================================================ 4. Ports (labelled on a track of their net)
set ports {VSTO VSS STRAP DET1 DET2}

# ================================================================ 5. Drawing procedures (um)
proc f {v} { format %.3f $v }
proc + {a b} { expr {$a + $b} }
proc - {a b} { expr {$a - $b} }
proc g5 {v} { expr {round($v * 200) / 200.} }      ;# the 5 nm grid
proc rect {layer x0 y0 x1 y1} {
  set x0 [g5 $x0]; set y0 [g5 $y0]; set x1 [g5 $x1]; set y1 [g5 $y1]
  box values [f [expr {min($x0,$x1)}]]um [f [expr {min($y0,$y1)}]]um [f [expr {max($x0,$x1)}]]um [f [expr {max($y0,$y1)}]]um
  paint $layer
}
# pads long across the via's wires: m1 along the vertical stubs, m2 and m3 along the horizontal tracks
proc via1 {x y} { set x [g5 $x]; set y [g5 $y]
                  rect m1 [- $x 0.13] [- $y 0.16] [+ $x 0.13] [+ $y 0.16]; rect m2 [- $x 0.16] [- $y 0.13] [+ $x 0.16] [+ $y 0.13]
                  rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13] }
proc via2 {x y} { set x [g5 $x]; set y [g5 $y]
                  rect m2 [- $x 0.185] [- $y 0.14] [+ $x 0.185] [+ $y 0.14]; rect m3 [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
                  rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14] }
proc via3 {x y} { set x [g5 $x]; set y [g5 $y]
                  rect m3 [- $x 0.165] [- $y 0.19] [+ $x 0.165] [+ $y 0.19]; rect m4 [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
                  rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16] }

# A kit PCell, made once per parameter set; its contacts and drawn extent are read back from its .mag.
# VI: contacts (viali) {x0 y0 x1 y1}; BB: extent of the drawn layers without wells; WL: wells.
proc cell {model args} {
  if {[info exists ::CELL($model,$args)]} { return $::CELL($model,$args) }
  set c [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
  load $c; save $c; load core
  set fp [open $c.mag]; set layer ""; set ::VI($c) {}; set ::WL($c) {}; set bb {1e9 1e9 -1e9 -1e9}
  foreach line [split [read $fp] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[lindex $line 0] ne "rect"} continue
    set r [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
    if {$layer eq "viali"} { lappend ::VI($c) $r }
    if {$layer in {nwell pwell}} { lappend ::WL($c) $r; continue }
    if {$layer eq "checkpaint"} continue
    lassign $r x0 y0 x1 y1; lassign $bb a0 b0 a1 b1
    set bb [list [expr {min($a0,$x0)}] [expr {min($b0,$y0)}] [expr {max($a1,$x1)}] [expr {max($b1,$y1)}]]
  }
  close $fp
  set ::BB($c) $bb
  return [set ::CELL($model,$args) $c]
}
set uopts {guard 0 topc 0 botc 1}
proc ucell {dev} { lassign $::D($dev) m w l; cell $m w $w l $l nf 1 {*}$::uopts }
# a rectangle of the cell's frame in the parent (orientation 0 or 270 about X Y)
proc xr {r X Y o} {
  lassign $r x0 y0 x1 y1
  if {$o == 270} { set r [list [- $X $y1] [+ $Y $x0] [- $X $y0] [+ $Y $x1]] } else { set r [list [+ $X $x0] [+ $Y $y0] [+ $X $x1] [+ $Y $y1]] }
  return $r
}
# size of a unit as drawn (width, height, and the offset of its frame's origin from its lower left corner)
proc usize {dev o} {
  lassign [xr $::BB([ucell $dev]) 0 0 $o] x0 y0 x1 y1
  set t [expr {[regexp {^(MD[0-7]|DV[TB])$} $dev] ? $::divtaph : 0}]     ;# the divider's n-tap below each unit
  list [- $x1 $x0] [expr {$y1 - $y0 + $t}] [- 0 $x0] [expr {$t - $y0}]
}
set divtaph 0.9; set divgap 1.2
# Pins of a placed unit, m1 rectangles in the parent: P(u,0) and P(u,1) the diffusion strips (0: left, right;
# 270: bottom, top), P(u,g) the gate contact strip.
proc pins {u c X Y o} {
  set st {}; set g ""
  foreach r $::VI($c) {
    lassign $r x0 y0 x1 y1
    if {$x1 - $x0 < 0.2 && $y1 - $y0 >= 0.25} { lappend st [list [- $x0 0.03] [- $y0 0.06] [+ $x1 0.03] [+ $y1 0.06]] } \
    else { set g [list [- $x0 0.06] [- $y0 0.03] [+ $x1 0.06] [+ $y1 0.03]] }
  }
  set st [lmap r $st { xr $r $X $Y $o }]
  set k [expr {$o == 270 ? 1 : 0}]
  set st [lsort -real -index $k $st]
  set ::P($u,0) [lindex $st 0]; set ::P($u,1) [lindex $st 1]; set ::P($u,g) [xr $g $X $Y $o]
}
proc cx {r} { expr {([lindex $r 0] + [lindex $r 2]) / 2.} }
proc cy {r} { expr {([lindex $r 1] + [lindex $r 3]) / 2.} }

# ---- unit orders from the unit counts (section 2)
proc units {dev {n ""}} { if {$n eq ""} { set n $::MU($dev) }; lrepeat $n $dev }
# ccarray DEVS ODD ROWS DUMMY: the input array. Places come in pairs point-symmetric about the centre; the pairs of
# one half, row by row, go to the devices in turn so that each has taken its share at every step (largest lag
# first); the odd pair of ODD takes the central pair. Returns the rows, bottom first, each with a dummy at its ends.
proc ccarray {devs odd nrow dummy} {
  set tot 0; foreach d $devs { incr tot $::MU($d) }
  set ncol [expr {$tot / $nrow}]
  if {$ncol * $nrow != $tot || $ncol % 2} { error "input array: $tot units do not fill $nrow rows of an even count" }
  set npair [expr {$tot / 2}]
  foreach d $devs { set need($d) [expr {$::MU($d) / 2}]; set got($d) 0 }
  # the central pair: one unit of each odd device
  set r [expr {$nrow / 2}]; set c [expr {$ncol / 2 - 1}]
  if {$nrow % 2 == 0} { error "input array: the central pair needs an odd number of rows" }
  set A($r,$c) [lindex $odd 0]; set A($r,[+ $c 1]) [lindex $odd 1]
  set slots {}
  for {set i 0} {$i < $nrow} {incr i} { for {set j 0} {$j < $ncol} {incr j} {
    if {$i * $ncol + $j >= ($nrow * $ncol) / 2} break
    if {$i == $r && $j == $c} continue
    lappend slots [list $i $j]
  } }
  set n [llength $slots]; set k 0
  foreach s $slots {
    incr k; set best ""; set lag -1e9
    foreach d $devs {
      set l [expr {double($need($d)) * $k / $n - $got($d)}]
      if {$got($d) < $need($d) && $l > $lag} { set lag $l; set best $d }
    }
    lassign $s i j; set A($i,$j) $best; set A([expr {$nrow - 1 - $i}],[expr {$ncol - 1 - $j}]) $best; incr got($best)
  }
  set rows {}
  for {set i 0} {$i < $nrow} {incr i} {
    set row $dummy; for {set j 0} {$j < $ncol} {incr j} { lappend row $A($i,$j) }; lappend row $dummy
    lappend rows $row
  }
  return $rows
}

# ---- the geometry, computed before anything is drawn (x of every unit, then channels, rows' y and risers)
# place ROWS: x of every item of every row, centred on x = 0. Items: unit names (u<row>_<i>), T, |.
proc pmos {dev} { string match pfet* [lindex $::D($dev) 0] }
proc place {} {
  global rows UX UO UDEV UROW TAPS
  set ri 0
  foreach row $rows {
    lassign $row o items gap
    set xs {}; set x 0; set prev ""
    foreach it $items {
      if {$it eq "|"} { set x [+ $x 1.0]; continue }
      if {$it eq "||"} { set x [+ $x 1.6]; continue }          ;# between n-wells of two nets (nwell.2a: 1.27 um)
      if {$it eq "T"} { set w 0.41 } else { lassign [usize $it $o] w }
      if {$prev ne ""} { set x [+ $x $gap] }
      # the divider's units each in its own well: 1.27 um between wells (their half widths, rw)
      if {$prev ne "" && [regexp {^(MD[0-7]|DV[TB])$} $it] && [regexp {^(MD[0-7]|DV[TB])$} $prev]} { set x [+ $x $::divgap] }
      lappend xs [list $it $x $w]; set x [+ $x $w]; set prev $it
    }
    set off [expr {-$x / 2.}]
    set i 0
    foreach e $xs {
      lassign $e it x w
      set u r${ri}_$i
      if {$it eq "T"} { lappend TAPS($ri) [list $u [expr {$x + $off + $w / 2.}]] } else {
        lassign [usize $it $o] - - ox; set UX($u) [expr {$x + $off + $ox}]; set UO($u) $o; set UDEV($u) $it; set UROW($u) $ri
      }
      incr i
    }
    set ::RW($ri) [expr {-2 * $off}]
    incr ri
  }
}
# the nets of a unit's strips (0: left or bottom, 1: right or top) and its gate
proc strnets {dev o} {
  if {$o == 270 && [dict exists $::top $dev] && [dict get $::top $dev] eq "s"} { return [list $::N($dev,d) $::N($dev,s)] }
  list $::N($dev,s) $::N($dev,d)
}
# exits: every pin that leaves its unit for a track, {net x0 x1 yedge dir row unit} (y from the row's base)
proc exits {} {
  global UX UO UDEV UROW P EX
  set EX {}
  foreach u [lsort -dictionary [array names UX]] {
    set dev $UDEV($u); set o $UO($u); set c [ucell $dev]
    lassign [usize $dev $o] - - - oy
    pins $u $c $UX($u) $oy $o
    if {[regexp {^(MD[0-7]|DV[TB])$} $dev]} { set P($u,0) [divtap $u] }
    lassign [strnets $dev $o] n0 n1
    set j [expr {[dict exists $::joins $dev] ? [dict get $::joins $dev] : ""}]
    set ts {0 1 g}
    if {$j in {gd gs}} { set ts {0 1} }
    if {$o == 270 && $dev ni $::gatestub} { set ts [lsearch -all -inline -not $ts g] }
    if {$j eq "all"} { set ts 0 }
    if {[dict exists $::exits $dev]} { set ts [dict get $::exits $dev] }
    if {$dev in $::noexit} { set ts {} }
    foreach t $ts {
      set r $P($u,$t); lassign $r x0 y0 x1 y1
      set net [expr {$t eq "g" ? $::N($dev,g) : ($t == 0 ? $n0 : $n1)}]
      if {$net in $::local} continue
      set up [expr {$t eq "g" ? $o == 270 && $dev in $::gateup : $o == 0 || $t == 1}]
      if {$t eq "g" || $o == 270} { set xm [cx $r]; set x0 [- $xm 0.115]; set x1 [+ $xm 0.115] }
      lappend EX [list $net $x0 $x1 [expr {$up ? $y1 : $y0}] [expr {$up ? "u" : "d"}] $UROW($u) $u]
    }
  }
  # taps: p-tap (VSS) in NMOS rows, n-tap (VSTO) by PMOS units; 0: up, 270: down
  foreach ri [array names ::TAPS] {
    lassign [lindex $::rows $ri] o items
    foreach e $::TAPS($ri) {
      lassign $e u x
      set net [tapnet $ri $u]
      lappend EX [list $net [- $x 0.115] [+ $x 0.115] [expr {$o == 0 ? $::tap0h + $::tap0y - 0.06 : 0.06}] [expr {$o == 0 ? "u" : "d"}] $ri $u]
    }
  }
}
# the net of a tap: VSTO if the nearest unit in its row is a PMOS
proc tapnet {ri u} {
  set x [lindex [lsearch -inline -index 0 $::TAPS($ri) $u] 1]; set best ""; set d 1e9
  foreach v [array names ::UROW] { if {$::UROW($v) != $ri} continue
    if {abs($::UX($v) - $x) < $d} { set d [expr {abs($::UX($v) - $x)}]; set best $v } }
  expr {[pmos $::UDEV($best)] ? "VSTO" : "VSS"}
}
set tap0h 1.0; set tap0y 0.0
# a divider unit's n-tap below its source strip (the body is the source): its m1, joined to the strip
proc divtap {u} {
  lassign $::P($u,0) bx0 by0 bx1 by1; set x [cx $::P($u,0)]
  set t1 [- $by0 0.36]; set t0 [- $t1 0.35]
  list [- $x 0.36] [+ $t0 0.06] [+ $x 0.36] $by1
}

# ---- channels, rows' heights and risers. Channel c lies under row c (the last one over the top row). A net's pins
# from the row below take tracks at the bottom of the channel, pins from the row above at the top, nets with both
# between them; nets whose spans do not meet share a height (left-edge order). Each net on tracks in two or more
# channels gets one riser (m3) through all of them, at the free place nearest the middle of its pins; a MIM's
# tails reach the channel under it. Riser places lengthen tracks, so this runs until nothing moves.
proc rowheight {ri} {
  lassign [lindex $::rows $ri] o; set h 0
  foreach u [array names ::UROW] { if {$::UROW($u) == $ri} { set h [expr {max($h, [lindex [usize $::UDEV($u) $o] 1])}] } }
  if {$o == 0} { set h [expr {max($h, $::tap0y + $::tap0h)}] }
  return $h
}
proc chanof {e} { lassign $e net x0 x1 y dir ri; expr {$dir eq "u" ? $ri + 1 : $ri} }
proc tracks {} {
  global EX XP TR CHN NCH
  array unset TR; array unset CHN
  for {set c 0} {$c < $NCH} {incr c} {
    set lo {}; set hi {}; array unset sp
    foreach e $EX {
      if {[chanof $e] != $c} continue
      lassign $e net x0 x1 y dir
      if {$dir eq "u"} { if {$net ni $lo} { lappend lo $net } } else { set net $net^; if {$net ni $hi} { lappend hi $net } }
      if {[info exists sp($net)]} { lassign $sp($net) a b; set sp($net) [list [expr {min($a,$x0)}] [expr {max($b,$x1)}]] } else { set sp($net) [list $x0 $x1] }
    }
    foreach key [array names XP $c,*] {
      set net [lindex [split $key ,] 1]
      set ks [lmap k [list $net $net^] { expr {$k in $lo || $k in $hi ? $k : [continue]} }]
      if {$ks eq ""} { set ks $net^; lappend hi $net^ }
      foreach k $ks { foreach x $XP($key) {
        if {[info exists sp($k)]} { lassign $sp($k) a b; set sp($k) [list [expr {min($a,$x-0.2)}] [expr {max($b,$x+0.2)}]] } else { set sp($k) [list [- $x 0.2] [+ $x 0.2]] }
      } }
    }
    # a net with pins from both rows takes one track, between the two groups
    set mid {}
    foreach n $lo { if {"$n^" in $hi && ![info exists ::NOMERGE($c,$n)]} { lappend mid $n
      lassign $sp($n) a b; lassign $sp($n^) a2 b2; set sp($n) [list [expr {min($a,$a2)}] [expr {max($b,$b2)}]] } }
    set lo [lmap n $lo { expr {$n in $mid ? [continue] : $n} }]
    set hi [lmap n $hi { expr {[tnet $n] in $mid ? [continue] : $n} }]
    set t 0
    foreach grp [list $lo $mid $hi] {
      set ends {}
      foreach net [lsort -command [list spancmp [array get sp]] $grp] {
        lassign $sp($net) a b; set k -1
        set uns [expr {[info exists ::UNSHARE($c,$net)] || [info exists ::UNSHARE($c,$net^)]}]
        if {!$uns} {
          for {set i 0} {$i < [llength $ends]} {incr i} { if {[lindex $ends $i] ne "x" && [lindex $ends $i] + 0.6 < $a} { set k $i; break } }
        }
        if {$k < 0} { lappend ends $b; set k [expr {[llength $ends] - 1}] } else { lset ends $k $b }
        set TR($c,$net) [+ $t $k]; set ::SPAN($c,$net) $sp($net)
        if {$net in $mid} { set TR($c,$net^) [+ $t $k]; set ::SPAN($c,$net^) $sp($net) }
        if {$uns} { lset ends $k x }
      }
      incr t [llength $ends]
    }
    set CHN($c) $t
  }
}
# a track's net (hi tracks, for pins from the row above, end in ^)
proc tnet {k} { string trimright $k ^ }
proc spancmp {spl a b} { array set sp $spl; expr {[lindex $sp($a) 0] < [lindex $sp($b) 0] ? -1 : 1} }
# y of every channel's tracks and every row's base
proc levels {} {
  global CHN NCH CY0 RB TY TR
  set y 0
  for {set c 0} {$c < $NCH} {incr c} {
    set CY0($c) $y
    if {$CHN($c) == 0} { set y [+ $y 0.8] } else { set y [expr {$y + $::mlo + ($CHN($c) - 1) * $::pitch + $::mhi}] }
    if {$c < $NCH - 1} { set RB($c) $y; set y [+ $y [rowheight $c]] }
  }
  set ::YTOP $y
  foreach key [array names TR] { lassign [split $key ,] c; set TY($key) [expr {$CY0($c) + $::mlo + $TR($key) * $::pitch}] }
}
set mlo 0.35; set mhi 0.35
# a MIM cell's capm, m3 plate, top-plate m4 and bottom-contact m4 boxes (in the cell)
proc capcell {w} {
  if {[info exists ::CAPC($w)]} { return $::CAPC($w) }
  set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
  load $c; save $c; load core
  set fp [open $c.mag]; set layer ""; set b(mimcap) {}; set b(metal3) {}; set b(metal4) {}
  foreach line [split [read $fp] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[lindex $line 0] ne "rect" || ![info exists b($layer)]} continue
    lappend b($layer) [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
  }
  close $fp
  set capm [bbox $b(mimcap)]; set m3 [bbox $b(metal3)]
  set bm [bbox [lmap r $b(metal4) { expr {[lindex $r 0] >= [lindex $capm 2] ? $r : [continue]} }]]
  set ::CAPG($c) [list $capm $m3 $bm]
  return [set ::CAPC($w) $c]
}
proc bbox {rs} {
  set bb {1e9 1e9 -1e9 -1e9}
  foreach r $rs { lassign $r x0 y0 x1 y1; lassign $bb a0 b0 a1 b1
    set bb [list [expr {min($a0,$x0)}] [expr {min($b0,$y0)}] [expr {max($a1,$x1)}] [expr {max($b1,$y1)}]] }
  return $bb
}
# caps' places (capm's lower left corner at X, RB(row) + DY), keep-outs and tails: CAPX(n) {cell X Y}; KO keep-outs
# for m3 of other nets (capm + 1.34 um, capm.11); TAIL {net x yland cap} for each plate
proc capgeo {} {
  global capplace CP RB KO TAILS CAPX
  set KO {}; set TAILS {}
  foreach {n ri dx dy} $capplace {
    lassign $CP($n) w nt nb; set c [capcell $w]; lassign $::CAPG($c) capm m3 bm
    set X [- $dx [lindex $capm 0]]; set Y [expr {$RB($ri) + $dy - [lindex $capm 1]}]
    set CAPX($n) [list $c $X $Y]
    lassign $capm a0 b0 a1 b1
    # capm.11 (1.34 um from other nets' m3) and m3.3d (0.4 um from the wide plate, which reaches 1.66 um past capm's right)
    lappend KO [list [expr {$X + $a0 - 1.34}] [expr {$Y + $b0 - 1.34}] [expr {$X + max($a1 + 1.34, [lindex $m3 2] + 0.4)}] [expr {$Y + $b1 + 1.34}] $n]
    set yl [expr {$Y + $b0 - 1.34 - 0.25}]
    lappend TAILS [list $nt [expr {$X + $a0 + 0.5}] $yl $n t] [list $nb [expr {$X + ([lindex $bm 0] + [lindex $bm 2]) / 2.}] $yl $n b]
  }
}
# the channel just under Y (its top track under Y), for a tail
proc chanunder {y} {
  set best -1
  for {set c 0} {$c < $::NCH} {incr c} { if {$::CY0($c) + 0.3 < $y} { set best $c } }
  if {$best < 0} { lappend ::TAILBAD "no channel under y = [f $y]"; set best 0 }
  return $best
}
# m3 on [x, a..b] free of other nets' risers and of the MIMs' keep-outs?
proc free3 {net x a b} {
  foreach r $::RS { lassign $r n x2 a2 b2
    if {($n ne $net || abs($x2 - $x) > 0.001) && abs($x2 - $x) < $::rpitch && $a < $b2 + 0.5 && $b > $a2 - 0.5} { return 0 } }
  foreach k $::KO { lassign $k x0 y0 x1 y1
    if {$x + 0.17 > $x0 && $x - 0.17 < $x1 && $b + 0.2 > $y0 && $a - 0.2 < $y1} { return 0 } }
  if {abs($x) > $::XMAX} { return 0 }
  return 1
}
# pairs of m1 stubs of two nets that would meet (a pin below and a pin above reaching one another's middle tracks):
# the channel and net of each, which then keep a track per side (NOMERGE)
proc stubclash {} {
  global EX TY RB
  set ST {}; set out {}
  foreach e $EX {
    lassign $e net x0 x1 ye dir ri
    set c [chanof $e]; set k [expr {$dir eq "u" ? $net : "$net^"}]
    if {![info exists TY($c,$k)]} continue
    set yt $TY($c,$k); set ye [+ $RB($ri) $ye]
    set a [expr {min($ye,$yt)}]; set b [expr {max($ye,$yt)}]
    foreach s $ST { lassign $s n2 c2 p0 p1 q0 q1
      if {$n2 ne $net && $c2 == $c && $x0 - 0.015 < $p1 + 0.155 && $x1 + 0.015 > $p0 - 0.155 && $a - 0.455 < $q1 && $b + 0.455 > $q0} {
        lappend out $c,$net $c,$n2 } }
    lappend ST [list $net $c $x0 $x1 $a $b]
  }
  return $out
}
proc risers {} {
  global RS TR TY XP EX TAILS
  set RS {}; array unset XP; set ::TAILBAD {}
  # tails first: their places are fixed by the MIMs
  foreach t $TAILS {
    lassign $t net x yl n
    set c [chanunder $yl]
    if {[info exists TY($c,$net^)]} { set yt $TY($c,$net^) } elseif {[info exists TY($c,$net)]} { set yt $TY($c,$net) } else { set yt [expr {$::CY0($c) + $::mlo}] }
    # (an early pass's rows may still move: the clash is an error once the channels have settled)
    if {![free3 $net $x $yt $yl]} { lappend ::TAILBAD "$n ($net) at x = [f $x]" }
    lappend RS [list $net $x $yt $yl]; lappend XP($c,$net) $x
  }
  # one riser a net, through every channel where it has a track
  set nets {}; foreach key [array names TR] { lassign [split $key ,] c k; set net [tnet $k]; lappend ch($net) $c; lappend tk($net) $key; if {$net ni $nets} { lappend nets $net } }
  foreach net [lsort $nets] {
    if {[llength [lsort -unique $ch($net)]] < 2} continue
    set ys [lmap k $tk($net) { set TY($k) }]
    set a [tcl::mathfunc::min {*}$ys]; set b [tcl::mathfunc::max {*}$ys]
    set xs {}; foreach e $EX { if {[lindex $e 0] eq $net} { lappend xs [expr {([lindex $e 1] + [lindex $e 2]) / 2.}] } }
    set xs [lsort -real $xs]; set xm [lindex $xs [expr {[llength $xs] / 2}]]
    if {[info exists ::RPREF($net)]} { set xm $::RPREF($net) }
    set xm [expr {round($xm / 0.05) * 0.05}]
    # the last pass's place while it is still free (so that the loop settles), else the free place nearest xm
    if {[info exists ::RPREV($net)] && [free3 $net $::RPREV($net) $a $b]} { set xt $::RPREV($net); set k 0 } else {
      for {set k 0} {$k < 600} {incr k} {
        set xt [expr {$xm + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $::rpitch / 2.}]
        if {[free3 $net $xt $a $b]} break
      }
    }
    if {$k == 600} { lappend ::TAILBAD "no place for the riser of $net (y [f $a] to [f $b])"; set xt $xm }
    set ::RPREV($net) $xt
    lappend RS [list $net $xt $a $b]
    foreach c [lsort -unique $ch($net)] { lappend XP($c,$net) $xt }
  }
}

# ---- drawing the rows: units, taps, wells, joins, gate bars, bridges, the divider's chain
proc tap {type x y0 y1} {
  set t [expr {$type eq "p" ? {psd psc} : {nsd nsc}}]
  rect [lindex $t 0] [- $x 0.205] $y0 [+ $x 0.205] $y1
  rect [lindex $t 1] [- $x 0.085] [+ $y0 0.12] [+ $x 0.085] [- $y1 0.12]
  rect li [- $x 0.085] [+ $y0 0.04] [+ $x 0.085] [- $y1 0.04]
  rect viali [- $x 0.085] [+ $y0 0.12] [+ $x 0.085] [- $y1 0.12]
  rect m1 [- $x 0.115] [+ $y0 0.06] [+ $x 0.115] [- $y1 0.06]
}
proc ujoin {u kind} {
  global P UO
  lassign $P($u,g) gx0 gy0 gx1 gy1
  set dev $::UDEV($u); lassign [strnets $dev $UO($u)] n0 n1
  if {$kind eq "all"} { ujoin $u g0; ujoin $u g1; return }
  if {$kind in {gd gs}} { set net $::N($dev,[string index $kind 1]); set kind g[expr {$net eq $n1 ? 1 : 0}] }
  set k [string index $kind 1]; lassign $P($u,$k) sx0 sy0 sx1 sy1
  if {$UO($u) == 0} {
    if {$k == 1} { rect m1 [- $gx1 0.1] $gy0 $sx1 [+ $sy0 0.1] } else { rect m1 $sx0 $gy0 [+ $gx0 0.1] [+ $sy0 0.1] }
  } else {
    if {$k == 1} { rect m1 [- $sx1 0.1] [- $gy1 0.1] $gx1 $sy1 } else { rect m1 [- $sx1 0.1] $sy0 $gx1 [+ $gy0 0.1] }
  }
}
proc drawrows {} {
  global rows UX UO UDEV UROW RB P
  set ri 0
  foreach row $rows {
    lassign $row o items
    set us {}; foreach u [array names UROW] { if {$UROW($u) == $ri} { lappend us $u } }
    set us [lsort -command {apply {{a b} { expr {$::UX($a) < $::UX($b) ? -1 : 1} }}} $us]
    set h [rowheight $ri]
    foreach u $us {
      set dev $UDEV($u); set c [ucell $dev]; lassign [usize $dev $o] - - - oy
      set X $UX($u); set Y [+ $RB($ri) $oy]
      box values [f $X]um [f $Y]um [f $X]um [f $Y]um
      if {$o == 0} { getcell $c child 0 0 parent [f $X]um [f $Y]um } else { getcell $c $o child 0 0 parent [f $X]um [f $Y]um }
      identify $u
      pins $u $c $X $Y $o
      if {[dict exists $::joins $dev]} { ujoin $u [dict get $::joins $dev] }
      if {[regexp {^(MD[0-7]|DV[TB])$} $dev]} {
        # the divider's own well and n-tap under the source strip, joined to it
        lassign $P($u,0) bx0 by0 bx1 by1; set x [cx $P($u,0)]
        lassign [bbox [lmap r $::WL($c) { xr $r $X $Y $o }]] wx0 wy0 wx1 wy1
        set t1 [- $by0 0.36]; set t0 [- $t1 0.35]
        rect nwell $wx0 [- $t0 0.18] $wx1 $wy1
        rect nsd [- $x 0.6] $t0 [+ $x 0.6] $t1; rect nsc [- $x 0.4] [+ $t0 0.09] [+ $x 0.4] [- $t1 0.09]
        rect li [- $x 0.48] [+ $t0 0.05] [+ $x 0.48] [- $t1 0.05]; rect viali [- $x 0.3] [+ $t0 0.09] [+ $x 0.3] [- $t1 0.09]
        rect m1 [- $x 0.36] [+ $t0 0.06] [+ $x 0.36] $by1
      }
    }
    # taps
    if {[info exists ::TAPS($ri)]} {
      foreach e $::TAPS($ri) {
        lassign $e u x; set t [expr {[tapnet $ri $u] eq "VSTO" ? "n" : "p"}]
        if {$o == 0} { tap $t $x [+ $RB($ri) $::tap0y] [expr {$RB($ri) + $::tap0y + $::tap0h}] } else { tap $t $x $RB($ri) [+ $RB($ri) $h] }
        set TX($u) $x
      }
    }
    # n-wells: each run of PMOS units (not the divider's) with the taps beside them
    set run {}; set all [concat $us [lmap e [expr {[info exists ::TAPS($ri)] ? $::TAPS($ri) : {}}] {lindex $e 0}]]
    set all [lsort -command {apply {{a b} { upvar TX TX; set xa [expr {[info exists ::UX($a)] ? $::UX($a) : $TX($a)}]
      set xb [expr {[info exists ::UX($b)] ? $::UX($b) : $TX($b)}]; expr {$xa < $xb ? -1 : 1} }}} $all]
    lappend all END
    foreach u $all {
      set isp [expr {$u ne "END" && ([info exists TX($u)] ? [tapnet $ri $u] eq "VSTO" : ([pmos $UDEV($u)] && ![regexp {^(MD[0-7]|DV[TB])$} $UDEV($u)]))}]
      if {$isp} { lappend run $u; continue }
      if {$run ne ""} {
        set rs {}
        foreach v $run {
          if {[info exists TX($v)]} { set t0 [expr {$o == 0 ? $RB($ri) + $::tap0y : $RB($ri)}]; set t1 [expr {$o == 0 ? $t0 + $::tap0h : $RB($ri) + $h}]
            lappend rs [list [- $TX($v) 0.41] [- $t0 0.2] [+ $TX($v) 0.41] [+ $t1 0.2]] } else {
            set c [ucell $UDEV($v)]; lassign [usize $UDEV($v) $o] - - - oy
            foreach r $::WL($c) { lappend rs [xr $r $UX($v) [+ $RB($ri) $oy] $o] } }
        }
        lassign [bbox $rs] a0 b0 a1 b1; rect nwell $a0 $b0 $a1 $b1
        set run {}
      }
    }
    # turned rows: gate bars, bridges of local nets, the divider's chain
    if {$o == 270} {
      set prev ""; set run {}
      foreach u [concat $us END] {
        set g [expr {$u eq "END" || [dict exists $::joins $UDEV($u)] && [dict get $::joins $UDEV($u)] eq "all" ? "" : $::N($UDEV($u),g)}]
        if {$run ne "" && ($g eq "" || $g ne $::N($UDEV([lindex $run 0]),g))} {
          if {[llength $run] > 1} {
            set yb [cy $P([lindex $run 0],g)]
            rect m2 [- [cx $P([lindex $run 0],g)] 0.13] [- $yb 0.1] [+ [cx $P([lindex $run end],g)] 0.13] [+ $yb 0.1]
            foreach v $run { via1 [cx $P($v,g)] $yb }
          }
          set run {}
        }
        if {$g ne ""} { lappend run $u }
      }
      for {set i 0} {$i < [llength $us] - 1} {incr i} {
        set a [lindex $us $i]; set b [lindex $us [+ $i 1]]
        lassign [strnets $UDEV($a) $o] a0 a1; lassign [strnets $UDEV($b) $o] b0 b1
        lassign $P($a,g) gx0 gy0 gx1 gy1
        if {$a1 eq $b1 && $a1 in $::local} {
          lassign $P($a,1) p0 q0 p1 q1; lassign $P($b,1) r0 s0 r1 s1
          set y0 [expr {max($gy1 + 0.14, $q0)}]; set y1 [expr {max($y0 + 0.26, $q1)}]
          rect m1 $p0 $y0 $r1 $y1; rect m1 $p0 $q0 $p1 $y1; rect m1 $r0 $s0 $r1 $y1
        }
        if {$a0 eq $b0 && $a0 in $::local} {
          lassign $P($a,0) p0 q0 p1 q1; lassign $P($b,0) r0 s0 r1 s1
          set y1 [expr {min($gy0 - 0.14, $q1)}]; set y0 [expr {min($y1 - 0.26, $q0)}]
          rect m1 $p0 $y0 $r1 $y1; rect m1 $p0 $y0 $p1 $q1; rect m1 $r0 $y0 $r1 $s1
        }
        if {[regexp {^(MD[0-7]|DV[TB])$} $UDEV($a)] && [regexp {^(MD[0-7]|DV[TB])$} $UDEV($b)] && $a1 eq $b0} {
          # chain: a's top strip to b's bottom strip, m2 through the gap between the wells
          set xa [- [cx $P($a,1)] 0.2]; set ya [cy $P($a,1)]; set xb [- [cx $P($b,0)] 0.2]; set yb [cy $P($b,0)]
          set g [expr {($UX($a) + $UX($b)) / 2.}]
          via1 $xa $ya; via1 $xb $yb
          rect m2 [- $xa 0.1] [- $ya 0.1] [+ $g 0.1] [+ $ya 0.1]; rect m2 [- $g 0.1] [- $yb 0.1] [+ $g 0.1] [+ $ya 0.1]
          rect m2 [- $g 0.1] [- $yb 0.1] [+ $xb 0.1] [+ $yb 0.1]
        }
      }
    }
    incr ri
  }
}

# ---- drawing the wiring: stubs (m1, a via1 on the track), tracks (m2), risers (m3, a via2 on each of the net's
# tracks), the MIMs and their tails (m4 to a via3 on the riser)
proc drawwires {} {
  global EX TY RB RS XP TAILS CAPX CP XS
  set ST {}; set VS {}
  foreach e $EX {
    lassign $e net x0 x1 ye dir ri u
    set c [chanof $e]; set k [expr {$dir eq "u" ? $net : "$net^"}]; set yt $TY($c,$k); set ye [+ $RB($ri) $ye]
    set a [expr {min($ye,$yt)}]; set b [expr {max($ye,$yt)}]
    foreach s $ST { lassign $s n2 c2 p0 p1 q0 q1
      if {$n2 ne $net && $c2 == $c && $x0 - 0.015 < $p1 + 0.155 && $x1 + 0.015 > $p0 - 0.155 && $a - 0.455 < $q1 && $b + 0.455 > $q0} {
        error "m1 stubs of $net ($u) and $n2 meet in channel $c at x = [f $x0] um: change a track order or a pin" } }
    lappend ST [list $net $c $x0 $x1 $a $b]
    rect m1 $x0 $a $x1 $b
    # a stub of the same net landing beside another's via (a pin from each side on one track): one via, an m1 bar
    set xv [expr {($x0 + $x1) / 2.}]; set near ""
    foreach v $VS { lassign $v n2 y2 x2; if {$n2 eq $net && abs($y2 - $yt) < 1e-6 && abs($x2 - $xv) < 0.6} { set near $x2 } }
    if {$near eq ""} { via1 $xv $yt; lappend VS [list $net $yt $xv] } else {
      rect m1 [expr {min($near, $xv) - 0.13}] [- $yt 0.16] [expr {max($near, $xv) + 0.13}] [+ $yt 0.16] }
    lappend XS($c,$k) [expr {($x0 + $x1) / 2.}]
  }
  foreach key [array names XP] { lassign [split $key ,] c net
    foreach k [list $net $net^] { if {[info exists TY($c,$k)]} { foreach x $XP($key) { lappend XS($c,$k) $x } } } }
  foreach key [array names XS] {
    lassign [split $key ,] c k; set n [tnet $k]
    if {$k eq $n && [info exists XS($c,$n^)] && $TY($c,$n^) == $TY($key)} { lappend XS($c,$n^) {*}$XS($key); continue }
  }
  foreach key [array names XS] {
    lassign [split $key ,] c k; set n [tnet $k]
    if {$k eq $n && [info exists XS($c,$n^)] && $TY($c,$n^) == $TY($key)} continue   ;# drawn with its other key
    set xs [lsort -real $XS($key)]; set y $TY($key)
    set x0 [lindex $xs 0]; set x1 [lindex $xs end]; if {$x1 - $x0 < 0.6} { set x1 [+ $x0 0.6] }
    rect m2 [- $x0 0.185] [- $y 0.14] [+ $x1 0.185] [+ $y 0.14]
  }
  foreach r $RS {
    lassign $r net x a b
    if {$a > $b} { lassign [list $b $a] a b }
    rect m3 [- $x 0.165] [expr {min($a - 0.165, $b - 0.6)}] [+ $x 0.165] [+ $b 0.165]   ;# 0.24 um2 at least (m3.6)
    foreach key [array names TY] { if {[tnet [lindex [split $key ,] 1]] eq $net && $TY($key) >= $a - 1e-6 && $TY($key) <= $b + 1e-6} { via2 $x $TY($key) } }
  }
  foreach t $TAILS {
    lassign $t net x yl n k
    lassign $CAPX($n) c X Y; lassign $::CAPG($c) capm m3 bm
    via3 $x $yl
    set ytop [expr {$k eq "t" ? $Y + [lindex $capm 1] + 0.5 : $Y + [lindex $bm 1] + 0.5}]
    rect m4 [- $x 0.165] $yl [+ $x 0.165] $ytop
  }
}
proc drawcaps {} {
  foreach n [array names ::CAPX] {
    lassign $::CAPX($n) c X Y
    box values [f $X]um [f $Y]um [f $X]um [f $Y]um
    getcell $c child 0 0 parent [f $X]um [f $Y]um
    identify $n
  }
}

# ================================================================ 6. Drawing
# ---- unit orders (section 2), the rows, and a check that every device is drawn with its m units
set ccr [ccarray $cc_devs $cc_odd $cc_rows $cc_dummy]
# p-taps at the ends and at a quarter, half and three quarters of each array row (symmetric, 15 um latch-up rule)
proc cctaps {row} { set n [llength $row]; set q [expr {$n / 4}]
  concat T [lrange $row 0 [- $q 1]] T [lrange $row $q [- [* 2 $q] 1]] T [lrange $row [* 2 $q] [- [* 3 $q] 1]] T [lrange $row [* 3 $q] end] T }
proc * {a b} { expr {$a * $b} }
set vref DN; foreach cell $vref_cells { lassign $cell r l; lappend vref $r $l $l $r }; lappend vref DN
set vref [linsert $vref 9 T]                       ;# a p-tap between cells 2 and 3 (LU.2: 15 um)
set rows [list \
  [list 270 [concat $divider || T $feed T] 0.35] \
  [list 0 [concat T $vref T | T MBR MBR NBVL MSUN MBBN MSU T] 0.3] \
  [list 270 [concat T $sinks T || T MSW MSUP MBBP T || T $w2l4 T] 0.35] \
  [list 270 [concat T $detsmall_1 T | T $pmos_small T | T $detsmall_2 T] 0.35] \
  [list 0 [cctaps [lindex $ccr 0]] 0.3] \
  [list 0 [cctaps [lindex $ccr 1]] 0.3] \
  [list 0 [cctaps [lindex $ccr 2]] 0.3] \
  [list 270 [concat T $rchain T | T $loads_1 T $loads_2 T] 0.35] \
]
set NCH [+ [llength $rows] 1]
set drawn {}; foreach r $rows { lappend drawn {*}[lindex $r 1] }
foreach {n m w l mult d g s b} $devices {
  if {$d eq $g && $g eq $s && $s eq $b} continue                        ;# a dummy
  set k [llength [lsearch -all -exact $drawn $n]]
  if {$k != $mult} { error "$n is drawn with $k units, the table has m = $mult" }
}

file delete -force core.mag                        ;# this script's own output: always drawn afresh
load core
snap internal
place
set XMAX 0; foreach k [array names RW] { set XMAX [expr {max($XMAX, $RW($k) / 2.)}] }
foreach k [lsort -integer [array names RW]] { puts "row $k: [f $RW($k)] um wide" }
exits
array set XP {}
for {set it 0} {$it < 12} {incr it} {
  tracks; levels; capgeo; risers
  set old [lsort -stride 2 [array get TR]]; tracks
  # shared heights that the risers' places made meet: each its own track from now on
  set moved 0
  foreach c [lsort -integer [array names CHN]] {
    set byk {}; foreach key [array names TR $c,*] { dict lappend byk $TR($key) [lindex [split $key ,] 1] }
    dict for {k ns} $byk { if {[llength $ns] < 2} continue
      foreach a $ns { foreach b $ns { if {[tnet $a] ne [tnet $b] && ![info exists UNSHARE($c,$b)]} {
        lassign $SPAN($c,$a) a0 a1; lassign $SPAN($c,$b) b0 b1
        if {$a0 < $b1 + 0.6 && $b0 < $a1 + 0.6} { set UNSHARE($c,$b) 1; set moved 1 } } } } }
  }
  # stubs that the shared middle tracks made meet: those nets keep a track per side from now on
  levels
  foreach cn [stubclash] { if {![info exists NOMERGE($cn)]} { set NOMERGE($cn) 1; set moved 1 } }
  if {!$moved && $old eq [lsort -stride 2 [array get TR]]} break
  if {[info exists ::env(CORE_DEBUG)]} { puts "pass $it: [join [lmap c [lsort -integer [array names CHN]] { set CHN($c) }] { }] tracks; [array size UNSHARE] unshared; risers [lmap r $RS { format %s@%.2f [lindex $r 0] [lindex $r 1] }]" }
}
if {$it == 12} { error "channels and risers did not settle" }
if {$TAILBAD ne ""} { error "risers: [join $TAILBAD {, }]" }
levels; capgeo
puts "channels settled after [+ $it 1] passes: [join [lmap c [lsort -integer [array names CHN]] { set CHN($c) }] { }] tracks"
if {[info exists ::env(CORE_DEBUG)]} { foreach r $RS { puts "riser [lindex $r 0] x [f [lindex $r 1]] y [f [lindex $r 2]]..[f [lindex $r 3]]" } }
foreach k [lsort -integer [array names RB]] { puts "row $k: base [f $RB($k)] height [f [rowheight $k]] width [f $RW($k)]" }
drawrows
drawwires
drawcaps

# ---- ports: labels on a track of their net (m2), in the schematic's order
set pi 1
foreach net $ports {
  set key [lindex [lsort -dictionary [concat [array names TY *,$net] [array names TY *,$net^]]] 0]
  if {$key eq ""} { error "port $net has no track" }
  set xs [lsort -real $XS($key)]
  set x [expr {[llength $xs] > 1 && [lindex $xs 1] - [lindex $xs 0] < 0.7 ? ([lindex $xs 0] + [lindex $xs 1]) / 2. : [lindex $xs 0] + 0.35}]
  box values [f $x]um [f $TY($key)]um [f $x]um [f $TY($key)]um
  label $net c metal2
  port make $pi
  incr pi
}

select top cell
puts "core: [join [lmap v [box values] { f [expr {$v / 200.}] }] { }] um"
save core
gds write core.gds
if {[info exists ::env(CORE_DRC)]} {
  drc style drc(full); drc check; drc catchup
  puts "DRC count: [drc list count total]"
  foreach w [drc listall why] { puts "DRC $w" }
}
quit -noprompt
