# narkick core (D1, D2 and range select) as one cell, drawn from the kit's device cells (sky130:: PCells).
# Run in build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/core.tcl
# Writes core.mag (the device cells' .mag beside it) and core.gds. Ports: VSTO VSS STRAP DET1 DET2.
#
# Floorplan, bottom to top: divider row (rsel) | channel C | sense row (MS, MH of D1 and D2) | channel B |
# logic row (D1 left of the centre line, D2 right) | channel A | top devices MT1, MT2 in deep n-well.
# Layers: m1 inside the device groups, m2 vertical stubs from pins to tracks, m3 horizontal tracks in the
# channels, m4 risers between channels. Sections 1 to 4 hold the design; 5 and 6 only draw it.

# ================================================================ 1. Devices (build/netlist/core.spice)
# name  model           W/finger L     d     g     s     b      channel of d g s b for the logic row (A above
#                                                                  it, B below); "-": wired by the device's group
# W/finger = the schematic's W / nf; one line per schematic device, plus the dummies DR and DS (all on one net).
set devices {
  MD0   pfet_01v8_lvt   1     8     N1    N1    VSTO  VSTO     - - - -
  MD1   pfet_01v8_lvt   1     8     N2    N2    N1    N1       - - - -
  MD2   pfet_01v8_lvt   1     8     N3    N3    N2    N2       - - - -
  MD3   pfet_01v8_lvt   1     8     N4    N4    N3    N3       - - - -
  MD4   pfet_01v8_lvt   1     8     N5    N5    N4    N4       - - - -
  MD5   pfet_01v8_lvt   1     8     N6    N6    N5    N5       - - - -
  MD6   pfet_01v8_lvt   1     8     X     X     N6    N6       - - - -
  MD7   pfet_01v8_lvt   1     8     VSS   VSS   X     X        - - - -
  DR    pfet_01v8_lvt   1     8     VSTO  VSTO  VSTO  VSTO     - - - -
  MSW   pfet_01v8       0.42  0.5   N2    STRAP VSTO  VSTO     C C C C
  MT1   nfet_01v8_lvt   10    0.5   VSTO  Z1    Z1    Z1       - - - -
  MT2   nfet_01v8_lvt   10    0.5   VSTO  Z2    Z2    Z2       - - - -
  MS1   nfet_01v8       2.5   0.25  C1    X     VSS   VSS      - - - -
  MS2   nfet_01v8       2.5   0.25  C2    X     VSS   VSS      - - - -
  MH1   nfet_01v8       2.5   0.25  H1    X     VSS   VSS      - - - -
  MH2   nfet_01v8       2.5   0.25  H2    X     VSS   VSS      - - - -
  DS    nfet_01v8       2.5   0.25  VSS   VSS   VSS   VSS      - - - -
  MC1   nfet_01v8_lvt   1     0.5   Z1    VSTO  C1    VSS      A A B B
  MC2   nfet_01v8_lvt   1     0.5   Z2    VSTO  C2    VSS      A A B B
  MW1   nfet_01v8_lvt   1     0.5   C1    DET1  H1    VSS      B B B B
  MW2   nfet_01v8_lvt   1     0.5   C2    DET2  H2    VSS      B B B B
  MP21  pfet_01v8       0.42  1     Y1    Z1    VSTO  VSTO     B A A A
  MP22  pfet_01v8       0.42  1     Y2    Z2    VSTO  VSTO     B A A A
  MK21  nfet_01v8_lvt   2     0.5   Y1    VSS   VSS   VSS      B B B B
  MK22  nfet_01v8_lvt   2     0.5   Y2    VSS   VSS   VSS      B B B B
  MPA1  pfet_01v8       0.42  0.5   YB1   Y1    VSTO  VSTO     B B A A
  MPA2  pfet_01v8       0.42  0.5   YB2   Y2    VSTO  VSTO     B B A A
  MNA1  nfet_01v8_lvt   0.42  0.5   YB1   Y1    VSS   VSS      B B B B
  MNA2  nfet_01v8_lvt   0.42  0.5   YB2   Y2    VSS   VSS      B B B B
  MPB1  pfet_01v8       0.84  0.5   DET1  YB1   VSTO  VSTO     B B A A
  MPB2  pfet_01v8       0.84  0.5   DET2  YB2   VSTO  VSTO     B B A A
  MNB1  nfet_01v8_lvt   0.42  0.5   DET1  YB1   VSS   VSS      B B B B
  MNB2  nfet_01v8_lvt   0.42  0.5   DET2  YB2   VSS   VSS      B B B B
}
foreach {n m w l d g s b cd cg cs cb} $devices {
  set D($n) [list $m $w $l]; foreach t {d g s b} { set N($n,$t) [set $t]; set CH($n,$t) [set c$t] }
}

