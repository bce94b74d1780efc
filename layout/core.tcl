# narkick core (D1, D2, the divider rsel and the shared reference dref) as one cell, drawn from the kit's device
# cells (sky130:: PCells). Run in build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl
# Writes core.mag (the device cells' .mag beside it) and core.gds. Ports: VSTO VSS STRAP DET1 DET2.
#
# Floorplan, bottom to top: MIM row (CD0-CD7 under their divider PMOS, CO of D1 left, of D2 right) | channel D |
# divider row (rsel, MSW) | channel C | row A (matched NMOS of dref and the detectors' cascodes, p-well in deep
# n-well, body S) | channels B, G | row B (matched PMOS on PM, n-well on VSTO) | channel E | logic row (D1 left of
# the centre line, dref's bias devices and the tail MZT in the middle, D2 right, mirrored) | channel F | CB and CX.
# Layers: m1 inside the device groups, m2 vertical stubs from pins to tracks (and the shields under the upper MIMs),
# m3 horizontal tracks in the channels, m4 risers between channels (over the rows, each near its net's pins, D2's
# at the mirror image of D1's) and the stubs from the MIM plates to channels D and F. Sections 1 to 4 hold the
# design; 5 and 6 only draw it.
# A change of sizes (m, W, L) is a change of section 1 alone: the matched rows' unit orders are built from the unit
# counts, and the rows, rings, channels and risers follow (the script stops if a device is drawn with other than m
# units, or if two m2 stubs or m4 wires of different nets would meet).

# ================================================================ 1. Devices (build/netlist/core.spice)
# name  model           W/finger L     m   d     g     s     b      one line per schematic device (m units of one
# finger each), plus the dummies (every terminal on one net). Nets of D1 end in 1, of D2 in 2 (det1/det2's Z, H,
# Y, YB, DET); N1-N7 are rsel's divider nodes; K, S, C, PM are dref's.
set devices {
  MD0   pfet_01v8_lvt   1     8     1   N1    N1    VSTO  VSTO
  MD1   pfet_01v8_lvt   1     8     1   N2    N2    N1    N1
  MD2   pfet_01v8_lvt   1     8     1   N3    N3    N2    N2
  MD3   pfet_01v8_lvt   1     8     1   N4    N4    N3    N3
  MD4   pfet_01v8_lvt   1     8     1   N5    N5    N4    N4
  MD5   pfet_01v8_lvt   1     8     1   N6    N6    N5    N5
  MD6   pfet_01v8_lvt   1     8     1   N7    N7    N6    N6
  MD7   pfet_01v8_lvt   1     8     1   VSS   VSS   N7    N7
  DR    pfet_01v8_lvt   1     8     2   VSTO  VSTO  VSTO  VSTO
  MSW   pfet_01v8       0.42  0.5   1   N2    STRAP VSTO  VSTO
  MBR   nfet_01v8       0.42  0.5   1   K     K     VSS   VSS
  MZK   nfet_01v8_lvt   1     1     4   VSTO  K     K     VSS
  MTR   nfet_01v8       0.42  0.5   4   S     K     VSS   VSS
  MZT   nfet_01v8_lvt   0.42  1     1   S     N6    VSS   VSS
  MP2   nfet_01v8_lvt   1     1     5   PM    N6    S     S
  MS1   nfet_01v8       1     1     6   C     N5    S     S
  MK0   nfet_01v8       0.42  1     3   VSTO  N4    C     S
  MK1   nfet_01v8       0.42  1     2   Z1    N4    C     S
  MK2   nfet_01v8       0.42  1     1   Z2    N4    C     S
  DA    nfet_01v8_lvt   1     1     2   S     S     S     S
  DK    nfet_01v8       0.42  1     2   S     S     S     S
  MPM   pfet_01v8       2     0.5   3   PM    PM    VSTO  VSTO
  MPZ1  pfet_01v8       2     0.5   3   Z1    PM    VSTO  VSTO
  MPH1  pfet_01v8       2     0.5   1   Z1    PM    H1    VSTO
  MPZ2  pfet_01v8       2     0.5   2   Z2    PM    VSTO  VSTO
  MPH2  pfet_01v8       2     0.5   1   Z2    PM    H2    VSTO
  DB    pfet_01v8       2     0.5   2   VSTO  VSTO  VSTO  VSTO
  MPW1  pfet_01v8       1     0.5   1   H1    Y1    VSTO  VSTO
  MP31  pfet_01v8       1     0.5   1   Y1    Z1    VSTO  VSTO
  MYR1  nfet_01v8       0.42  4     1   Y1    K     VSS   VSS
  MZY1  nfet_01v8_lvt   1     1     2   Y1    VSS   VSS   VSS
  MIP1  pfet_01v8_lvt   1     0.5   1   YB1   Y1    VSTO  VSTO
  MIN1  nfet_01v8       0.42  4     1   YB1   Y1    VSS   VSS
  MOP1  pfet_01v8       0.84  0.5   1   DET1  YB1   VSTO  VSTO
  MON1  nfet_01v8_lvt   0.42  0.5   1   DET1  YB1   VSS   VSS
  MDL1  nfet_01v8_lvt   1     1     2   DET1  VSS   VSS   VSS
  MPW2  pfet_01v8       1     0.5   1   H2    Y2    VSTO  VSTO
  MP32  pfet_01v8       1     0.5   1   Y2    Z2    VSTO  VSTO
  MYR2  nfet_01v8       0.42  4     1   Y2    K     VSS   VSS
  MZY2  nfet_01v8_lvt   1     1     2   Y2    VSS   VSS   VSS
  MIP2  pfet_01v8_lvt   1     0.5   1   YB2   Y2    VSTO  VSTO
  MIN2  nfet_01v8       0.42  4     1   YB2   Y2    VSS   VSS
  MOP2  pfet_01v8       0.84  0.5   1   DET2  YB2   VSTO  VSTO
  MON2  nfet_01v8_lvt   0.42  0.5   1   DET2  YB2   VSS   VSS
  MDL2  nfet_01v8_lvt   1     1     2   DET2  VSS   VSS   VSS
}
foreach {n m w l mult d g s b} $devices {
  set D($n) [list $m $w $l]; set MU($n) $mult; foreach t {d g s b} { set N($n,$t) [set $t] }
}
# MIM capacitors (cap_mim_m3_1): name W L top-plate bottom-plate (the netlist's first terminal is the top plate)
set caps {
  CD0 10 10 VSTO N1
  CD1 10 10 N1   N2
  CD2 10 10 N2   N3
  CD3 10 10 N3   N4
  CD4 10 10 N4   N5
  CD5 10 10 N5   N6
  CD6 10 10 N6   N7
  CD7 10 10 N7   VSS
  CB  10 10 VSTO K
  CX  5  5  PM   VSS
  CO1 4  4  DET1 VSS
  CO2 4  4  DET2 VSS
}
foreach {n w l t b} $caps { set CP($n) [list $w $l $t $b] }

