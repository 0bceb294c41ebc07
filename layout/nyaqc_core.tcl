# nyaqc_core.tcl: draws the front-end core nyaqc_core (ballast, sense, quench, reset of
# spice/nyaqc_*.spice) on IHP SG13G2 with the kit's device generators, and writes
# build/layout/nyaqc_core.mag and build/layout/nyaqc_core.gds.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/nyaqc_core.tcl          (or: make layout)
#
# Floorplan (x to the right, y up):
#   - one row of MOS devices, block by block, each block's NMOS and PMOS in their own group
#     region (GROUPS) with hv taps on three sides (ptap hvpsc in hvpsd; ntap hvnsc in hvnsd in
#     the group's nwell). Every device has its gate contacts at its bottom edge (y = 0).
#   - below the row a channel of horizontal Metal2 straps, one a net (anode first, nearest the
#     devices; vddh and vss last). Each source/drain stripe drops a Metal3 line and each gate a
#     Metal1 line straight down to its net's strap, with one via there. So a device that grows
#     only moves its neighbours inside its own group region.
#   - the four anode drains (Xbal.XMb, Xrst.XMrst, Xqch.XMq) and the sense inputs (Xsen.XMn1,
#     XMn2, XMp1, XMp2) sit next to each other in the middle, on the shortest strap; the SPAD pad
#     (Metal4, port anode) lands on it. The reset's rppd and cmim sit at the left edge, the
#     ballast's rhigh and cmim at the right edge, away from the anode.
#
# To change a device size: edit its row in DEVICES or PASSIVES (w is the total width, as in
# the schematic; the generator gets w/ng a finger) and rerun `make layout`. If a group no
# longer fits its region the script stops and names it: widen that region in GROUPS.