# ================================================================ 2. Matched groups
# Divider row, left to right: identical devices at one pitch and orientation, a dummy at each end.
set rsel_row {DR MD0 MD1 MD2 MD3 MD4 MD5 MD6 MD7 DR}
# Sense row: single fingers of the devices that share gate X and source VSS, interleaved; the right half mirrors
# the left half about the centre pair, a dummy DS at each end. Counts: MS1 11, MS2 8, MH1 4, MH2 3 fingers.
set sense_half {MS2 MS1 MH1 MS1 MS2 MS1 MH2 MS1 MS2 MH1 MS1 MS2}
set sense_centre {MS1 MH2}
# Top devices, common centroid A B B A: each MT as two 5-finger halves, each half in its own isolated p-well island
# (their bodies are on their sources), the row mirror-symmetric, so that MT1 and MT2 also carry equal well and
# wiring loads. Island, device, strip nets left to right (s = the device's source net, d = its drain net), gate of
# each finger. An island ends on a source strip with a dummy finger (all terminals on the source), on a drain strip
# with dummy poly.
set mt_islands {
  AL MT1 {d s d s d s s}   {g g g g g g}
  BL MT2 {s s d s d s d}   {g g g g g g}
  BR MT2 {d s d s d s s}   {g g g g g g}
  AR MT1 {s s d s d s d}   {g g g g g g}
}
# Logic row: D1 placed leftwards from the centre line, D2 rightwards (mirror placement), each in its own guard ring.
set logic_left  {MC1 MW1 MNB1 MNA1 MK21 MPB1 MPA1 MP21}
set logic_right {MC2 MW2 MNB2 MNA2 MK22 MPB2 MPA2 MP22}

# ================================================================ 3. Channels (tracks bottom to top; a pair shares one
# height, its first net left of the centre line and its second right of it)
set chanC {VSTO N2 STRAP X VSS}
set chanB {C1 C2 H1 H2 {DET1 DET2} {Y1 Y2} {YB1 YB2} VSS}
set chanA {Z1 Z2 VSTO}
set pitch 0.7