# ================================================================ 2. Matched groups and rows (left to right)
# (c) Divider: identical PMOS at one pitch and orientation, each in its own n-well, a dummy at each end; the MIM
# row below it (its plates wired up to channel D), D1's output capacitor at the left end and D2's at the right.
# Each divider PMOS sits over the MIM that lies across it (CDk under MDk), so that a node's wiring between its
# two MIMs and its two PMOS is a few um long; MSW between the left dummy and the first chain node.
set rsel_row {DR MD0 MD1 MD2 MD3 MD4 MD5 MD6 MD7 DR}
set cap_row {CO1 CD0 CD1 CD2 CD3 CD4 CD5 CD6 CD7 CO2}
# Shields: an m2 plate on VSTO under the bottom plate of each MIM listed, whose bottom plate is a node of the
# ladder's upper half. A bottom plate couples to what lies under it; on the substrate (VSS) that load pulls every
# node's share of a VSTO ramp down (the MIM ladder, not the PMOS, sets the ratio on a 0.03 mV/us ramp) and D1 trips
# late. A node k of 8 keeps its share where its loads to VSS and VSTO stand as k to (8 - k): the upper nodes' plates
# go on VSTO, the lower ones stay over the substrate.
set cap_shield {CD0 CD1 CD2 CD3 CD4}
# MIMs above channel F (centred, wired down to it): dref's CB (VSTO to K), near K's devices, and CX (PM to VSS)
set cap_top {CB CX}
# The rows' unit orders are built from these lists and the unit counts (m) of section 1 (section 6, "unit orders").
# (a) One p-well in deep n-well (body S, the n-well ring on VSTO). Centre: MS1 and MP2 interdigitated, the device
# with more units at both ends (6 and 5 units: B A B A ... B), common centroid about the row's centre. Left end:
# D1's cascode MK1 interleaved with half of MK0's units; right end: D2's MK2 with the other half (D1 and D2
# mirrored). A dummy (all terminals on S) at each end of each group: DA by the centre group, DK by the cascodes.
set rowA_centre {MS1 MP2}
set rowA_left   {MK1 MK0}
set rowA_right  {MK2 MK0}
set rowA_dummy  {DA DK}
# (b) pfet 2/0.5 units in one n-well on VSTO, gates on PM: MPM's units at the centre, then pairs of positions
# mirrored about it, taken in turn by D1's Z units (MPH1, MPZ1) and D2's (MPH2, MPZ2), the device with fewer units
# first (11 units: Z1 at -4 -2 2 4, Z2 at -5 -3 3 5); a dummy DB at each end.
set rowB_centre MPM
set rowB_groups {{MPH1 MPZ1} {MPH2 MPZ2}}
set rowB_dummy  DB
# Logic row: dref's devices in the middle, each split in halves mirrored about the centre line (an odd unit on the
# line); D1's devices placed leftwards from them, D2's the same devices rightwards (mirror placement); each unit in
# its own guard ring.
set logic_mid   {MZK MTR MBR MZT}
set logic_left  {MP31 MPW1 MIP1 MOP1 MYR1 MIN1 MZY1 MON1 MDL1}
set logic_right {MP32 MPW2 MIP2 MOP2 MYR2 MIN2 MZY2 MON2 MDL2}

# ================================================================ 3. Channels (tracks bottom to top) and risers
# Which way each terminal leaves a row: u (up to the channel above) or d (down to the channel below).
set dirA {d u g d s d}
set dirB {d d g d s d}
set dirL {d u g d s d b d}
set chanD {DET1 VSTO N1 N2 N3 N4 N5 N6 N7 STRAP VSS DET2}
set chanC {VSTO N4 N5 N6 S C}
set chanB {VSTO PM S {Z1 Z2} C}
set chanG {VSTO H1 Z1 Z2 H2 PM}
set chanE {VSTO VSS K {YB1 YB2} {Z1 Z2} {Y1 Y2} N6}
set chanF {VSTO VSS K S H1 H2 Y1 Y2 YB1 YB2 DET1 DET2 PM}
set pitch 0.7
# nets whose risers run on the right of the block (D2's); all others on the left
set right_nets {Z2 H2 Y2 YB2 DET2}

# ================================================================ 4. Ports (labelled on their tracks, in this order)
set ports {VSTO D VSS D STRAP D DET1 F DET2 F}

# ================================================================ 5. Drawing procedures (um)
proc f {v} { format %.3f $v }
proc rect {layer x0 y0 x1 y1} { box values [f $x0]um [f $y0]um [f $x1]um [f $y1]um; paint $layer }
proc via1 {x y} { rect m1 [- $x 0.13] [- $y 0.16] [+ $x 0.13] [+ $y 0.16]; rect m2 [- $x 0.13] [- $y 0.16] [+ $x 0.13] [+ $y 0.16]
                  rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13] }