# ---------------------------------------------------------------------------------------
# Device table, keyed by the schematic's instance path (spice/nyaqc_core.spice and blocks).
# MOS: path  type(n|p hv)  w(um, total)  l(um)  ng  drain gate source  group
# Bodies: every hv NMOS on vss, every hv PMOS on vddh (taps of its group).
set DEVICES {
  Xrst.XMcn   n  1    0.45  1  r_cx     r_c      vss      reset_c
  Xrst.XMcp   p  1    0.4   1  r_cx     r_c      vddh     reset_p
  Xrst.XMabp  p  1    0.4   1  r_arm_hb arm_h    vddh     reset_p
  Xrst.XMs1p  p  4    0.4   1  r_ns1    r_arm_hb vddh     reset_p
  Xrst.XMs2p  p  4    0.4   1  r_s      ho       r_ns1    reset_p
  Xrst.XMsbp  p  4    0.4   1  r_sb     r_s      vddh     reset_p
  Xrst.XMp1p  p  4    0.4   1  r_np1    r_cx     vddh     reset_p
  Xrst.XMp2p  p  4    0.4   1  r_pl     r_sb     r_np1    reset_p
  Xrst.XMr1p  p  8    0.4   1  r_rstb   r_pl     vddh     reset_p
  Xrst.XMdp   p  24   0.4   4  rst      r_rstb   vddh     reset_p
  Xrst.XMabn  n  0.5  0.45  1  r_arm_hb arm_h    vss      reset_n
  Xrst.XMs1n  n  1    0.45  1  r_s      ho       vss      reset_n
  Xrst.XMs2n  n  1    0.45  1  r_s      r_arm_hb vss      reset_n
  Xrst.XMsbn  n  4    0.45  1  r_sb     r_s      vss      reset_n
  Xrst.XMp1n  n  2    0.45  1  r_pl     r_sb     vss      reset_n
  Xrst.XMp2n  n  2    0.45  1  r_pl     r_cx     vss      reset_n
  Xrst.XMr1n  n  4    0.45  1  r_rstb   r_pl     vss      reset_n
  Xrst.XMdn   n  8    0.45  2  rst      r_rstb   vss      reset_n
  Xrst.XMrst  n  20   0.45  8  anode    rst      vss      reset_n
  Xbal.XMb    n  0.6  2     1  anode    b_vgb    vss      ballast_n
  Xsen.XMn1   n  2    0.45  1  s_x      anode    vss      sense_n
  Xsen.XMn2   n  2    0.45  1  s_sb     anode    s_x      sense_n
  Xsen.XMnf   n  0.3  2     1  vddh     s_sb     s_x      sense_n
  Xsen.XMn3   n  0.6  0.45  1  det      s_sb     vss      sense_n
  Xsen.XMp1   p  1    0.4   1  s_y      anode    vddh     sense_p
  Xsen.XMp2   p  1    0.4   1  s_sb     anode    s_y      sense_p
  Xsen.XMpf   p  0.3  0.4   1  vss      s_sb     s_y      sense_p
  Xsen.XMp3   p  1.2  0.4   1  det      s_sb     vddh     sense_p
  Xqch.XMq    p  30   0.4   6  anode    q_qg     vddh     quench_p
  Xqch.XMqp   p  20   0.4   4  q_qg     q_qx     vddh     quench_p
  Xqch.XMx1p  p  4    0.4   1  q_qx     arm_h    vddh     quench_p
  Xqch.XMx2p  p  8    0.4   1  q_nx2    rst      vddh     quench_p
  Xqch.XMx3p  p  8    0.4   1  q_qx     q_evb    q_nx2    quench_p
  Xqch.XMevp  p  2    0.4   1  ev       q_evb    vddh     quench_p
  Xqch.XMe1p  p  1    0.4   1  q_evb    det      vddh     quench_p
  Xqch.XMe2p  p  2    0.4   1  q_evb    q_rstb   vddh     quench_p
  Xqch.XMe3p  p  1    0.4   1  q_evb    q_armed  vddh     quench_p
  Xqch.XMrbp  p  2    0.4   1  q_rstb   rst      vddh     quench_p
  Xqch.XMa1p  p  0.5  0.4   1  q_armed  q_rstb   vddh     quench_p
  Xqch.XMa2p  p  0.5  0.4   1  q_armed  q_armedb vddh     quench_p
  Xqch.XMb1p  p  0.5  0.4   1  q_armedb q_armed  vddh     quench_p
  Xqch.XMb2p  p  0.5  0.4   1  q_armedb arm_h    vddh     quench_p
  Xqch.XMqn   n  12   0.45  4  q_qg     q_qx     vss      quench_n
  Xqch.XMx1n  n  6    0.45  1  q_qx     arm_h    q_nx1    quench_n
  Xqch.XMx2n  n  4    0.45  1  q_nx1    q_evb    vss      quench_n
  Xqch.XMx3n  n  6    0.45  1  q_nx1    rst      vss      quench_n
  Xqch.XMevn  n  1    0.45  1  ev       q_evb    vss      quench_n
  Xqch.XMe1n  n  2    0.45  1  q_evb    det      q_ne1    quench_n
  Xqch.XMe2n  n  2    0.45  1  q_ne1    q_rstb   q_ne2    quench_n
  Xqch.XMe3n  n  2    0.45  1  q_ne2    q_armed  vss      quench_n
  Xqch.XMrbn  n  1    0.45  1  q_rstb   rst      vss      quench_n
  Xqch.XMa1n  n  0.5  0.45  1  q_armed  q_rstb   q_na1    quench_n
  Xqch.XMa2n  n  0.5  0.45  1  q_na1    q_armedb vss      quench_n
  Xqch.XMb1n  n  0.5  0.45  1  q_armedb q_armed  q_nb1    quench_n
  Xqch.XMb2n  n  0.5  0.45  1  q_nb1    arm_h    vss      quench_n
}
# Resistors and capacitors: path  type  w(um)  l(um)  first second  x(um, centre)
#   rppd/rhigh: first = R1 (right end), second = R2 (left end), guard ring (bulk) on vss;
#   laid along x below the channel; an end that joins a strap must lie outside the MOS row.
#   cap_cmim: first = top plate (C1), second = Metal5 bottom plate (C2); beside the row.
set PASSIVES {
  Xrst.XRd  rppd      0.5   40    r_sb  r_c    -35
  Xrst.XCd  cap_cmim  3     3     r_c   vss    -15
  Xbal.XRf  rhigh     0.5   72    b_vgb vbn    180
  Xbal.XCf  cap_cmim  18.3  18.3  b_vgb vss    225
}
# Group regions along the row: name  type(n|p)  x0  x1  (um). Devices are packed from x0.
set GROUPS {
  reset_c    n  -10    -3
  reset_p    p    0    32
  reset_n    n   35    66
  ballast_n  n   67    75
  sense_n    n   76    91
  sense_p    p   94   110
  quench_p   p  111   160
  quench_n   n  163   198
}
# Port order of the subcircuit, and nets a bench probes (plain labels in the top cell).
set PORTS  {anode vbn ho arm_h ev vddh vss}
set PROBES {det rst}