# ================================================================ 4. Ports (labelled on their tracks, in this order)
set ports {VSTO A VSS C STRAP C DET1 B DET2 B}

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
# riser NET X CH1 CH2: m4 between NET's tracks in two channels.
proc riser {net x c1 c2} {
  set y1 $::T($c1,$net); set y2 $::T($c2,$net)
  via3 $x $y1; via3 $x $y2; rect m4 [- $x 0.165] [expr {min($y1,$y2)}] [+ $x 0.165] [expr {max($y1,$y2)}]
  lappend ::X($c1,$net) $x; lappend ::X($c2,$net) $x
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


# ================================================================ 6. Drawing
file delete -force core.mag                        ;# this script's own output: always drawn afresh
load core
snap internal
set xc 25.0                                        ;# centre line of the matched rows
proc gx {q i} { lindex $q $i }                     ;# field of a pin: 0 xc 1 yc 2 x0 3 y0 4 x1 5 y1
proc tracks {ch nets y} {
  foreach net $nets { foreach n $net { track $ch $n $y }; set y [+ $y $::pitch] }
  return $y
}

# ---- divider row (rsel): turned 90 degrees, source strip at the bottom, drain at the top; each PMOS in its own
# n-well, as small as the kit cell draws it without a guard ring, with one n-tap below the source strip (the body
# is the source; a smaller well is less capacitance to VSS on the divider's nodes). Wiring inside each device:
# gate to drain (diode), n-tap to source.
set ropt {guard 0}
set rw 0; set rh 0                                       ;# half width and height of the turned cells' wells
foreach d $rsel_row {
  lassign [half [cell [lindex $D($d) 0] w [lindex $D($d) 1] l [lindex $D($d) 2] nf 1 {*}$ropt]] hx hy
  set rw [expr {max($rw, $hy)}]; set rh [expr {max($rh, $hx + 0.65)}]     ;# 0.65 um more well below, for the tap
}
set mswopt {guard 1 topc 0 botc 1 viagl 100}
set hm [lindex [half [cell [lindex $D(MSW) 0] w [lindex $D(MSW) 1] l [lindex $D(MSW) 2] nf 1 {*}$mswopt]] 0]
set xm [+ $hm 0.3]; set yr [+ $rh 0.3]                   ;# MSW, the strap switch, left of the row
set i 0
foreach d $rsel_row {
  set u R$i; set xr($i) [expr {$xm + $hm + 1.4 + $rw + $i * (2 * $rw + 1.4)}]   ;# wells 1.4 um apart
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
set yC [tracks C $chanC [expr {$yr + $rh + 0.9}]]
# chain N1..N6, X: drain (top strip) of each device to the source (bottom strip) of the next, in m2 through the gap
# between the wells; a node that leaves the row goes on up to its track in channel C (VSTO, N2, X)
for {set i 0} {$i < [llength $rsel_row] - 1} {incr i} {
  set a $i; set b [+ $i 1]; set net $N([lindex $rsel_row $b],s)
  if {$N([lindex $rsel_row $a],d) ne $net} continue
  lassign [S R$a 1] - ty; lassign [S R$b 0] - by
  set x0 [- $xr($a) 0.25]; set x1 [- $xr($b) 0.25]; set g [expr {($xr($a) + $xr($b)) / 2.}]
  via1 $x0 $ty; via1 $x1 $by
  rect m2 [- $x0 0.1] [- $ty 0.1] [+ $g 0.1] [+ $ty 0.1]; rect m2 [- $g 0.1] [- $by 0.1] [+ $x1 0.1] [+ $by 0.1]
  set top [expr {[info exists T(C,$net)] ? $T(C,$net) : $ty}]
  vseg $net $g [- $by 0.1] [+ $top 0.1] 0.1
  if {[info exists T(C,$net)]} { via2 $g $top; lappend X(C,$net) $g }
}
# drains that end the chain (MD7's VSS, the right dummy's VSTO) up to channel C
foreach i [list [expr {[llength $rsel_row] - 2}] [expr {[llength $rsel_row] - 1}]] {
  lassign [S R$i 1] x y; drop [- $x 0.25] $y C $N([lindex $rsel_row $i],d)
}
# MSW (strap switch): source VSTO, drain N2, gate STRAP, well VSTO, all to channel C (from the table)
unit MSW MSW $xm [expr {$yr + $rh - 2.0}] 1 0 $mswopt
foreach t {d g s b} { route MSW $t $CH(MSW,$t) }

# ---- sense row: one finger per unit, gate contacts at the bottom on the X strap, a dummy DS at each end (its
# diffusion aligned with the row's), diffusions 0.28 um apart, one p-tap ring (VSS) round the row.
lassign $D([lindex $sense_half 0]) m w l; set real [cell $m w $w l $l nf 1 guard 0 topc 0 botc 1]
lassign $D(DS) m w l; set dumm [cell $m w $w l $l nf 1 guard 0 topc 1 botc 0]
set dy [expr {[lindex $VI($real) 1 1] - [lindex $VI($dumm) 1 1]}]
set sp_s [expr {[lindex [lsort -real -index 0 $VI($real)] end 2] - [lindex [lsort -real -index 0 $VI($real)] 0 0] + 0.39}]
set sense [concat DS $sense_half $sense_centre [lreverse $sense_half] DS]
set ys [expr {$yC - $pitch + 0.8 - [tcl::mathfunc::min {*}[lmap r $VI($real) {lindex $r 1}]]}]
set n [llength $sense]
for {set i 0} {$i < $n} {incr i} {
  set d [lindex $sense $i]; set x [expr {$xc + ($i - ($n - 1) / 2.) * $sp_s}]
  if {$N($d,s) eq $N($d,d)} {
    # dummy: gate contact (at its top) joined to its right strip; both strips to VSS in channel C
    unit S$i $d $x [+ $ys $dy] 1 0 {guard 0 topc 1 botc 0}
    lassign [G S$i 0] - gy gx0 gy0 gx1 gy1; lassign [S S$i 1] - - sx0 sy0 sx1 sy1
    rect m1 [- $gx0 0.06] [- $gy0 0.03] [+ $sx1 0.03] [+ $gy1 0.03]; rect m1 [- $sx0 0.03] [- $sy1 0.1] [+ $sx1 0.03] [+ $gy1 0.03]
    route S$i s C; route S$i d C
  } else {
    unit S$i $d $x $ys 1 0 {guard 0 topc 0 botc 1}
  }
}
# X: the gate strap under the real fingers, out past the left dummy, down to channel C
lassign [G S1 0] - gy gx0 gy0; lassign [G S[expr {$n - 2}] 0] - - - - gx1 gy1
set xs [- [lindex [S S0 0] 0] 1.0]
rect m1 [- $xs 0.13] [- $gy0 0.03] [+ $gx1 0.06] [+ $gy1 0.03]
drop $xs $gy C $N([lindex $sense 1],g)
# ring (VSS), its bottom side down to channel C
set rx0 [- $xs 0.8]; set rx1 [+ [lindex [S S[expr {$n - 1}] 1] 0] 1.0]
set ry0 [- $gy0 0.55]; set ry1 [+ [lindex [G S0 0] 5] 0.55]
ring p $rx0 $ry0 $rx1 $ry1 {viagb 100}
drop [+ $rx0 0.4] $ry0 C VSS
set yB [tracks B $chanB [+ $ry1 0.8]]
# fingers: sources down to VSS in channel C, drains up to their tracks in channel B (C1, C2, H1, H2)
for {set i 1} {$i < $n - 1} {incr i} { route S$i s C; route S$i d B }

# ---- logic row: each device in its own guard ring (n-tap for PMOS, p-tap for NMOS), gate contact at the bottom;
# wells 1.3 um apart, NMOS rings 0.4 um, NMOS to PMOS 0.6 um. Every terminal to the channel of the device table.
set hl 0
foreach dev [concat $logic_left $logic_right] {
  lassign $D($dev) m w l; set hl [expr {max($hl, [lindex [half [cell $m w $w l $l nf 1 guard 1 topc 0 botc 1 viagl 100]] 1])}]
}
set yl [expr {$yB - $pitch + 0.3 + $hl}]
foreach side [list $logic_left $logic_right] sgn {-1 1} {
  set x $xc; set prev 0; set pt ""
  foreach dev $side {
    lassign $D($dev) m w l; set t [string range $m 0 3]
    set c [cell $m w $w l $l nf 1 guard 1 topc 0 botc 1 viagl 100]
    set hw [expr {abs([lindex [lsort -real -index 0 $RG($c)] 0 0]) + 0.18}]   ;# half width to the well edge
    set g [expr {$pt eq "" ? 0.5 : ($t ne $pt ? 0.6 : ($t eq "pfet" ? 1.3 : 0.4))}]
    set x [expr {$x + $sgn * ($prev + $g + $hw)}]; set prev $hw; set pt $t
    unit L$dev $dev $x $yl 1 0 {guard 1 topc 0 botc 1 viagl 100}
  }
}
set yA [tracks A $chanA [expr {$yl + $hl + 0.7}]]
foreach dev [concat $logic_left $logic_right] { foreach t {d g s b} { route L$dev $t $CH($dev,$t) } }

# ---- top devices in deep n-well: islands A B B A (section 2), p-well edges 1.6 um apart (an n-well strip
# 1.0 um wide between them). In each island: a gate strap (m1) over the gate contacts and the source strips, the
# island's ring (its body) onto it; drain strips down to one m1 bus under all islands.
set mtopt {guard 1 topc 1 botc 0 viagt 100}
set sp 1.6; set wt [expr {-$sp}]; set vy 0
foreach {u d strips gates} $mt_islands {
  # an island that ends on a drain strip gets room inside its ring for the dummy poly
  set o($u) [expr {[lindex $strips 0] eq "d" || [lindex $strips end] eq "d" ? {set_x_to_guard 1.0} : {}}]
  lassign $D($d) m w l
  set c [cell $m w $w l $l nf [llength $gates] {*}$mtopt {*}$o($u)]
  lassign [half $c] hT($u) h; set vy [expr {max($vy, $h)}]      ;# half width and height to the p-well edge
  set wt [expr {$wt + 2 * $hT($u) + $sp}]
}
# 4.5 um from the logic row's n-wells to the deep n-well, which lies 1.5 um outside the islands
set yT [expr {max($yA - $pitch + 1.0, $yl + $hl + 4.6) + 1.5 + $vy}]
set x [expr {$xc - $wt / 2.}]
foreach {u d strips gates} $mt_islands { set xT($u) [+ $x $hT($u)]; set x [expr {$x + 2 * $hT($u) + $sp}] }
set yvb [expr {$yT - $vy - 0.5}]                       ;# the drain (VSTO) bus under the islands
foreach {u d strips gates} $mt_islands {
  unit T$u $d $xT($u) $yT [llength $gates] 0 [concat $mtopt $o($u)]
  set first ""; set zx {}
  foreach t $gates q $P(T$u,g) { if {$t eq "g"} { if {$first eq ""} { set first $q }; lappend zx [- [gx $q 2] 0.06] [+ [gx $q 4] 0.06] } }
  foreach t $strips q $P(T$u,s) { if {$t eq "s"} { lappend zx [- [gx $q 2] 0.03] [+ [gx $q 4] 0.03] } }
  set sy0 [- [gx $first 3] 0.03]; set sy1 [+ [gx $first 5] 0.03]
  rect m1 [tcl::mathfunc::min {*}$zx] $sy0 [tcl::mathfunc::max {*}$zx] $sy1
  set zs {}
  foreach t $strips q $P(T$u,s) {
    if {$t eq "s"} { rect m1 [- [gx $q 2] 0.03] [gx $q 5] [+ [gx $q 4] 0.03] $sy1; lappend zs [gx $q 0] }
    if {$t eq "d"} { rect m1 [- [gx $q 2] 0.03] [- $yvb 0.15] [+ [gx $q 4] 0.03] [gx $q 3] }
  }
  lassign $P(T$u,ring,t) - rty
  set zm [lindex $zs [expr {[llength $zs] / 2}]]
  rect m1 [- $zm 0.115] $sy0 [+ $zm 0.115] [+ $rty 0.1]
  # dummy poly beyond an outer drain strip: 0.075 um from the diffusion, as long as the gates
  foreach k [list 0 [expr {[llength $strips] - 1}]] e {-1 1} {
    if {[lindex $strips $k] ne "d"} continue
    set q [S T$u $k]; set x0 [expr {[gx $q 0] + $e * 0.22}]; set x1 [expr {[gx $q 0] + $e * 0.72}]
    rect poly [expr {min($x0,$x1)}] [- [gx $q 3] 0.19] [expr {max($x0,$x1)}] [+ [gx $q 5] 0.19]
  }
  # the island's source (Z) down to its track in channel A
  drop [lindex $zs 1] $sy0 A $N($d,s)
}
set bx0 [- $xT([lindex $mt_islands 0]) $hT([lindex $mt_islands 0])]
set bx1 [+ $xT([lindex $mt_islands end-3]) $hT([lindex $mt_islands end-3])]
rect m1 $bx0 [- $yvb 0.15] $bx1 [+ $yvb 0.15]
# deep n-well round the islands, n-well over it with holes over the islands (ring 0.5 um outside the deep n-well
# and 1.2 um inside), an n-tap ring on VSTO in it; the drain bus joined to the tap ring, the ring down to channel A
set dx0 [- $bx0 1.5]; set dx1 [+ $bx1 1.5]; set dy0 [- $yT [+ $vy 1.5]]; set dy1 [+ $yT [+ $vy 1.5]]
rect dnwell $dx0 $dy0 $dx1 $dy1
rect nwell [- $dx0 0.5] [- $dy0 0.5] [+ $dx1 0.5] [+ $dy1 0.5]
ring n [+ $dx0 0.35] [+ $dy0 0.35] [- $dx1 0.35] [- $dy1 0.35] {viagb 100}
foreach {u d s g} $mt_islands {
  box values [f [expr {$xT($u) - $hT($u) - 0.3}]]um [f [expr {$yT - $vy - 0.3}]]um [f [expr {$xT($u) + $hT($u) + 0.3}]]um [f [expr {$yT + $vy + 0.3}]]um
  erase nwell
}
set yrb [+ $dy0 0.35]
foreach x [list [+ $bx0 0.5] $xc [- $bx1 0.5]] { rect m1 [- $x 0.15] [- $yrb 0.1] [+ $x 0.15] $yvb }
foreach x [list [+ $bx0 1.2] [+ $xc 0.8] [- $bx1 1.2]] { drop $x $yrb A VSTO }

# ---- risers (m4) outside the rows, at both sides: VSTO between channels A and C, VSS between B and C
select top cell; lassign [box values] bx0 - bx1 -; select clear                ;# everything drawn so far
set xl [expr {$bx0 / 200. - 1.0}]; set xh [expr {$bx1 / 200. + 1.0}]
riser VSTO $xl A C; riser VSTO $xh A C
riser VSS [+ $xl 0.8] B C; riser VSS [- $xh 0.8] B C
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