proc via2 {x y} { rect m2 [- $x 0.14] [- $y 0.185] [+ $x 0.14] [+ $y 0.185]; rect m3 [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
                  rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14] }
proc via3 {x y} { rect m3 [- $x 0.19] [- $y 0.165] [+ $x 0.19] [+ $y 0.165]; rect m4 [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
                  rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16] }
proc + {a b} { expr {$a + $b} }
proc - {a b} { expr {$a - $b} }

# A kit PCell, made once per parameter set; its contacts are read back from its .mag to find the pins.
proc cell {model args} {
  if {[info exists ::CELL($model,$args)]} { return $::CELL($model,$args) }
  set c [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
  load $c; save $c; load core
  set fp [open $c.mag]; set layer ""; set ::VI($c) {}; set ::RG($c) {}; set ::WL($c) {}
  foreach line [split [read $fp] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[lindex $line 0] ne "rect"} continue
    set r [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
    if {$layer eq "viali"} { lappend ::VI($c) $r }
    if {$layer in {psubdiffcont nsubdiffcont}} { lappend ::RG($c) $r }
    if {$layer in {nwell pwell}} { lappend ::WL($c) $r }
  }
  close $fp
  # contacts on the guard ring (its viag* option) are not pins
  set ::VI($c) [lmap r $::VI($c) { lassign $r x0 y0 x1 y1
    set on 0; foreach g $::RG($c) { lassign $g a0 b0 a1 b1; if {$x0 <= $a1 && $x1 >= $a0 && $y0 <= $b1 && $y1 >= $b0} { set on 1 } }
    if {$on} continue; set r }]
  return [set ::CELL($model,$args) $c]
}

# unit NAME DEV X Y ORIENT OPTS: one PCell of device DEV (nf = fingers) centred at X Y (orient 0 or 90).
# Pins, in the parent's um: P(NAME,s) diffusion contact strips and P(NAME,g) gate contacts, each {xc yc x0 y0 x1 y1},
# sorted left to right (bottom to top when turned); P(NAME,ring,l|r|t|b) the centre of each side of its guard ring.
proc xf {x y X Y o} { if {$o == 90} { return [list [+ $X $y] [- $Y $x]] } ; return [list [+ $X $x] [+ $Y $y]] }
proc unit {name dev X Y nf {o 0} {opts {}}} {
  lassign $::D($dev) model w l
  set c [cell $model w $w l $l nf $nf {*}$opts]
  box values [f $X]um [f $Y]um [f $X]um [f $Y]um
  getcell $c $o child 0 0 parent [f $X]um [f $Y]um
  identify $name
  set ::UD($name) $dev
  set s {}; set g {}
  foreach r $::VI($c) {
    lassign $r x0 y0 x1 y1
    lassign [xf $x0 $y0 $X $Y $o] a0 b0; lassign [xf $x1 $y1 $X $Y $o] a1 b1
    set q [list [expr {($a0+$a1)/2.}] [expr {($b0+$b1)/2.}] [expr {min($a0,$a1)}] [expr {min($b0,$b1)}] [expr {max($a0,$a1)}] [expr {max($b0,$b1)}]]
    if {$x1 - $x0 < 0.2 && $y1 - $y0 >= 0.25} { lappend s $q } else { lappend g $q }
  }
  set k [expr {$o == 90 ? 1 : 0}]
  set ::P($name,s) [lsort -real -index $k $s]; set ::P($name,g) [lsort -real -index 0 $g]
  foreach r $::RG($c) {
    lassign $r x0 y0 x1 y1
    lassign [xf [expr {($x0+$x1)/2.}] [expr {($y0+$y1)/2.}] $X $Y $o] a b
    set side [expr {abs($a-$X) > abs($b-$Y) ? ($a > $X ? "r" : "l") : ($b > $Y ? "t" : "b")}]
    if {![info exists ::P($name,ring,$side)] || abs($a-$X) + abs($b-$Y) < [lindex $::P($name,ring,$side) 2]} {
      set ::P($name,ring,$side) [list $a $b [expr {abs($a-$X) + abs($b-$Y)}]]
    }
  }
}
proc S {name k} { lindex $::P($name,s) $k }
proc G {name k} { lindex $::P($name,g) $k }
# half width and height of a cell's well (drawn by the kit cell), before any turn
proc half {c} {
  set hx 0; set hy 0
  foreach r $::WL($c) { lassign $r x0 y0 x1 y1; set hx [expr {max($hx, abs($x0), abs($x1))}]; set hy [expr {max($hy, abs($y0), abs($y1))}] }
  list $hx $hy
}

# Tracks (m3, horizontal) in channels A, B, C; a track's length follows the pins and risers that reach it.
proc track {ch net y} { set ::T($ch,$net) $y; set ::X($ch,$net) {} }
# vseg NET X Y0 Y1 HW: a vertical m2 stub; one that would touch another net's stub stops the drawing with its place
proc vseg {net x y0 y1 hw} {
  set a [expr {min($y0,$y1)}]; set b [expr {max($y0,$y1)}]
  foreach {n x2 a2 b2 h2} $::VS {
    if {$n ne $net && abs($x2 - $x) < $hw + $h2 + 0.14 && $a < $b2 + 0.3 && $b > $a2 - 0.3} {
      error "m2 stubs of $net and $n meet at x = [f $x] um, y = [f $a]..[f $b] um: move a pin or a track" }
  }
  lappend ::VS $net $x $a $b $hw
  rect m2 [- $x $hw] $a [+ $x $hw] $b
}
set VS {}
# drop X Y CH NET: a via1 on the pin's m1 at X Y, an m2 stub to NET's track in channel CH, a via2 there.
proc drop {x y ch net} {
  if {![info exists ::T($ch,$net)]} { error "net $net has no track in channel $ch (section 3)" }
  set yt $::T($ch,$net)
  via1 $x $y
  vseg $net $x $y $yt 0.07
  # two pins of one net side by side share one via2, joined to it in m2
  set near ""
  foreach o $::X($ch,$net) { if {abs($o - $x) < 0.6} { set near $o } }
  if {$near eq ""} { via2 $x $yt } else { rect m2 [- [expr {min($near,$x)}] 0.14] [- $yt 0.185] [+ [expr {max($near,$x)}] 0.14] [+ $yt 0.185] }
  lappend ::X($ch,$net) $x
}
# route UNIT TERMINAL CH: the unit's pin for d (right strip), s (left strip), g (gate contact) or b (left side of
# its guard ring) to the track of that terminal's net in channel CH.
proc route {u t ch} {
  set dev $::UD($u)
  switch $t { d { set q [S $u 1] } s { set q [S $u 0] } g { set q [G $u 0] } b { set q $::P($u,ring,l) } }
  drop [lindex $q 0] [lindex $q 1] $ch $::N($dev,$t)
}
proc drawtracks {} {
  set spans {}
  foreach key [array names ::T] {
    set xs [lsort -real $::X($key)]; if {$xs eq ""} continue
    set x0 [lindex $xs 0]; set x1 [lindex $xs end]
    if {$x1 - $x0 < 1.0} { set x1 [+ $x0 1.0] }
    set ch [lindex [split $key ,] 0]
    foreach {k a b} $spans {
      if {[lindex [split $k ,] 0] eq $ch && $::T($k) == $::T($key) && $a < $x1 + 0.8 && $b > $x0 - 0.8} {
        error "tracks $k and $key share a height and overlap (section 3)" }
    }
    lappend spans $key $x0 $x1
    rect m3 [- $x0 0.19] [- $::T($key) 0.165] [+ $x1 0.19] [+ $::T($key) 0.165]
  }
}
# A guard ring of the kit's own drawing (sky130::guard_ring): p or n tap, contact centres on the box X0 Y0 X1 Y1.
proc ring {type x0 y0 x1 y1 vias} {
  set t [expr {$type eq "p" ? {psd psc psub} : {nsd nsc nwell}}]
  set p [dict merge $sky130::ruleset [dict create plus_diff_type [lindex $t 0] plus_contact_type [lindex $t 1] \
        sub_type [lindex $t 2] full_metal 1] $vias]
  box values [f [expr {($x0+$x1)/2.}]]um [f [expr {($y0+$y1)/2.}]]um [f [expr {($x0+$x1)/2.}]]um [f [expr {($y0+$y1)/2.}]]um
  sky130::guard_ring [- $x1 $x0] [- $y1 $y0] $p
}


# ---- unit orders from the unit counts (section 2)
proc units {dev {n ""}} { if {$n eq ""} { set n $::MU($dev) }; lrepeat $n $dev }
# interdig A NA B NB: NA units of A and NB of B interleaved, the larger group at both ends
proc interdig {a na b nb} {
  if {$na < $nb} { lassign [list $a $na $b $nb] b nb a na }
  set n [expr {$na + $nb}]; set out [lrepeat $n $a]
  for {set k 0} {$k < $nb} {incr k} { lset out [expr {(2 * $k + 1) * $n / (2 * $nb)}] $b }
  return $out
}
# centroid CENTRE GROUPS: CENTRE's units on the middle positions, then each distance from the middle (a pair of
# positions, left first) to the groups in turn; each group's units with the device of fewer units first
proc centroid {centre groups} {
  set fl {}; set nt $::MU($centre)
  foreach g $groups {
    set us {}; foreach d [lsort -command {apply {{a b} {expr {$::MU($a) - $::MU($b)}}}} $g] { lappend us {*}[units $d] }
    lappend fl $us; incr nt [llength $us]
  }
  set c [expr {($nt - 1) / 2.}]; set pos {}
  for {set i 0} {$i < $nt} {incr i} { lappend pos [list $i [expr {abs($i - $c)}]] }
  set pos [lsort -real -index 1 [lsort -integer -index 0 $pos]]
  set out [lrepeat $nt ""]; set k 0; set ring -1; set last -1
  foreach p $pos {
    lassign $p i dist
    if {$k < $::MU($centre)} { lset out $i $centre; incr k; continue }
    if {$dist != $last} { incr ring; set last $dist }
    set gi [expr {$ring % [llength $groups]}]
    if {[llength [lindex $fl $gi]] == 0} { for {set gi 0} {[llength [lindex $fl $gi]] == 0} {incr gi} {} }
    lset out $i [lindex $fl $gi 0]; lset fl $gi [lrange [lindex $fl $gi] 1 end]
  }
  return $out
}
# symsplit DEVS: each device's units in halves mirrored about the middle, odd units on the middle
proc symsplit {devs} {
  set l {}; set m {}
  foreach d $devs { lappend l {*}[units $d [expr {$::MU($d) / 2}]]; if {$::MU($d) % 2} { lappend m $d } }
  concat $l $m [lreverse $l]
}

# ---- added for rows of single-finger units, MIM plates and risers over several channels
# bounding box of a kit cell's drawn layers other than its wells (um, before any turn)
proc cbox {c} {
  set fp [open $c.mag]; set layer ""; set bb {1e9 1e9 -1e9 -1e9}
  foreach line [split [read $fp] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[lindex $line 0] ne "rect" || $layer in {nwell pwell checkpaint}} continue
    lassign [lmap v [lrange $line 1 4] {expr {$v / 200.0}}] x0 y0 x1 y1
    lassign $bb a0 b0 a1 b1
    set bb [list [expr {min($a0,$x0)}] [expr {min($b0,$y0)}] [expr {max($a1,$x1)}] [expr {max($b1,$y1)}]]
  }
  close $fp; return $bb
}
# drop4 X Y CH NET: an m4 stub from a MIM plate's m4 at X Y up or down to NET's track in channel CH, a via3 there.
# m4 segments drawn so far (net x y0 y1): m4free tells whether a vertical m4 of NET at X from Y0 to Y1 keeps clear
# of every other net's m4 (0.3 um spacing, via3 pads 0.33 um wide)
set M4 {}
proc m4free {net x y0 y1} {
  foreach {n x2 a b} $::M4 { if {$n ne $net && abs($x2 - $x) < 0.66 && $y0 < $b + 0.35 && $y1 > $a - 0.35} { return 0 } }
  return 1
}
proc drop4 {x y ch net} {
  if {![info exists ::T($ch,$net)]} { error "net $net has no track in channel $ch (section 3)" }
  set yt $::T($ch,$net); set a [expr {min($y,$yt)}]; set b [expr {max($y,$yt)}]
  if {![m4free $net $x $a $b]} { error "m4 stub of $net at x = [f $x] um meets another net's m4" }
  lappend ::M4 $net $x [- $a 0.2] [+ $b 0.2]
  via3 $x $yt; rect m4 [- $x 0.165] $a [+ $x 0.165] $b
  lappend ::X($ch,$net) $x
}
# riser NET X: m4 through every channel that has a track of NET, a via3 on each; placed at the free x nearest X
# (steps of 0.8 um). Returns the x used.
proc riser {net x} {
  set ys {}
  foreach key [array names ::T *,$net] { if {[lindex [split $key ,] 1] eq $net} { lappend ys $::T($key) } }
  set a [tcl::mathfunc::min {*}$ys]; set b [tcl::mathfunc::max {*}$ys]
  for {set k 0} {$k < 400} {incr k} {
    set xt [expr {$x + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.8}]
    if {[m4free $net $xt [- $a 0.2] [+ $b 0.2]]} break
  }
  lappend ::M4 $net $xt [- $a 0.2] [+ $b 0.2]
  foreach key [array names ::T *,$net] { if {[lindex [split $key ,] 1] ne $net} continue
    via3 $xt $::T($key); lappend ::X($key) $xt }
  rect m4 [- $xt 0.165] $a [+ $xt 0.165] $b
  return $xt
}
# row TAG LIST Y OPTS GAP: single-finger kit cells (no guard ring) left to right, centred on xc, diffusion contacts
# GAP um apart between neighbours. Returns the bounding box of the cells' drawn layers (wells excluded).
# routerow TAG LIST DIRS DOWN UP: each terminal of the row's units to the channel below (d) or above (u), as DIRS says.
proc row {tag list y opts gap} {
  set w {}; set cs {}
  foreach dev $list {
    lassign $::D($dev) m wf l; set c [cell $m w $wf l $l nf 1 {*}$opts]; lappend cs $c
    set xs [lmap r $::VI($c) {lindex $r 0}]; set xe [lmap r $::VI($c) {lindex $r 2}]
    lappend w [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xe]
  }
  set tot 0; foreach {a b} $w { set tot [expr {$tot + $b - $a + $gap}] }
  set x [expr {$::xc - ($tot - $gap) / 2.}]
  set bb {1e9 1e9 -1e9 -1e9}; set i 0
  foreach dev $list {a b} $w c $cs {
    set X [- $x $a]; unit $tag$i $dev $X $y 1 0 $opts
    lassign [cbox $c] x0 y0 x1 y1; lassign $bb a0 b0 a1 b1
    set bb [list [expr {min($a0,$X+$x0)}] [expr {min($b0,$y+$y0)}] [expr {max($a1,$X+$x1)}] [expr {max($b1,$y+$y1)}]]
    set x [expr {$x + $b - $a + $gap}]; incr i
  }
  return $bb
}
proc routerow {tag list dirs down up} {
  set i 0
  foreach dev $list {
    foreach {t dir} $dirs { route $tag$i $t [expr {$dir eq "u" ? $up : $down}] }
    incr i
  }
}