# ---------------------------------------------------------------------------------------
# Drawing rules used by the wiring below (um).
set ROW_TOP   11.0   ;# top of the device row; the top tap stripe sits above it
set TAP_W      1.0   ;# tap diffusion width (ntap1 1 um wide: NBL.a)
set TAP_GAP    1.0   ;# tap diffusion to the nearest device
set DEV_GAP_N  1.0   ;# between NMOS bounding boxes
set DEV_GAP_P  0.3   ;# between PMOS bounding boxes (each already carries its nwell margin)
set NW_MARGIN  1.0   ;# group nwell beyond its taps
set CH_TOP    -1.4   ;# centre of the first strap
set CH_PITCH   0.8   ;# strap pitch (Metal2 0.3 wide)
set SUPPLY_W   1.0   ;# vddh and vss straps

proc fmt {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
  box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
  paint $layer
}
# One kit via stack (sg13g2::via) centred at (x, y); one cell a layer pair.
array set VIADEF {}
proc via {bot top x y} {
  global VIADEF
  if {![info exists VIADEF($bot,$top)]} {
    set VIADEF($bot,$top) [magic::gencell_makecell sg13g2::via metalbot $bot metaltop $top]
  }
  getcell $VIADEF($bot,$top) child 0 0 parent [fmt $x] [fmt $y]
}
# Bounding box of a generated cell, in its own coordinates.
proc defbbox {def} {
  load $def
  select top cell
  set bb [box values]
  load nyaqc_core
  return $bb
}
# Centre of a label in the top cell's coordinates (INST/LABEL).
proc labelxy {name} {
  box values 0 0 0 0
  if {[catch {findlabel $name}]} { error "no label $name" }
  set b [box values]
  return [list [lindex $b 0] [lindex $b 1]]
}

cellname rename (UNNAMED) nyaqc_core
load nyaqc_core

set PINS {}        ;# {net kind x y}: kind sd (Metal2 stripe), g (Metal1 gate pad), m3 (Metal3 end)
proc pin {net kind x y} { global PINS; lappend PINS [list $net $kind $x $y] }