# ================================================================ 6. Drawing
# ---- unit orders (section 2) and a check that every device is drawn with its m units
lassign $rowA_left own sh; lassign $rowA_right own2 sh2; lassign $rowA_dummy dA dK
set nsh [expr {$MU($sh) / 2}]
set rowA [concat $dK [interdig $own $MU($own) $sh $nsh] $dK $dA [interdig {*}[concat {*}[lmap d $rowA_centre {list $d $MU($d)}]]] \
  $dA $dK [interdig $own2 $MU($own2) $sh2 [expr {$MU($sh2) - $nsh}]] $dK]
set rowB [concat $rowB_dummy [centroid $rowB_centre $rowB_groups] $rowB_dummy]
set logic_left [concat {*}[lmap d $logic_left {units $d}]]; set logic_right [concat {*}[lmap d $logic_right {units $d}]]
set logic_mid [symsplit $logic_mid]
set drawn [concat $rsel_row MSW $rowA $rowB $logic_left $logic_mid $logic_right]
foreach {n m w l mult d g s b} $devices {
  if {$d eq $g && $g eq $s && $s eq $b} continue                        ;# a dummy
  set k [llength [lsearch -all -exact $drawn $n]]
  if {$k != $mult} { error "$n is drawn with $k units, the table has m = $mult" }
}

file delete -force core.mag                        ;# this script's own output: always drawn afresh
load core
snap internal
set xc 0.0                                         ;# centre line of every row
proc gx {q i} { lindex $q $i }                     ;# field of a pin: 0 xc 1 yc 2 x0 3 y0 4 x1 5 y1
proc tracks {ch nets y} {
  foreach net $nets { foreach n $net { if {$n ne "-"} { track $ch $n $y } }; set y [+ $y $::pitch] }
  return [- $y $::pitch]                           ;# the top track
}
proc bbunion {a b} { lassign $a a0 b0 a1 b1; lassign $b x0 y0 x1 y1
  list [expr {min($a0,$x0)}] [expr {min($b0,$y0)}] [expr {max($a1,$x1)}] [expr {max($b1,$y1)}] }

# ---- MIM row: plates' tops aligned, 2 um apart, centred on xc; each plate's m4 (the top plate's contact, the
# bottom plate's via3 strip) wired up to its net's track in channel D.
# a MIM cell's bottom plate extent (x0 x1 y0 y1), its top plate contact and its bottom plate's via3 strip
proc capgeo {c} {
  set fp [open $c.mag]; set layer ""; set m3 {}; set tp {}; set bp {}
  foreach line [split [read $fp] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[lindex $line 0] ne "rect"} continue
    set r [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
    if {$layer eq "metal3"} { lappend m3 $r }; if {$layer eq "mimcapcontact"} { set tp $r }; if {$layer eq "via3"} { set bp $r }
  }
  close $fp
  list [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 0}]] [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 2}]] \
       [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 1}]] [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 3}]] $tp $bp
}
set capc {}; set tot 0
foreach n $cap_row {
  lassign $CP($n) w l
  set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
  if {![info exists CAPDONE($c)]} { load $c; save $c; load core; set CAPDONE($c) 1 }
  lassign [capgeo $c] x0 x1 - y1 tp bp
  lappend capc $n $c $x0 $x1 $y1 $tp $bp; set tot [expr {$tot + $x1 - $x0 + 2.0}]
}
set x [expr {$xc - ($tot - 2.0) / 2.}]; set ycap 0.0          ;# ycap: the plates' common top edge
foreach {n c x0 x1 y1 tp bp} $capc {
  set cx [- $x $x0]; set cy [- $ycap $y1]
  box values [f $cx]um [f $cy]um [f $cx]um [f $cy]um
  getcell $c child 0 0 parent [f $cx]um [f $cy]um
  identify $n
  set CX($n) [list $cx $cy $tp $bp]
  set x [expr {$x + $x1 - $x0 + 2.0}]
}
set yD [tracks D $chanD [+ $ycap 1.6]]              ;# capm.11: 1.34 um from a MIM to other metal3
foreach n $cap_row {
  lassign $CX($n) cx cy tp bp; lassign $CP($n) - - nt nb
  lassign $tp a0 b0 a1 b1; drop4 [expr {$cx + ($a0 + $a1) / 2.}] [expr {$cy + $b1 - 0.5}] D $nt
  lassign $bp a0 b0 a1 b1; drop4 [expr {$cx + ($a0 + $a1) / 2.}] [expr {$cy + $b1 - 0.5}] D $nb
}
# shields (m2, VSTO) under the listed MIMs' bottom plates, each with a tab into the gap on its left and a stub
# up to VSTO's track in channel D
foreach {n c x0 x1 y1 tp bp} $capc {
  if {$n ni $cap_shield} continue
  lassign $CX($n) cx cy; lassign [capgeo $c] - - y0 -
  rect m2 [+ $cx $x0] [+ $cy $y0] [+ $cx $x1] [+ $cy $y1]
  rect m2 [expr {$cx + $x0 - 1.0}] [expr {$cy + $y1 - 1.0}] [+ $cx $x0] [+ $cy $y1]
  drop [expr {$cx + $x0 - 0.8}] [expr {$cy + $y1 - 0.5}] D VSTO
}