# ---- MOS devices, group by group ----
array set GX {}
foreach {g type x0 x1} $GROUPS { set GX($g) [list $type $x0 $x1 [expr {$x0 + $TAP_W + $TAP_GAP}]] }
foreach {path type w l ng d gnet s group} $DEVICES {
  lassign $GX($group) gtype x0 x1 cursor
  if {$gtype ne $type} { error "$path is $type but group $group is $gtype" }
  set wf [fmt [expr {double($w) / $ng}]]
  set kind [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
  set def [magic::gencell_makecell sg13g2::$kind w $wf l $l nf $ng topc 0 botc 1 viagate 0]
  lassign [defbbox $def] bx1 by1 bx2 by2
  if {$by2 - $by1 > $ROW_TOP} { error "$path is [expr {$by2 - $by1}] um tall: raise ROW_TOP" }
  set gap [expr {$type eq "n" ? $DEV_GAP_N : $DEV_GAP_P}]
  getcell $def child $bx1 $by1 parent [fmt $cursor] 0
  set inst [string map {. _} $path]
  identify $inst
  set cursor [expr {$cursor + ($bx2 - $bx1) + $gap}]
  if {$cursor - $gap > $x1 - $TAP_W - $TAP_GAP} { error "group $group overflows its region: widen it in GROUPS" }
  lset GX($group) 3 $cursor
  # stripes: k = 0..ng, drain on the inner stripes when ng is even, else on the even ones
  if {$ng == 1} {
    lassign [labelxy $inst/D] sx0 sy
    lassign [labelxy $inst/S] sx1 sy
    lassign [labelxy $inst/G] gx gy
    pin $gnet g $gx $gy
  } else {
    lassign [labelxy $inst/D0] sx0 sy
    lassign [labelxy $inst/S1] sx1 sy
    for {set k 0} {$k < $ng} {incr k} {
      lassign [labelxy $inst/G$k] gx gy
      pin $gnet g $gx $gy
    }
  }
  set pitch [expr {$sx1 - $sx0}]
  for {set k 0} {$k <= $ng} {incr k} {
    set isd [expr {$ng % 2 == 0 ? $k % 2 == 1 : $k % 2 == 0}]
    pin [expr {$isd ? $d : $s}] sd [expr {$sx0 + $k * $pitch}] $sy
  }
}

# ---- taps around each group: a stripe above the row and a column at each side ----
set TAPPINS {}
foreach {g type x0 x1} $GROUPS {
  set diff [expr {$type eq "n" ? "hvpsd" : "hvnsd"}]
  set cont [expr {$type eq "n" ? "hvpsc" : "hvnsc"}]
  set net  [expr {$type eq "n" ? "vss" : "vddh"}]
  set yt [expr {$ROW_TOP + $TAP_W}]
  foreach {a1 b1 a2 b2} [list $x0 0 [expr {$x0 + $TAP_W}] $yt \
                             [expr {$x1 - $TAP_W}] 0 $x1 $yt \
                             $x0 $ROW_TOP $x1 $yt] {
    rect $diff $a1 $b1 $a2 $b2
    rect $cont [expr {$a1 + 0.2}] [expr {$b1 + 0.2}] [expr {$a2 - 0.2}] [expr {$b2 - 0.2}]
  }
  if {$type eq "p"} {
    rect nwell [expr {$x0 - $NW_MARGIN}] [expr {-$NW_MARGIN}] [expr {$x1 + $NW_MARGIN}] [expr {$yt + $NW_MARGIN}]
  }
  # the side columns reach their supply strap in Metal1
  pin $net g [expr {$x0 + $TAP_W / 2.0}] 0.3
  pin $net g [expr {$x1 - $TAP_W / 2.0}] 0.3
}

# ---- passives ----
set BOTTOM {}      ;# guard rings to tie to vss from below the channel
foreach {path type w l n1 n2 xc} $PASSIVES {
  set inst [string map {. _} $path]
  if {$type eq "cap_cmim"} {
    set def [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    # plate bottom edge 4 um above the row's base; tabs drop out of the plate to y = 1
    set half [expr {$l / 2.0 + 0.6}]
    set yc [expr {4.0 + $half}]
    getcell $def child 0 0 parent [fmt $xc] [fmt $yc]
    identify $inst
    # top plate: TopMetal1 (metal6) tab over the MIM edge down to a metal6-metal3 stack
    rect metal6 [expr {$xc - 0.82}] 0.2 [expr {$xc + 0.82}] $yc
    via metal3 metal6 $xc 1.02
    pin $n1 m3 $xc 1.02
    # bottom plate: Metal5 tab from the plate's lower right corner to a metal5-metal3 stack
    set xb [expr {$xc + $w / 2.0 + 0.3}]
    rect metal5 [expr {$xb - 0.3}] 0.6 [expr {$xb + 0.3}] [expr {$yc - $half + 0.1}]
    via metal3 metal5 $xb 1.0
    pin $n2 m3 $xb 1.0
  } else {
    set def [magic::gencell_makecell sg13g2::$type w $w l $l bar 0]
    lappend BOTTOM [list $inst $def $xc $n1 $n2]
  }
}

# ---- resistor ends and guard ties: their x (a trial placement gives the labels) ----
# The resistors lie along x below the channel (rotated 90). Their guard rings (bulk) are tied
# to the vss strap by Metal1 risers where no device of the row drops its Metal1 gate lines.
lassign $GX([lindex $GROUPS 0]) t ROW_X0
lassign $GX([lindex $GROUPS end-3]) t a ROW_X1
set RPINS {}
foreach b $BOTTOM {
  lassign $b inst def xc n1 n2
  getcell $def 90 child 0 0 parent [fmt $xc] -200
  identify $inst
  foreach lab {R1 R2} n [list $n1 $n2] {
    lassign [labelxy $inst/$lab] px py
    if {$n ne "vbn"} {
      # its Metal3 rise would meet the drops of the row's devices
      if {$px > $ROW_X0 - 1.0 && $px < $ROW_X1 + 1.0} { error "$inst end $lab ($n) lies under the MOS row: move $inst in PASSIVES" }
      lappend PINS [list $n m3up $px 0]
    }
    lappend RPINS [list $inst $lab $n [expr {[llength $PINS] - 1}]]
  }
  select cell $inst
  delete
}
set TIES {}
foreach b $BOTTOM {
  lassign $b inst def xc
  lassign [defbbox $def] bx1 by1 bx2 by2
  set n 0
  for {set k 1} {$k < 10} {incr k} {
    set x [expr {$xc + $by1 + ($by2 - $by1) * $k / 10.0}]
    if {$x > $ROW_X0 - 1.0 && $x < $ROW_X1 + 1.0} continue
    lappend TIES [list $inst $x]
    lappend PINS [list vss strap $x 0]
    incr n
  }
  if {$n == 0} { error "$inst lies wholly under the MOS row: move it so that part of it is outside" }
}

# ---- the channel: Metal2 straps, anode nearest the devices, then vss and vddh, then the
# other nets; nets whose spans do not overlap share a track (left to right) ----
array set XMIN {}
array set XMAX {}
foreach p $PINS {
  lassign $p n kind x y
  if {![info exists XMIN($n)] || $x < $XMIN($n)} { set XMIN($n) $x }
  if {![info exists XMAX($n)] || $x > $XMAX($n)} { set XMAX($n) $x }
}
set NETS [lsort -command {apply {{a b} {
  global XMIN
  expr {$XMIN($a) < $XMIN($b) ? -1 : ($XMIN($a) > $XMIN($b) ? 1 : 0)}
}}} [array names XMIN]]
set TRACKS {}      ;# each track: {right end so far}
array set TRK {}
foreach n {anode vss vddh} { set TRK($n) [llength $TRACKS]; lappend TRACKS 1e9 }
foreach n $NETS {
  if {[info exists TRK($n)]} continue
  set t 3
  while {$t < [llength $TRACKS] && [lindex $TRACKS $t] + 1.2 > $XMIN($n)} { incr t }
  if {$t == [llength $TRACKS]} { lappend TRACKS 0 }
  lset TRACKS $t $XMAX($n)
  set TRK($n) $t
}
array set TY {}
set TRACK_Y {}
set y $CH_TOP
for {set t 0} {$t < [llength $TRACKS]} {incr t} {
  set wd [expr {$t == 1 || $t == 2 ? $SUPPLY_W : 0.3}]
  if {$wd > 0.3} { set y [expr {$y - 0.35 - 0.2}] }
  lappend TRACK_Y [list $y $wd]
  set y [expr {$y - $CH_PITCH - ($wd > 0.3 ? 0.35 + 0.2 : 0)}]
}
set CH_BOT [expr {$y + $CH_PITCH - 0.15}]
foreach n $NETS { set TY($n) [lindex $TRACK_Y $TRK($n)] }

# ---- resistors below the channel, top edge 1.5 um under the last strap ----
foreach b $BOTTOM {
  lassign $b inst def xc n1 n2
  lassign [defbbox $def] bx1 by1 bx2 by2
  set yc [expr {$CH_BOT - 1.5 - $bx2}]
  getcell $def 90 child 0 0 parent [fmt $xc] [fmt $yc]
  identify $inst
  set rtop [expr {$yc + $bx2}]
  lassign $TY(vss) vy vw
  foreach tie $TIES {
    lassign $tie ti x
    if {$ti ne $inst} continue
    rect metal1 [expr {$x - 0.15}] [expr {$rtop - 0.2}] [expr {$x + 0.15}] $vy
    via metal1 metal2 $x $vy
  }
}
foreach rp $RPINS {
  lassign $rp inst lab n k
  lassign [labelxy $inst/$lab] px py
  rect metal2 [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.25}]
  via metal2 metal3 $px $py
  if {$n eq "vbn"} {
    rect metal3 [expr {$px - 0.4}] [expr {$py - 0.4}] [expr {$px + 0.4}] [expr {$py + 0.4}]
    set VBNXY [list $px $py]
  } else {
    lset PINS $k [list $n m3up $px $py]    ;# the end's real y
  }
}

# ---- straps and the drops from each pin to its strap ----
foreach p $PINS {
  lassign $p n kind x y
  if {![info exists TY($n)]} { error "net $n has no strap" }
  lassign $TY($n) yt wd
  switch $kind {
    sd {
      # Metal1 and Metal2 grown up the stripe (away from the gate pads) so that the stripe of
      # a narrow device keeps the least metal area (M1.d, M2.d)
      rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.4}]
      rect metal2 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$y + 0.5}]
      via metal2 metal3 $x $y
      rect metal3 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $y
      via metal2 metal3 $x $yt
    }
    g {
      rect metal1 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $y
      via metal1 metal2 $x $yt
    }
    m3 {
      rect metal3 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $y
      via metal2 metal3 $x $yt
    }
    strap {}
    m3up {
      rect metal3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
      via metal2 metal3 $x $yt
    }
  }
}
foreach n $NETS {
  lassign $TY($n) yt wd
  rect metal2 [expr {$XMIN($n) - 0.3}] [expr {$yt - $wd / 2.0}] [expr {$XMAX($n) + 0.3}] [expr {$yt + $wd / 2.0}]
}