# ---- divider row (rsel): turned 90 degrees, source strip at the bottom, drain at the top; each PMOS in its own
# n-well, as small as the kit cell draws it without a guard ring, with one n-tap below the source strip (the body
# is the source; a smaller well is less capacitance to VSS on the divider's nodes). Wiring inside each device:
# gate to drain (diode), n-tap to source. Every node down to its track in channel D (and the MIM plates).
set ropt {guard 0}
set rw 0; set rh 0                                       ;# half width and height of the turned cells' wells
foreach d $rsel_row {
  lassign [half [cell [lindex $D($d) 0] w [lindex $D($d) 1] l [lindex $D($d) 2] nf 1 {*}$ropt]] hx hy
  set rw [expr {max($rw, $hy)}]; set rh [expr {max($rh, $hx + 0.65)}]     ;# 0.65 um more well below, for the tap
}
set mswopt {guard 1 topc 0 botc 1 viagl 100}
set hm [lindex [half [cell [lindex $D(MSW) 0] w [lindex $D(MSW) 1] l [lindex $D(MSW) 2] nf 1 {*}$mswopt]] 0]
set nr [llength $rsel_row]
set yr [expr {$yD + 0.6 + $rh}]
# x of each divider PMOS: that of the MIM across it (top plate on its source, bottom plate on its drain); the
# dummies one pitch beyond the ends
set i 0
foreach d $rsel_row {
  foreach {n w l t b} $caps { if {$n in $cap_row && $t eq $N($d,s) && $b eq $N($d,d) && $t ne $b} { set xr($i) [lindex $CX($n) 0] } }
  incr i
}
set rp [expr {$xr(2) - $xr(1)}]; set xr(0) [- $xr(1) $rp]; set xr([- $nr 1]) [+ $xr([- $nr 2]) $rp]
set i 0
foreach d $rsel_row {
  set u R$i
  unit $u $d $xr($i) $yr 1 90 $ropt
  lassign [S $u 0] - - bx0 by0 bx1 by1; lassign [S $u 1] - - tx0 ty0 tx1 ty1; lassign [G $u 1] - - gx0 gy0 gx1 gy1
  rect m1 [- $tx1 0.1] [- $ty0 0.03] [+ $gx1 0.03] [+ $ty1 0.03]; rect m1 [- $gx0 0.03] [- $gy1 0.1] [+ $gx1 0.03] [+ $ty1 0.03]
  # n-tap 0.3 um below the source diffusion, its well, and m1 up to the source strip
  set t1 [- $by0 0.39]; set t0 [- $t1 0.35]; set x $xr($i)
  rect nwell [- $x $rw] [- $t0 0.18] [+ $x $rw] [+ $by0 0]
  rect nsd [- $x 0.6] $t0 [+ $x 0.6] $t1; rect nsc [- $x 0.4] [- $t0 -0.09] [+ $x 0.4] [- $t1 0.09]
  rect li [- $x 0.48] [+ $t0 0.05] [+ $x 0.48] [- $t1 0.05]; rect viali [- $x 0.3] [+ $t0 0.09] [+ $x 0.3] [- $t1 0.09]
  rect m1 [- $x 0.36] [+ $t0 0.06] [+ $x 0.36] [+ $by1 0.03]
  if {$N($d,s) eq $N($d,d)} {
    # a dummy: its source joined to the gate as well, so that every terminal is on one net
    lassign [G $u 0] - - hx0 hy0 hx1 hy1
    rect m1 [- $hx0 0.03] [- $by0 0.03] [+ $bx0 0.1] [+ $by1 0.03]; rect m1 [- $hx0 0.03] [- $by0 0.03] [+ $hx1 0.03] [+ $hy0 0.1]
  }
  incr i
}
# chain: drain (top strip) of each device to the source (bottom strip) of the next, in m2 through the gap between
# the wells, and on down to the node's track in channel D
for {set i 0} {$i < $nr - 1} {incr i} {
  set a $i; set b [+ $i 1]; set net $N([lindex $rsel_row $b],s)
  if {$N([lindex $rsel_row $a],d) ne $net} continue
  lassign [S R$a 1] - ty; lassign [S R$b 0] - by
  set x0 [- $xr($a) 0.25]; set x1 [- $xr($b) 0.25]; set g [expr {($xr($a) + $xr($b)) / 2.}]
  via1 $x0 $ty; via1 $x1 $by
  rect m2 [- $x0 0.1] [- $ty 0.1] [+ $g 0.1] [+ $ty 0.1]; rect m2 [- $g 0.1] [- $by 0.1] [+ $x1 0.1] [+ $by 0.1]
  vseg $net $g [- $T(D,$net) 0.1] [+ $ty 0.1] 0.1
  via2 $g $T(D,$net); lappend X(D,$net) $g
}
# drains that end the chain (MD7's VSS, the right dummy's VSTO) down to channel D, beside the chain's stubs
foreach i [list [expr {$nr - 2}] [expr {$nr - 1}]] {
  lassign [S R$i 1] x y; drop [+ $x 0.3] $y D $N([lindex $rsel_row $i],d)
}
# MSW (strap switch) left of the row: every terminal down to channel D
set xm [expr {$xr(0) + $rw + 1.4 + $hm + 0.3}]                ;# wells 1.4 um apart
unit MSW MSW $xm $yr 1 0 $mswopt
foreach t {d g s b} { route MSW $t D }
set yC [tracks C $chanC [expr {$yr + $rh + 0.6}]]

# ---- row A: matched NMOS in one p-well (body S) in deep n-well. One p-tap ring (S) round the units, the n-well
# (VSTO) over the deep n-well with a hole over the ring, its own n-tap ring; both rings down to channel C.
set aopt {guard 0 topc 0 botc 1}
set hA 0; foreach d $rowA { lassign $D($d) m w l; set hA [expr {max($hA, -[lindex [cbox [cell $m w $w l $l nf 1 {*}$aopt]] 1])}] }
set yA [expr {$yC + 0.5 + 0.5 + 1.2 + 0.6 + 0.6 + $hA}]
set bbA [row A $rowA $yA $aopt 0.9]
lassign $bbA ax0 ay0 ax1 ay1
set px0 [- $ax0 0.6]; set py0 [- $ay0 0.6]; set px1 [+ $ax1 0.6]; set py1 [+ $ay1 0.6]
set dx0 [- $px0 1.8]; set dy0 [- $py0 1.8]; set dx1 [+ $px1 1.8]; set dy1 [+ $py1 1.8]
rect dnwell $dx0 $dy0 $dx1 $dy1
rect nwell [- $dx0 0.5] [- $dy0 0.5] [+ $dx1 0.5] [+ $dy1 0.5]
ring n [+ $dx0 0.35] [+ $dy0 0.35] [- $dx1 0.35] [- $dy1 0.35] {viagb 100}   ;# (it fills its box with n-well)
box values [f [- $px0 0.6]]um [f [- $py0 0.6]]um [f [+ $px1 0.6]]um [f [+ $py1 0.6]]um; erase nwell
rect pwell [- $px0 0.6] [- $py0 0.6] [+ $px1 0.6] [+ $py1 0.6]      ;# the isolated p-well (body S)
ring p $px0 $py0 $px1 $py1 {viagb 100}                ;# drawn after the wells: n-well over a p-tap turns it into an n-tap
drop [+ $px0 0.4] $py0 C $N([lindex $rowA 0],b)
drop [+ $dx0 0.75] [+ $dy0 0.35] C VSTO
set yB [tracks B $chanB [+ $dy1 1.0]]
routerow A $rowA $dirA C B

# ---- row B: matched PMOS (gates on PM) in one n-well on VSTO, an n-tap ring round them; all down to channel B
set bopt {guard 0 topc 0 botc 1}
set hB 0; foreach d $rowB { lassign $D($d) m w l; set hB [expr {max($hB, -[lindex [cbox [cell $m w $w l $l nf 1 {*}$bopt]] 1])}] }
set yG [tracks G $chanG [+ $yB 1.0]]
set yBr [expr {$yG + 0.6 + 1.0 + $hB}]
set bbB [row Q $rowB $yBr $bopt 0.9]
routerow Q $rowB $dirB G E
lassign $bbB qx0 qy0 qx1 qy1
set nx0 [- $qx0 0.6]; set ny0 [- $qy0 0.6]; set nx1 [+ $qx1 0.6]; set ny1 [+ $qy1 0.6]
rect nwell [- $nx0 0.4] [- $ny0 0.4] [+ $nx1 0.4] [+ $ny1 0.4]
ring n $nx0 $ny0 $nx1 $ny1 {viagb 100}
drop [+ $nx0 0.4] $ny0 G $N([lindex $rowB 0],b)
set yE [tracks E $chanE [+ $ny1 1.2]]