# ---- SPAD pad on the anode strap (Metal4), between the ballast and the sense groups ----
lassign $GX(ballast_n) t bx0 bx1
lassign $GX(sense_n) t sx0 sx1
set xa [expr {($bx1 + $sx0) / 2.0}]
lassign $TY(anode) ya wd
via metal2 metal3 $xa $ya
via metal3 metal4 $xa $ya
rect metal3 [expr {$xa - 0.2}] [expr {$ya - 0.2}] [expr {$xa + 0.2}] [expr {$ya + 0.2}]
rect metal4 [expr {$xa - 1.0}] [expr {$ya - 1.0}] [expr {$xa + 1.0}] [expr {$ya + 1.0}]

# ---- ports (in the subcircuit's order) and probe labels, on metal in the top cell ----
set i 0
foreach n $PORTS {
  incr i
  if {$n eq "anode"} {
    box values [fmt [expr {$xa - 0.2}]] [fmt [expr {$ya - 0.2}]] [fmt [expr {$xa + 0.2}]] [fmt [expr {$ya + 0.2}]]
    label $n c metal4
  } elseif {$n eq "vbn"} {
    lassign $VBNXY px py
    box values [fmt [expr {$px - 0.2}]] [fmt [expr {$py - 0.2}]] [fmt [expr {$px + 0.2}]] [fmt [expr {$py + 0.2}]]
    label $n c metal3
  } else {
    lassign $TY($n) yt wd
    set x [expr {$XMIN($n) - 0.2}]
    box values [fmt [expr {$x - 0.05}]] [fmt [expr {$yt - 0.1}]] [fmt [expr {$x + 0.05}]] [fmt [expr {$yt + 0.1}]]
    label $n c metal2
  }
  port make $i
}
foreach n $PROBES {
  lassign $TY($n) yt wd
  set x [expr {$XMIN($n) - 0.2}]
  box values [fmt [expr {$x - 0.05}]] [fmt [expr {$yt - 0.1}]] [fmt [expr {$x + 0.05}]] [fmt [expr {$yt + 0.1}]]
  label $n c metal2
}

# ---- write ----
select top cell
lassign [box values] cx1 cy1 cx2 cy2
puts "nyaqc_core: [fmt [expr {$cx2 - $cx1}]] x [fmt [expr {$cy2 - $cy1}]] um, [llength $NETS] nets on [llength $TRACKS] tracks, [llength $PINS] pins"
puts "anode strap: x [fmt $XMIN(anode)] to [fmt $XMAX(anode)] um; rst strap: x [fmt $XMIN(rst)] to [fmt $XMAX(rst)] um"
foreach {g type x0 x1} $GROUPS { puts "group $g: region $x0..$x1, devices end at [fmt [expr {[lindex $GX($g) 3]}]]" }
file mkdir build/layout
cd build/layout
writeall force
gds write nyaqc_core.gds
quit -noprompt