# ---- logic row: each unit in its own guard ring (n-tap for PMOS, p-tap for NMOS), gate contact at the bottom;
# wells 1.3 um apart, NMOS rings 0.4 um, NMOS to PMOS 0.6 um. Terminals up or down as dirL says.
set lopt {guard 1 topc 0 botc 1 viagl 100}
set logic [concat [lreverse $logic_left] $logic_mid $logic_right]
set hl 0; set tot 0; set prev 0; set pt ""
foreach dev $logic {
  lassign $D($dev) m w l; set t [string range $m 0 3]
  set c [cell $m w $w l $l nf 1 {*}$lopt]
  set hl [expr {max($hl, -[lindex [cbox $c] 1])}]
  set hw($dev) [expr {abs([lindex [lsort -real -index 0 $RG($c)] 0 0]) + 0.18}]
  set g [expr {$pt eq "" ? 0 : ($t ne $pt ? 0.6 : ($t eq "pfet" ? 1.3 : 0.4))}]
  set tot [expr {$tot + $prev + $g + $hw($dev)}]; set prev $hw($dev); set pt $t
}
set tot [+ $tot $prev]
set yl [expr {$yE + 0.6 + $hl}]
set x [expr {$xc - $tot / 2.}]; set prev 0; set pt ""; set i 0
foreach dev $logic {
  lassign $D($dev) m w l; set t [string range $m 0 3]
  set g [expr {$pt eq "" ? 0 : ($t ne $pt ? 0.6 : ($t eq "pfet" ? 1.3 : 0.4))}]
  set x [expr {$x + $prev + $g + $hw($dev)}]; set prev $hw($dev); set pt $t
  unit L$i $dev $x $yl 1 0 $lopt
  incr i
}
set hlt 0; foreach dev $logic { lassign $D($dev) m w l; set hlt [expr {max($hlt, [lindex [cbox [cell $m w $w l $l nf 1 {*}$lopt]] 3])}] }
set yF [tracks F $chanF [expr {$yl + $hlt + 0.6}]]
set i 0
foreach dev $logic { foreach {t dir} $dirL { route L$i $t [expr {$dir eq "u" ? "F" : "E"}] }; incr i }

# ---- MIMs above channel F (cap_top), side by side centred on xc, wired down to channel F
set tot 0; set ctl {}
foreach n $cap_top {
  lassign $CP($n) w l; set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
  if {![info exists CAPDONE($c)]} { load $c; save $c; load core; set CAPDONE($c) 1 }
  lassign [capgeo $c] x0 x1 y0 y1 tp bp; lappend ctl $n $c $x0 $x1 $y0 $tp $bp; set tot [expr {$tot + $x1 - $x0 + 2.0}]
}
set rty $yF                                        ;# the top track of channel F
set x [expr {$xc - ($tot - 2.0) / 2.}]
foreach {n c x0 x1 y0 tp bp} $ctl {
  set cx [- $x $x0]; set cy [expr {$rty + 2.0 - $y0}]
  box values [f $cx]um [f $cy]um [f $cx]um [f $cy]um
  getcell $c child 0 0 parent [f $cx]um [f $cy]um
  identify $n
  lassign $CP($n) - - nt nb
  lassign $tp a0 b0 a1 b1; drop4 [expr {$cx + ($a0 + $a1) / 2.}] [expr {$cy + $b0 + 0.5}] F $nt
  lassign $bp a0 b0 a1 b1; drop4 [expr {$cx + ($a0 + $a1) / 2.}] [expr {$cy + $b0 + 0.5}] F $nb
  set x [expr {$x + $x1 - $x0 + 2.0}]
}

# ---- risers (m4) between channels, over the rows, near their nets' pins
select top cell; lassign [box values] bx0 - bx1 -; select clear
set nets {}
foreach key [array names T] { lassign [split $key ,] ch net; if {$net ni $nets} { lappend nets $net } }
set lefts {}; set rights {}
foreach net [lsort $nets] {
  set k 0; foreach key [array names T *,$net] { if {[lindex [split $key ,] 1] eq $net} { incr k } }
  if {$k < 2} continue
  if {$net in $right_nets} { lappend rights $net } elseif {[string index $net end] eq "1"} { set lefts [linsert $lefts 0 $net] } else { lappend lefts $net }
}
# each riser near the middle of its net's pins; D2's nets at the mirror image of D1's where that is free
proc pinmean {net} { set xs {}; foreach key [array names ::T *,$net] { if {[lindex [split $key ,] 1] eq $net} { lappend xs {*}$::X($key) } }
  expr {[tcl::mathfunc::max {*}$xs] / 2. + [tcl::mathfunc::min {*}$xs] / 2.} }
set done {}
foreach net [concat $lefts $rights] {
  if {$net in $done} continue
  set xr1 [riser $net [pinmean $net]]; lappend done $net
  if {[string index $net end] eq "1"} {
    set twin [string range $net 0 end-1]2
    if {$twin in $rights} { riser $twin [expr {2 * $xc - $xr1}]; lappend done $twin }
  }
}
drawtracks

# ---- ports: labels on their tracks (m3), in the schematic's order
set pi 1
foreach {net ch} $ports {
  set xs [lsort -real $X($ch,$net)]
  set x [expr {[llength $xs] > 1 ? ([lindex $xs 0] + [lindex $xs 1]) / 2. : [lindex $xs 0] + 0.5}]
  box values [f $x]um [f $T($ch,$net)]um [f $x]um [f $T($ch,$net)]um
  label $net c metal3
  port make $pi
  incr pi
}

select top cell
save core
gds write core.gds
if {[info exists ::env(CORE_DRC)]} {
  drc style drc(full); drc check; drc catchup
  puts "DRC count: [drc list count total]"
  foreach w [drc listall why] { puts "DRC $w" }
}
quit -noprompt
