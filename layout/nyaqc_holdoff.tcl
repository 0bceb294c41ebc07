# nyaqc_holdoff.tcl: draws the hold-off monostable nyaqc_holdoff (spice/nyaqc_holdoff.spice) on
# IHP SG13G2 with the kit's device generators, and writes build/layout/nyaqc_holdoff.mag and
# build/layout/nyaqc_holdoff.gds.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/nyaqc_holdoff.tcl          (or: make layout-holdoff)
#
# The row engine is the core's (layout/nyaqc_core.tcl: read its header for the channel, the
# straps, the levels and the risers): an upper row of hv PMOS and a lower row of hv NMOS facing
# one channel of Metal2 straps, taps on three sides of each group. Left to right: the ho latch
# and the edge latch (ev, arm_h), the switch drivers, then the ramp's devices (cascode, md
# clamp, trip inverter, code switches, precharge) at the right end.
# Below the NMOS row, at the right end under the ramp's devices:
#   - the ramp capacitors XCb, XC0, XC1 (cap_cmim, one each: code1's is the larger plate)
#     side by side on level 0; each top plate rises in Metal4 to the ramp's lower strap, XCb's
#     bottom plate ties to the NMOS row's vss tap stripe, XC0's and XC1's rise to b0 and b1;
#   - the mirror (ARRAY): the diode XMd, the five x5 units and six dummies, 3u/10u each, in
#     the netlist's 3 columns x 4 rows (row 3  U D U / row 2  U DI U / row 1  D D D /
#     row 0  D U D), in a full p+ tap ring; its nets run on Metal2 tracks between the rows and
#     join in Metal3 columns on its left (iref vbn vbm md vss); md, vbm and vss rise in Metal4
#     from those columns to their lower straps, so md is short and meets no ev/ho/cg strap;
#   - the strap rppd XRstrap left of the columns (iref, vbn), and the 1 MOhm rhigh XRiso
#     (6 legs of 56 um) under the array, its two ends at the columns (vbn, vbm).
# The ports iref and vbn are labelled on their Metal3 columns, the others on their straps.
# Figures (`make layout-holdoff`, `signoff run -j 1 signoff/holdoff.toml`, 2026-12-24): 97 x 86.4
# um, 8357.5 um2 (signoff's area); DRC, LVS, pex pass; on the extraction T_ho at code 01 is
# 25.59/25.67/25.67 ns at tt/ss_hot/ff_cold (schematic 27.27 ns at tt); extracted wiring
# (pex capacitors summed per net) ramp 22.8 fF, md 34.5 fF, vbm 60.5 fF, vbn 16.4 fF.

# ---------------------------------------------------------------------------------------
# Device table, keyed by the schematic's instance name (spice/nyaqc_holdoff.spice).
# MOS: path  type(n|p hv)  w(um, total)  l(um)  ng  drain gate source  group
set DEVICES {
  XMl6   p  0.6   0.5   1  p0    ev     vddh  logic_p
  XMl7   p  1.3   0.5   1  p0    rdy    vddh  logic_p
  XMl8   p  1.3   0.5   1  hob   ho     p0    logic_p
  XMl9   p  0.3   0.5   1  hob   arm_h  vddh  logic_p
  XMl10  p  1.3   0.5   1  hob   trpn   vddh  logic_p
  XMop   p  2.5   0.5   1  ho    hob    vddh  logic_p
  XMep   p  1.3   0.5   1  evn   ev     vddh  logic_p
  XMr5   p  0.3   0.5   1  p2    evn    vddh  logic_p
  XMr6   p  0.6   0.5   1  rdyb  rdy    p2    logic_p
  XMr7   p  0.6   0.5   1  rdyb  cgb    vddh  logic_p
  XMr8   p  0.6   0.5   1  rdyb  arm_h  vddh  logic_p
  XMrp   p  2.5   0.5   1  rdy   rdyb   vddh  logic_p
  XMgbp  p  1.3   0.5   1  cgb   ho     vddh  logic_p
  XMgp   p  5     0.5   1  cg    cgb    vddh  logic_p
  XMcp   p  2.5   0.5   1  c     cg     vddh  logic_p
  XMt2p  p  1.3   0.5   1  trpn  trp    vddh  ramp_p
  XMtp   p  2     1     1  trp   ramp   vddh  ramp_p
  XMpre  p  15    0.5   2  ramp  cg     vddh  ramp_p
  XMs0p  p  0.6   0.5   1  b0    code0  ramp  ramp_p
  XMs1p  p  0.6   0.5   1  b1    code1  ramp  ramp_p
  XMl1   n  0.7   0.6   1  hob   ev     n0    logic_n
  XMl2   n  0.7   0.6   1  n0    rdy    n1    logic_n
  XMl3   n  1.3   0.6   1  hob   ho     n1    logic_n
  XMl4   n  1.3   0.6   1  n1    arm_h  n2    logic_n
  XMl5   n  2.7   0.6   1  n2    trpn   vss   logic_n
  XMon   n  1.3   0.6   1  ho    hob    vss   logic_n
  XMen   n  0.4   0.8   1  evn   ev     vss   logic_n
  XMr1   n  1.3   0.6   1  n3    evn    vss   logic_n
  XMr2   n  0.7   0.6   1  n3    rdy    vss   logic_n
  XMr3   n  1.3   0.6   1  n4    cgb    n3    logic_n
  XMr4   n  1.3   0.6   1  rdyb  arm_h  n4    logic_n
  XMrn   n  1.3   0.6   1  rdy   rdyb   vss   logic_n
  XMgbn  n  0.7   0.6   1  cgb   ho     vss   logic_n
  XMgn   n  2.7   0.6   1  cg    cgb    vss   logic_n
  XMcn   n  1.3   0.6   1  c     cg     vss   logic_n
  XMcmp  n  5     10    1  c     vbm    c     logic_n
  XMt2n  n  0.7   0.6   1  trpn  trp    vss   ramp_n
  XMtn   n  0.5   1     1  trp   ramp   vss   ramp_n
  XMpd   n  0.7   0.6   1  md    cgb    vss   ramp_n
  XMc    n  1     1     1  ramp  cg     md    ramp_n
  XMs0n  n  2.7   0.6   1  b0    code0  vss   ramp_n
  XMs1n  n  2.7   0.6   1  b1    code1  vss   ramp_n
}
# Capacitors below the NMOS row: path  type  w(um)  l(um)  top  bottom  x(um, centre)  level
#   cap_cmim: top = C1 (top plate), bottom = C2 (Metal5 plate): vss ties to the tap stripe,
#   another net rises in Metal4 from the plate's right edge to that net's lower strap.
set PASSIVES {
  XCb  cap_cmim  8.11   8.11   ramp  vss  0  0
  XC0  cap_cmim  6.37   6.37   ramp  b0   0  0
  XC1  cap_cmim  8.965  8.965  ramp  b1   0  0
}
set CAP_GAP 3.0    ;# between the capacitors' cells (their x follow from the ramp group's right end)
# The mirror: {column row instance drain gate}; every source on vss; dummies have all on vss.
set ARRAY {
  0 3 XMu1 md vbm    1 3 XMdm1 vss vss   2 3 XMu2 md vbm
  0 2 XMu3 md vbm    1 2 XMd iref vbn    2 2 XMu4 md vbm
  0 1 XMdm2 vss vss  1 1 XMdm3 vss vss   2 1 XMdm4 vss vss
  0 0 XMdm5 vss vss  1 0 XMu5 md vbm     2 0 XMdm6 vss vss
}
set ARR_W 3; set ARR_L 10
# the Metal3 columns on the array's left, left to right: md's last, beside vss only, and in
# each zone a vss track between md and vbn or iref (md swings 0 -> 1.9 V at every hold-off; next
# to vbn's track it kicked vbn: vbn_kick_pct 48 % on the first extraction)
set ACOLS {iref vbn vbm vss md}
# Metal2 tracks of each zone (zone r lies under array row r: the stripes of row r and the
# gates of row r - 1; zone 4 above row 3), bottom up
set AZONES {
  0 {md vss}
  1 {vbm vss}
  2 {md vss iref}
  3 {md vss vbn vbm}
  4 {vbm vss}
}
# Group regions: name  type(p: upper row | n: lower row)  x0  x1  (um). Packed from x0.
set GROUPS {
  logic_p    p    0    60
  ramp_p     p   61    95
  logic_n    n    0    60
  ramp_n     n   61    95
}
set RINGED {}
# Port order of the subcircuit; inner nets a bench probes (holdoff_blk: ramp, md, vbm),
# labelled on their straps.
set PORTS  {iref ev arm_h code1 code0 vbn ho vddh vss}
set PROBES {ramp md vbm}
set PROBES_INNER {}

# ---------------------------------------------------------------------------------------
# Drawing rules used by the wiring below (um).
set ROW_P     11.0   ;# height of the PMOS row; its top tap stripe sits above it
set ROW_N      8.0   ;# height of the NMOS row; its bottom tap stripe sits below it
set TAP_W      1.0   ;# tap diffusion width (ntap1 1 um wide: NBL.a)
set TAP_GAP    1.0   ;# tap diffusion to the nearest device
set DEV_GAP_N  1.0   ;# between NMOS bounding boxes
set DEV_GAP_P  0.3   ;# between PMOS bounding boxes (each already carries its nwell margin)
set NW_MARGIN  1.0   ;# group nwell beyond its taps
set CH_EDGE    1.25  ;# row edge (gate contacts) to the nearest strap's edge
set CH_SPACE   0.5   ;# between straps (Metal2 0.3 wide: 0.8 pitch)
set QUIET      {} ;# the level of these nets keeps QUIET_SP more from its neighbours
set QUIET_SP   0.8   ;# (the anode's wiring budget is 20 fF; a neighbour strap at 0.5 um adds ~0.1 fF/um)
set SUPPLY_W   1.0   ;# vddh strap (upper half) and vss strap (lower half)
set PGAP       3.0   ;# NMOS row's tap stripe to the passives' first level
set LEVEL_H    5.0   ;# pitch of the passive levels
set SEP_M1     0.5   ;# least centre distance of a Metal1 link from another Metal1 line
set SEP_M3     0.8   ;# least centre distance of a Metal3 landing from a Metal3 drop
set SEP_SD     0.6   ;# least distance of two stripes' Metal3 drops that pass each other
set SEP_G      0.55  ;# least distance of two gates' Metal1 lines that pass each other
# Guard rings of the ring groups (um; SG13G2 rules for thick-oxide wells: NW.e1 n-well
# enclosure of an n-well tie 0.62, NW.f1 n-well to a substrate tie 0.62, NW.c1/NW.d1 0.62)
set RING_GAP(p) 0.2  ;# PMOS box (its own n-well) to the n+ ring
set RING_GAP(n) 0.45 ;# NMOS box (diffusion and poly) to the p+ ring (pSD.j1: pSD to a gate 0.40)
set NRING_W    0.6   ;# n+ tap ring width
set PRING_W    0.5   ;# p+ tap ring width
set NW_ENC     0.65  ;# n-well beyond an n+ tap ring
set NW_SP      0.65  ;# n-well edge to a p+ tap ring
set RING_EDGE  1.1   ;# the outermost ring ends this far into the channel (straps start at CH_EDGE)

proc fmt {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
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
  load nyaqc_holdoff
  return $bb
}
# Centre of a label in the top cell's coordinates (INST/LABEL).
proc labelxy {name} {
  box values 0 0 0 0
  if {[catch {findlabel $name}]} { error "no label $name" }
  set b [box values]
  return [list [lindex $b 0] [lindex $b 1]]
}
# First x from pref outwards (0.05 um steps, at most 15 um) at least sep from every x in xs
# (and sep2 from every x in xs2).
proc freex {pref xs sep {xs2 {}} {sep2 0}} {
  for {set k 0} {$k < 600} {incr k} {
    set x [expr {$pref + ($k % 2 ? 1 : -1) * ($k + 1) / 2 * 0.05}]
    set ok 1
    foreach o $xs { if {abs($o - $x) < $sep} { set ok 0; break } }
    foreach o $xs2 { if {abs($o - $x) < $sep2} { set ok 0; break } }
    if {$ok} { return $x }
  }
  error "no free x within 15 um of $pref"
}

cellname rename (UNNAMED) nyaqc_holdoff
load nyaqc_holdoff

# PINS: {net kind x y half}; kind sd (Metal2 stripe: Metal3 drop), g (Metal1 gate line),
# half u (PMOS row, upper straps) or l (NMOS row, lower straps). Lower-row y are relative to
# the row's top edge until the row is placed.
set PINS {}
proc pin {net kind x y half} { global PINS; lappend PINS [list $net $kind $x $y $half] }

# ---- MOS devices, group by group (the NMOS row first at a trial height, for its pins) ----
set YT_TRIAL -1000.0
# Ring stacks, from the device box out to the outer edge of the outermost ring: upper row n+
# ring, n-well edge, p+ ring; lower row p+ ring, n-well ring with its n+ tap. The ringed device
# sits that far from the region's side and DY_RING(type) away from the channel, so that its
# outermost ring ends RING_EDGE into the channel.
set RING_S(p) [expr {$RING_GAP(p) + $NRING_W + $NW_ENC + $NW_SP + $PRING_W}]
set RING_S(n) [expr {$RING_GAP(n) + $PRING_W + $NW_SP + $NW_ENC + $NRING_W + $NW_ENC}]
foreach t {p n} { set DY_RING($t) [expr {$RING_S($t) - $RING_EDGE}] }
set RING_CLR   0.65  ;# outermost ring (p+ Activ, or n-well) to the next device or tap (NW.f1, NW.d1)
array set GX {}
foreach {g type x0 x1} $GROUPS { set GX($g) [list $type $x0 $x1 [expr {$x0 + $TAP_W + $TAP_GAP}]] }
array set RBOX {}  ;# ringed device: {x0 y0 x1 y1} of its box (lower row: y from the row's top)
array set RTYPE {} ;# ringed device: p or n
array set RGATE {} ;# ringed device: x of its gate line (it crosses the rings)
array set RBRIDGE {} ;# ringed device: {x y} of its source stripes (y their middle), joined to the inner ring
set LOWER {}       ;# {def bx1 by2 x inst dy}: NMOS cells to place once the channel is known
foreach {path type w l ng d gnet s group} $DEVICES {
  lassign $GX($group) gtype x0 x1 cursor
  set ringed [expr {$path in $RINGED}]
  set dy [expr {$ringed ? $DY_RING($type) : 0.0}]
  if {$gtype ne $type} { error "$path is $type but group $group is $gtype" }
  set wf [fmt [expr {double($w) / $ng}]]
  set up [expr {$type eq "p"}]
  set kind [expr {$up ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
  # the gate contacts of all fingers joined in the cell (conn_gates): one gate line a device
  set def [magic::gencell_makecell sg13g2::$kind w $wf l $l nf $ng \
               topc [expr {!$up}] botc $up viagate 0 conn_gates [expr {$ng > 1}]]
  lassign [defbbox $def] bx1 by1 bx2 by2
  if {$by2 - $by1 > ($up ? $ROW_P : $ROW_N)} { error "$path is [expr {$by2 - $by1}] um tall: raise ROW_P/ROW_N" }
  set gap [expr {$up ? $DEV_GAP_P : $DEV_GAP_N}]
  set inst [string map {. _} $path]
  # a ringed device: its rings and their clearance before it
  if {$ringed} {
    set first [expr {$cursor < $x0 + $TAP_W + $TAP_GAP + 0.001}]
    set cursor [expr {$cursor - ($first ? 0 : $gap) + $RING_CLR + ($first ? 0.7 : 0) + $RING_S($type)}]
  }
  if {$up} {
    getcell $def child $bx1 $by1 parent [fmt $cursor] [fmt $dy]
    set half u; set y0 0
    set box [list $cursor $dy [expr {$cursor + $bx2 - $bx1}] [expr {$dy + $by2 - $by1}]]
  } else {
    getcell $def child $bx1 $by2 parent [fmt $cursor] [fmt [expr {$YT_TRIAL - $dy}]]
    lappend LOWER [list $def $bx1 $by2 $cursor $inst $dy]
    set half l; set y0 $YT_TRIAL
    set box [list $cursor [expr {-$dy - ($by2 - $by1)}] [expr {$cursor + $bx2 - $bx1}] [expr {-$dy}]]
  }
  identify $inst
  set cursor [expr {$cursor + ($bx2 - $bx1) + ($ringed ? $RING_S($type) + $RING_CLR : $gap)}]
  if {$cursor - ($ringed ? 0 : $gap) > $x1 - $TAP_W - $TAP_GAP} { error "group $group overflows its region: widen it in GROUPS" }
  lset GX($group) 3 $cursor
  if {$ringed} {
    set RBOX($inst) $box
    set RTYPE($inst) $type
    lassign $box c0 d0 c1 d1
    set top [expr {$up ? $ROW_P + $TAP_W : $ROW_N + $TAP_W}]
    # above the upper row only the cell's edge; below the lower row the passives (PGAP)
    if {($up ? $d1 : -$d0) + $RING_S($type) > $top + ($up ? 1.0 : $PGAP - 1.0)} { error "$path and its rings are taller than the row: raise ROW_P/ROW_N" }
  }
  # stripes: k = 0..ng, drain on the inner stripes when ng is even, else on the even ones
  if {$ng == 1} {
    lassign [labelxy $inst/D] sx0 sy
    lassign [labelxy $inst/S] sx1 sy
    lassign [labelxy $inst/G] gx gy
    pin $gnet g $gx [expr {$gy - $y0}] $half
    if {$ringed} { lappend RGATE($inst) $gx }
  } else {
    lassign [labelxy $inst/D0] sx0 sy
    lassign [labelxy $inst/S1] sx1 sy
    lassign [labelxy $inst/G] gx gy
    # the gate line from the middle finger
    set gx [expr {$gx + ($sx1 - $sx0) * ($ng / 2)}]
    pin $gnet g $gx [expr {$gy - $y0}] $half
    if {$ringed} { lappend RGATE($inst) $gx }
  }
  set pitch [expr {$sx1 - $sx0}]
  # each stripe's via sits near the stripe's channel end (the label is at its middle)
  set sy [expr {$sy - ($up ? 1 : -1) * max(0.0, $wf / 2.0 - 0.45)}]
  for {set k 0} {$k <= $ng} {incr k} {
    set isd [expr {$ng % 2 == 0 ? $k % 2 == 1 : $k % 2 == 0}]
    set n [expr {$isd ? $d : $s}]
    set x [expr {$sx0 + $k * $pitch}]
    # in a ring group a stripe on the inner ring's net (the sources) joins that ring in Metal1
    # at its far end instead of dropping to the channel: no Metal3 beside the drains' drops
    if {$ringed && $n eq ($up ? "vddh" : "vss")} {
      lappend RBRIDGE($inst) [list $x [expr {$sy - $y0 + ($up ? 1 : -1) * max(0.0, $wf / 2.0 - 0.45)}]]
      continue
    }
    pin $n sd $x [expr {$sy - $y0}] $half
  }
  if {!$up} { select cell $inst; delete }
}
# Rings of a ringed device, from its box (row coordinates): {inner outer nwell}, each
# {net diff cont width box}, box the ring's outer edge; nwell: the n-well's outer box (upper
# row: a plate under the n+ ring and the device; lower row: a ring, the last two the inner box).
proc grow {b d} { lassign $b x0 y0 x1 y1; list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}] }
proc ringgeom {inst} {
  global RBOX RTYPE RING_GAP NRING_W PRING_W NW_ENC NW_SP
  set b $RBOX($inst)
  if {$RTYPE($inst) eq "p"} {
    set n1 [grow $b [expr {$RING_GAP(p) + $NRING_W}]]
    set nw [grow $n1 $NW_ENC]
    set p1 [grow $nw [expr {$NW_SP + $PRING_W}]]
    return [list [list vddh hvnsd hvnsc $NRING_W $n1] [list vss hvpsd hvpsc $PRING_W $p1] [list $nw]]
  }
  set p1 [grow $b [expr {$RING_GAP(n) + $PRING_W}]]
  set nwi [grow $p1 $NW_SP]
  set n1 [grow $nwi [expr {$NW_ENC + $NRING_W}]]
  set nw [grow $n1 $NW_ENC]
  return [list [list vss hvpsd hvpsc $PRING_W $p1] [list vddh hvnsd hvnsc $NRING_W $n1] [list $nw $nwi]]
}
# tap columns of each group reach their supply strap in Metal1; a ring group's inner ring drops
# in Metal3 from its corner next to the channel (kind r: a via stack from Metal1), its outer
# ring in Metal1 from its own corner there
foreach inst [array names RBOX] {
  set up [expr {$RTYPE($inst) eq "p"}]
  set h [expr {$up ? "u" : "l"}]
  lassign [ringgeom $inst] inner outer
  foreach rg [list $inner $outer] kind {r g} {
    lassign $rg net diff cont w rb
    lassign $rb r0 s0 r1 s1
    if {$up} { set y [expr {$s0 + $w / 2.0}] } else { set y [expr {$s1 - $w / 2.0}] }
    pin $net $kind [expr {$r0 + $w / 2.0}] $y $h
  }
}
foreach {g type x0 x1} $GROUPS {
  set up [expr {$type eq "p"}]
  set h [expr {$up ? "u" : "l"}]
  foreach x [list [expr {$x0 + $TAP_W / 2.0}] [expr {$x1 - $TAP_W / 2.0}]] {
    pin [expr {$up ? "vddh" : "vss"}] g $x [expr {$up ? 0.3 : -0.3}] $h
  }
}

# ---- capacitors: cells and the x of their ends (the y follow once the rows are placed) ----
set PASS {}        ;# {inst type def xc level n1 n2 orient}
set RISERS {}      ;# {net x level}: ends that rise in Metal4 to their net's lower strap
lassign $GX(ramp_n) t cx0
set cx [expr {$cx0 + 0.5}]
foreach {path type w l n1 n2 xc level} $PASSIVES {
  set inst $path
  set def [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
  lassign [defbbox $def] bx1 by1 bx2 by2
  set xc [expr {$cx - $bx1}]
  set cx [expr {$xc + $bx2 + $CAP_GAP}]
  lappend RISERS [list $n1 [expr {$xc + max(0.0, $bx2 - 2.6)}] $level]
  if {$n2 ne "vss"} { lappend RISERS [list $n2 [expr {$xc + $bx2 - 0.3}] $level] }
  lappend PASS [list $inst $type $def $xc $level $n1 $n2 90]
}
set CAPX1 $cx
# ---- the mirror array: x of its columns, devices and ring (y once the rows are placed) ----
set UDEF [magic::gencell_makecell sg13g2::sg13_hv_nmos w $ARR_W l $ARR_L nf 1 topc 1 botc 0 viagate 0]
lassign [defbbox $UDEF] ux1 uy1 ux2 uy2
set APX [expr {$ux2 - $ux1 + 1.0}]            ;# column pitch
set A_TP 0.9                                  ;# Metal2 track pitch in a zone
set A_RG 0.45                                 ;# device box to the p+ ring (pSD to a gate 0.40)
set A_RW 0.5                                  ;# p+ ring width
# the ring's right edge 1 um left of the ramp group's region, the devices inside it
lassign $GX(ramp_n) t rx0
set AR_X1 [expr {$rx0 - 1.0}]
set AD_X1 [expr {$AR_X1 - $A_RW - $A_RG}]
set AD_X0 [expr {$AD_X1 - 3 * $APX + 1.0}]
set AR_X0 [expr {$AD_X0 - $A_RG - $A_RW}]
array set ACX {}
set k 0
foreach n [lreverse $ACOLS] { set ACX($n) [expr {$AR_X0 - 1.2 - $k * $A_TP}]; incr k }
set ARISERS {vbm vss md}   ;# rise from their columns, left to right (landings keep that order)
if {$AR_X0 - 1.2 - 5 * $A_TP < 1.0} { error "the mirror array does not fit left of the ramp group: move it" }
# ---- nets, riser landings, the SPAD pad; which nets get one strap for both rows ----
array set XMIN {}
array set XMAX {}
proc span {key x} {
  global XMIN XMAX
  if {![info exists XMIN($key)] || $x < $XMIN($key)} { set XMIN($key) $x }
  if {![info exists XMAX($key)] || $x > $XMAX($key)} { set XMAX($key) $x }
}
foreach p $PINS { lassign $p n kind x y h; span $n,$h $x }
# Metal1 lines (gates, tap columns) and Metal3 drops (stripes) of both rows
set M1X {}
set M3X {}
set M3X_L {}
array set PK {}    ;# PK(net,half): {kind x} of each pin
foreach p $PINS {
  lassign $p n kind x y h
  if {$kind eq "g"} { lappend M1X $x } else { lappend M3X $x; if {$h eq "l"} { lappend M3X_L $x } }
  lappend PK($n,$h) [list [expr {$kind eq "r" ? "sd" : $kind}] $x]
}
set LANDS {}       ;# {net x_from x_landing}
set M4X {}
foreach ps $PASS {
  lassign $ps inst type def xc level n1 n2
  if {$type eq "cap_cmim" && $n2 eq "vss"} { lassign [defbbox $def] bx1 by1 bx2 by2; lappend M4X [expr {$xc + $bx2 - 0.3}] }
}
# An end within 6 um of a higher end (or an earlier one on its level) of the same net joins
# that end in Metal4 below the NMOS row instead of rising itself.
set JOIN {}
for {set i 0} {$i < [llength $RISERS]} {incr i} {
  lassign [lindex $RISERS $i] n px lv
  set to -1
  for {set j 0} {$j < [llength $RISERS] && $to < 0} {incr j} {
    lassign [lindex $RISERS $j] m qx lw
    if {$j != $i && $m eq $n && abs($qx - $px) < 6.0 && ($lw < $lv || ($lw == $lv && $j < $i))} { set to $j }
  }
  lappend JOIN $to
}
foreach r $RISERS to $JOIN {
  lassign $r n px
  if {$to >= 0} { lappend LANDS [list $n $px join$to]; continue }
  if {![info exists XMIN($n,l)]} { error "$n rises from a passive but has no device in the NMOS row" }
  set x [freex $px $M3X_L $SEP_M3 $M4X 1.6]
  lappend M4X $x
  lappend LANDS [list $n $px $x]
  puts "riser $n: from x [fmt $px], lands at x [fmt $x]"
  span $n,l $x
}

# the array's risers: landings to the right of their columns and of each other, in column
# order; their Metal4 jogs step down from left to right, so that no riser crosses another's jog
set lastx -1e9
foreach n $ARISERS {
  set x [expr {max($ACX($n), $lastx + 1.6)}]
  while 1 {
    set ok 1
    foreach o $M3X_L { if {abs($o - $x) < $SEP_M3} { set ok 0; break } }
    foreach o $M4X { if {abs($o - $x) < 1.6} { set ok 0; break } }
    if {$ok} break
    set x [expr {$x + 0.05}]
  }
  lappend M4X $x
  lappend LANDS [list $n $ACX($n) $x]
  set lastx $x
  puts "riser $n (array): from x [fmt $ACX($n)], lands at x [fmt $x]"
  span $n,l $x
}

# A net with pins in both rows gets one strap in the middle of the channel (a "shared level")
# when no drop of it crosses a drop of another shared net on the same layer: a PMOS drop to a
# level passes every level above it, an NMOS drop every level below it. Otherwise it gets one
# strap in each half, joined by a Metal1 link.
proc clash {above below} {
  # PMOS pins of the lower net against NMOS pins of the upper net
  global PK SEP_SD SEP_G
  if {![info exists PK($below,u)] || ![info exists PK($above,l)]} { return 0 }
  foreach a $PK($below,u) {
    lassign $a ka xa
    foreach b $PK($above,l) {
      lassign $b kb xb
      if {$ka eq $kb && abs($xa - $xb) < ($ka eq "g" ? $SEP_G : $SEP_SD)} { return 1 }
    }
  }
  return 0
}
proc fits {lev n} {
  # spans on one level must not overlap
  global XMIN XMAX
  foreach m $lev {
    if {$XMIN($n,s) < $XMAX($m,s) + 1.2 && $XMIN($m,s) < $XMAX($n,s) + 1.2} { return 0 }
  }
  return 1
}
set CAND {}
foreach key [array names XMIN *,u] {
  set n [lindex [split $key ,] 0]
  # the nets that rise from the passives land in the lower half (their Metal3 landing there
  # meets only NMOS drops), so they keep a strap in each half
  if {$n in {vddh vss} || ![info exists XMIN($n,l)] || [lsearch -index 0 $RISERS $n] >= 0} continue
  set XMIN($n,s) [expr {min($XMIN($n,u), $XMIN($n,l))}]
  set XMAX($n,s) [expr {max($XMAX($n,u), $XMAX($n,l))}]
  lappend CAND [list $n [expr {[llength $PK($n,u)] + [llength $PK($n,l)]}]]
}
set LEVELS {}      ;# top down, each a list of nets
set SPLIT {}
foreach c [lsort -integer -decreasing -index 1 [lsort -index 0 $CAND]] {
  set n [lindex $c 0]
  set done 0
  # an existing level first, then a new level at each place, top down
  set nl [llength $LEVELS]
  for {set i 0} {$i < 2 * $nl + 1 && !$done} {incr i} {
    if {$i < $nl} {
      set at $i
      if {![fits [lindex $LEVELS $at] $n]} continue
      set trial [lreplace $LEVELS $at $at [concat [lindex $LEVELS $at] $n]]
    } else {
      set at [expr {$i - $nl}]
      set trial [linsert $LEVELS $at [list $n]]
    }
    set ok 1
    for {set j 0} {$j < [llength $trial] && $ok} {incr j} {
      if {$j < $at} { foreach m [lindex $trial $j] { if {[clash $m $n]} { set ok 0 } } }
      if {$j > $at} { foreach m [lindex $trial $j] { if {[clash $n $m]} { set ok 0 } } }
    }
    if {$ok} { set LEVELS $trial; set done 1 }
  }
  if {!$done} { lappend SPLIT $n }
}
# Order the levels so that a net with more PMOS pins sits higher (shorter drops), swapping
# neighbours while that shortens the drops and no drop crosses another (bounded passes).
proc levelcost {lev k nl} {
  global PK
  set c 0
  foreach n $lev { set c [expr {$c + [llength $PK($n,u)] * $k + [llength $PK($n,l)] * ($nl - 1 - $k)}] }
  return $c
}
set nl [llength $LEVELS]
for {set pass 0} {$pass < $nl} {incr pass} {
  for {set k 0} {$k < $nl - 1} {incr k} {
    set a [lindex $LEVELS $k]
    set b [lindex $LEVELS [expr {$k + 1}]]
    set gain [expr {[levelcost $a $k $nl] + [levelcost $b [expr {$k + 1}] $nl] - [levelcost $b $k $nl] - [levelcost $a [expr {$k + 1}] $nl]}]
    if {$gain <= 0} continue
    set ok 1
    foreach m $b { foreach n $a { if {[clash $m $n]} { set ok 0 } } }
    if {$ok} { set LEVELS [lreplace $LEVELS $k [expr {$k + 1}] $b $a] }
  }
}
# links of the split nets (and of the supplies' few pins in the other row)
set SHARED [concat {*}$LEVELS]
set LINKS {}
foreach key [lsort [array names XMIN *,u]] {
  set n [lindex [split $key ,] 0]
  if {![info exists XMIN($n,l)] || $n in $SHARED} continue
  set lo [expr {max($XMIN($n,u), $XMIN($n,l))}]
  set hi [expr {min($XMAX($n,u), $XMAX($n,l))}]
  set x [freex [expr {($lo + $hi) / 2.0}] $M1X $SEP_M1]
  lappend M1X $x
  lappend LINKS [list $n $x]
  span $n,u $x
  span $n,l $x
}
set SHARED [concat {*}$LEVELS]
puts "shared levels: [llength $LEVELS] ([join $LEVELS { | }]); linked: [lsort -index 0 $LINKS]"

# ---- tracks of each half: the supply strap nearest its row, then the other nets left to
# right, sharing a track where spans do not overlap ----
array set TRK {}
foreach {h first} {u vddh l vss} {
  set keys [lsort -command {apply {{a b} {
    global XMIN
    expr {$XMIN($a) < $XMIN($b) ? -1 : ($XMIN($a) > $XMIN($b) ? 1 : 0)}
  }}} [array names XMIN *,$h]]
  set TRACKS($h) [list 1e9]
  set TRK($first,$h) 0
  foreach key $keys {
    set n [lindex [split $key ,] 0]
    if {[info exists TRK($key)] || $n in $SHARED} continue
    set t 1
    while {$t < [llength $TRACKS($h)] && [lindex $TRACKS($h) $t] + 1.2 > $XMIN($key)} { incr t }
    if {$t == [llength $TRACKS($h)]} { lappend TRACKS($h) 0 }
    lset TRACKS($h) $t $XMAX($key)
    set TRK($key) $t
  }
}
# y of each track, top down: upper tracks, shared levels, lower tracks (last one the vss strap)
set SLOTS {}
for {set t 0} {$t < [llength $TRACKS(u)]} {incr t} { lappend SLOTS [list u $t [expr {$t == 0 ? $SUPPLY_W : 0.3}]] }
for {set t 0} {$t < [llength $LEVELS]} {incr t} { lappend SLOTS [list s $t 0.3] }
for {set t [expr {[llength $TRACKS(l)] - 1}]} {$t >= 0} {incr t -1} { lappend SLOTS [list l $t [expr {$t == 0 ? $SUPPLY_W : 0.3}]] }
array set SLOTY {}
set y [expr {-$CH_EDGE}]
set prev 0.3
set prevq 0
foreach sl $SLOTS {
  lassign $sl h t wd
  set q 0
  if {$h eq "s"} { foreach n [lindex $LEVELS $t] { if {$n in $QUIET} { set q 1 } } }
  if {$y < -$CH_EDGE} { set y [expr {$y - $CH_SPACE - ($wd > 0.3 || $prev > 0.3 ? 0.2 : 0) - ($q || $prevq ? $QUIET_SP : 0)}] }
  set SLOTY($h,$t) [list [expr {$y - $wd / 2.0}] $wd]
  set y [expr {$y - $wd}]
  set prev $wd
  set prevq $q
}
set Y_L [expr {$y - $CH_EDGE}]
array set TY {}
foreach key [array names TRK] {
  lassign [split $key ,] n h
  set TY($key) $SLOTY($h,$TRK($key))
}
for {set t 0} {$t < [llength $LEVELS]} {incr t} {
  foreach n [lindex $LEVELS $t] {
    set TY($n,u) $SLOTY(s,$t)
    set TY($n,l) $SLOTY(s,$t)
    set XMIN($n,u) $XMIN($n,s); set XMAX($n,u) $XMAX($n,s)
    set XMIN($n,l) $XMIN($n,s); set XMAX($n,l) $XMAX($n,s)
  }
}

# ---- the NMOS row at its place; lower pins to absolute y ----
foreach c $LOWER {
  lassign $c def bx1 by2 x inst dy
  getcell $def child $bx1 $by2 parent [fmt $x] [fmt [expr {$Y_L - $dy}]]
  identify $inst
}
set P2 {}
foreach p $PINS {
  lassign $p n kind x y h
  if {$h eq "l"} { set y [expr {$y + $Y_L}] }
  lappend P2 [list $n $kind $x $y $h]
}
set PINS $P2

# ---- taps around each group: a stripe on the outer edge and a column at each side ----
set Y_TB [expr {$Y_L - $ROW_N - $TAP_W}]      ;# bottom of the NMOS row's tap stripe
foreach {g type x0 x1} $GROUPS {
  if {$type eq "p"} {
    set diff hvnsd; set cont hvnsc
    set ya 0; set yb [expr {$ROW_P + $TAP_W}]; set ys [expr {$ROW_P}]
  } else {
    set diff hvpsd; set cont hvpsc
    set ya $Y_TB; set yb $Y_L; set ys $Y_TB
  }
  foreach {a1 b1 a2 b2} [list $x0 $ya [expr {$x0 + $TAP_W}] $yb \
                             [expr {$x1 - $TAP_W}] $ya $x1 $yb \
                             $x0 $ys $x1 [expr {$ys + $TAP_W}]] {
    rect $diff $a1 $b1 $a2 $b2
    rect $cont [expr {$a1 + 0.2}] [expr {$b1 + 0.2}] [expr {$a2 - 0.2}] [expr {$b2 - 0.2}]
  }
  if {$type eq "p"} {
    rect nwell [expr {$x0 - $NW_MARGIN}] [expr {-$NW_MARGIN}] [expr {$x1 + $NW_MARGIN}] [expr {$yb + $NW_MARGIN}]
  }
}
# ---- the rings of the ring groups ----
# One ring: diffusion of width w inside the outer box, contacts along it; on the channel side
# (the bottom edge in the upper row, the top edge in the lower) the contacts (and so the
# Metal1) break 0.4 um either side of each gate line that crosses there.
proc ring {diff cont w box chan gaps} {
  lassign $box x0 y0 x1 y1
  set ci [expr {($w - 0.26) / 2.0}]
  rect $diff $x0 $y0 $x1 [expr {$y0 + $w}]
  rect $diff $x0 [expr {$y1 - $w}] $x1 $y1
  rect $diff $x0 $y0 [expr {$x0 + $w}] $y1
  rect $diff [expr {$x1 - $w}] $y0 $x1 $y1
  rect $cont [expr {$x0 + $ci}] [expr {$y0 + $ci}] [expr {$x0 + $w - $ci}] [expr {$y1 - $ci}]
  rect $cont [expr {$x1 - $w + $ci}] [expr {$y0 + $ci}] [expr {$x1 - $ci}] [expr {$y1 - $ci}]
  foreach side {bottom top} ya [list [expr {$y0 + $ci}] [expr {$y1 - $w + $ci}]] {
    set segs [list [list [expr {$x0 + $ci}] [expr {$x1 - $ci}]]]
    if {$side eq $chan} {
      foreach gx [lsort -real $gaps] {
        set new {}
        foreach sg $segs {
          lassign $sg a b
          if {$gx + 0.4 <= $a || $gx - 0.4 >= $b} { lappend new $sg; continue }
          if {$gx - 0.4 - $a >= 0.3} { lappend new [list $a [expr {$gx - 0.4}]] }
          if {$b - $gx - 0.4 >= 0.3} { lappend new [list [expr {$gx + 0.4}] $b] }
        }
        set segs $new
      }
    }
    foreach sg $segs { lassign $sg a b; rect $cont $a $ya $b [expr {$ya + 0.26}] }
  }
}
proc absbox {b off} { lassign $b x0 y0 x1 y1; list $x0 [expr {$y0 + $off}] $x1 [expr {$y1 + $off}] }
set RZONE_N {}     ;# {x0 x1}: lower-row ring zones, where the tap stripe breaks
foreach g [lsort [array names RBOX]] {
  set up [expr {$RTYPE($g) eq "p"}]
  set off [expr {$up ? 0.0 : $Y_L}]
  lassign [ringgeom $g] inner outer wells
  set nw [absbox [lindex $wells 0] $off]
  lassign $nw a0 b0 a1 b1
  if {$up} {
    # the moat: the group's n-well cut back RING_CLR from the p+ ring, then the ring's own n-well
    lassign [grow [absbox [lindex $outer 4] $off] $RING_CLR] m0 n0 m1 n1
    if {$n1 > $ROW_P - 0.62} { error "$g: its p+ ring comes within 0.62 um of the group's top tap stripe: raise ROW_P" }
    box values [fmt $m0] [fmt $n0] [fmt $m1] [fmt $n1]
    erase nwell
    rect nwell $a0 $b0 $a1 $b1
  } else {
    # the group's tap stripe breaks RING_CLR either side of the n-well ring
    box values [fmt [expr {$a0 - $RING_CLR - $TAP_W}]] [fmt $Y_TB] [fmt [expr {$a1 + $RING_CLR + $TAP_W}]] [fmt [expr {$Y_TB + $TAP_W}]]
    erase hvpsc
    erase hvpsd
    foreach {e0 e1} [list [expr {$a0 - $RING_CLR - $TAP_W}] [expr {$a0 - $RING_CLR}] [expr {$a1 + $RING_CLR}] [expr {$a1 + $RING_CLR + $TAP_W}]] {
      rect hvpsd $e0 $Y_TB $e1 [expr {$Y_TB + $TAP_W}]
      rect hvpsc [expr {$e0 + 0.2}] [expr {$Y_TB + 0.2}] [expr {$e1 - 0.2}] [expr {$Y_TB + $TAP_W - 0.2}]
    }
    lappend RZONE_N [list [expr {$a0 - $RING_CLR}] [expr {$a1 + $RING_CLR}]]
    lassign [absbox [lindex $wells 1] $off] c0 d0 c1 d1
    rect nwell $a0 $b0 $a1 $d0
    rect nwell $a0 $d1 $a1 $b1
    rect nwell $a0 $b0 $c0 $b1
    rect nwell $c1 $b0 $a1 $b1
  }
  foreach rg [list $inner $outer] {
    lassign $rg net diff cont w rb
    ring $diff $cont $w [absbox $rb $off] [expr {$up ? "bottom" : "top"}] $RGATE($g)
  }
  # source stripes to the inner ring's far edge (its contacts' Metal1)
  lassign [absbox [lindex $inner 4] $off] r0 s0 r1 s1
  set w [lindex $inner 3]
  if {[info exists RBRIDGE($g)]} {
    foreach br $RBRIDGE($g) {
      lassign $br x y
      set y [expr {$y + $off}]
      if {$up} { set ye [expr {$s1 - $w / 2.0}] } else { set ye [expr {$s0 + $w / 2.0}] }
      rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ye
    }
  }
  lassign [absbox [lindex $outer 4] $off] r0 s0 r1 s1
  puts "rings $g: x [fmt $r0]..[fmt $r1], y [fmt $s0]..[fmt $s1] um"
}

# x ranges of the NMOS row's tap stripes (where guard rings and cmim plates tie to vss)
proc on_stripe {x} {
  global GROUPS RZONE_N
  foreach z $RZONE_N { lassign $z z0 z1; if {$x > $z0 - 0.6 && $x < $z1 + 0.6} { return 0 } }
  foreach {g type x0 x1} $GROUPS {
    if {$type eq "n" && $x > $x0 + 0.6 && $x < $x1 - 0.6} { return 1 }
  }
  return 0
}

# ---- passives below the NMOS row ----
set YP0 [expr {$Y_TB - $PGAP}]                 ;# top of level 0
set YSTRIPE [expr {$Y_TB + $TAP_W / 2.0}]      ;# centre of the vss tap stripe
set RISEFROM {}    ;# {net x y}: where each Metal4 riser starts
set VBNXY {}
foreach ps $PASS {
  lassign $ps inst type def xc level n1 n2 orient
  set ytop [expr {$YP0 - $level * $LEVEL_H}]
  lassign [defbbox $def] bx1 by1 bx2 by2
  if {$type eq "cap_cmim"} {
    set yc [expr {$ytop - $by2}]
    getcell $def child 0 0 parent [fmt $xc] [fmt $yc]
    identify $inst
    # top plate: TopMetal1 (metal6) tab from the plate, 2 um in from its right edge, to a
    # metal6-metal4 stack above it
    set ys [expr {$ytop + 1.0}]
    set xt [expr {$xc + max(0.0, $bx2 - 2.6)}]
    rect metal6 [expr {$xt - 0.82}] $yc [expr {$xt + 0.82}] [expr {$ys + 0.82}]
    via metal4 metal6 $xt $ys
    lappend RISEFROM [list $n1 $xt $ys]
    set xb [expr {$xc + $bx2 - 0.3}]
    if {$n2 eq "vss"} {
      # bottom plate: Metal5 tab from the plate's upper right corner to the vss tap stripe
      if {![on_stripe $xb]} { error "$inst: its bottom-plate tab at x $xb finds no NMOS tap stripe: move it" }
      rect metal5 [expr {$xb - 0.3}] [expr {$ytop - 0.1}] [expr {$xb + 0.3}] $YSTRIPE
      via metal1 metal5 $xb $YSTRIPE
    } else {
      # bottom plate: Metal5 tab up from its upper right corner to a Metal4 riser (b0, b1)
      set yb [expr {$ytop + 2.2}]
      rect metal5 [expr {$xb - 0.3}] [expr {$ytop - 0.1}] [expr {$xb + 0.3}] [expr {$yb + 0.3}]
      via metal4 metal5 $xb $yb
      lappend RISEFROM [list $n2 $xb $yb]
    }
  } else {
    set yc [expr {$ytop - $bx2}]
    getcell $def $orient child 0 0 parent [fmt $xc] [fmt $yc]
    identify $inst
    foreach lab {R1 R2} n [list $n1 $n2] {
      lassign [labelxy $inst/$lab] px py
      rect metal2 [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$px + 0.25}] [expr {$py + 0.25}]
      via metal2 metal3 $px $py
      if {$n eq "vbn"} {
        rect metal3 [expr {$px - 0.4}] [expr {$py - 0.4}] [expr {$px + 0.4}] [expr {$py + 0.4}]
        set VBNXY [list $px $py]
      } else {
        rect metal3 [expr {$px - 0.25}] [expr {$py - 0.3}] [expr {$px + 0.25}] [expr {$py + 0.3}]
        via metal3 metal4 $px $py
        lappend RISEFROM [list $n $px $py]
      }
    }
    # guard ring ties: Metal1 from inside the ring's top edge to the vss tap stripe
    set nt 0
    for {set k 1} {$k < 10} {incr k} {
      set x [expr {$xc + $by1 + ($by2 - $by1) * $k / 10.0}]
      if {![on_stripe $x]} continue
      set bad 0
      foreach m $M4X { if {abs($m - $x) < 1.0} { set bad 1 } }
      if {$bad} continue
      rect metal1 [expr {$x - 0.15}] [expr {$yc + $bx2 - 0.2}] [expr {$x + 0.15}] [expr {$Y_TB + 0.5}]
      incr nt
    }
    if {$nt == 0} { error "$inst: no guard-ring tie reaches an NMOS tap stripe: move it" }
  }
}

# ---- the mirror array, its ring, columns and resistors (left of the capacitors) ----
# y bottom up from the ring's outer bottom edge (AY0, set once the height is known)
set AZ {}          ;# per zone: {{net y} ...} relative
set AROWY {}       ;# per row: the device centre, relative
set y [expr {$A_RW + 0.5}]
for {set r 0} {$r <= 4} {incr r} {
  set tr {}
  set k 0
  foreach n [dict get $AZONES $r] { lappend tr [list $n [expr {$y + 0.15 + $k * $A_TP}]]; incr k }
  lappend AZ $tr
  set y [expr {$y + ($k - 1) * $A_TP + 0.3 + 0.6}]
  if {$r < 4} {
    lappend AROWY [expr {$y - $uy1}]
    set y [expr {$y + $uy2 - $uy1 + 0.6}]
  }
}
set AH [expr {$y - 0.6 + 0.5 + $A_RW}]
set AY1 $YP0
set AY0 [expr {$AY1 - $AH}]
proc atrack {r n} {
  global AZ AY0
  foreach t [lindex $AZ $r] { lassign $t m y; if {$m eq $n} { return [expr {$AY0 + $y}] } }
  error "array zone $r has no $n track"
}
array set CVIA {}  ;# column net: y of its vias
foreach {c r inst dn gn} $ARRAY {
  set xc [expr {$AD_X0 + $c * $APX - $ux1}]
  set yc [expr {$AY0 + [lindex $AROWY $r]}]
  getcell $UDEF child 0 0 parent [fmt $xc] [fmt $yc]
  identify $inst
  lassign [labelxy $inst/D] xd yd
  lassign [labelxy $inst/S] xs ys
  lassign [labelxy $inst/G] xg yg
  foreach x [list $xd $xs] n [list $dn vss] {
    set ty [atrack $r $n]
    rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.2}] [expr {$x + 0.13}] $yd
    via metal1 metal2 $x $ty
  }
  set ty [atrack [expr {$r + 1}] $gn]
  rect metal1 [expr {$xg - 0.13}] $yg [expr {$xg + 0.13}] [expr {$ty + 0.2}]
  via metal1 metal2 $xg $ty
}
# tracks to their columns; vss tracks also tie to the ring's left side
ring hvpsd hvpsc $A_RW [list $AR_X0 $AY0 $AR_X1 $AY1] none {}
for {set r 0} {$r <= 4} {incr r} {
  foreach t [lindex $AZ $r] {
    lassign $t n y
    set y [expr {$AY0 + $y}]
    rect metal2 [expr {$ACX($n) - 0.15}] [expr {$y - 0.15}] [expr {$AD_X1 + 0.15}] [expr {$y + 0.15}]
    via metal2 metal3 $ACX($n) $y
    lappend CVIA($n) $y
    if {$n eq "vss"} { via metal1 metal2 [expr {$AR_X0 + $A_RW / 2.0}] $y }
  }
}
# the strap rppd at row 1's height, left of the columns: R1 iref, R2 vbn, its guard ring vss
set RSDEF [magic::gencell_makecell sg13g2::rppd w 1 l 1 bar 0]
lassign [defbbox $RSDEF] sx1 sy1 sx2 sy2
set rsx [expr {$ACX(iref) - 1.0 - $sx2}]
getcell $RSDEF child 0 0 parent [fmt $rsx] [fmt [expr {$AY0 + [lindex $AROWY 1]}]]
identify XRstrap
set RESEND {}      ;# {net x y}: resistor ends and guards joined to the columns in Metal2
foreach lab {R1 R2 B} n {iref vbn vss} {
  lassign [labelxy XRstrap/$lab] px py
  lappend RESEND [list $n $px $py [expr {$lab eq "B"}]]
}
# the 1 MOhm rhigh under the array: six 56 um legs in series (the schematic's l = 56u b = 5), each
# along x with its guard ring, the rings abutting; the chain's two free ends on the left, next
# to the columns (vbn, vbm); the legs join in Metal2, the rings tie in Metal1 to the array's ring
set RIDEF [magic::gencell_makecell sg13g2::rhigh w 0.5 l 56 bar 0]
lassign [defbbox $RIDEF] ix1 iy1 ix2 iy2
set RIP [expr {$ix2 - $ix1}]
set rix [expr {$ACX([lindex $ACOLS end]) + 1.5 - $iy1}]
set RIEND {}
for {set k 0} {$k < 6} {incr k} {
  set riy [expr {$AY0 - 1.5 + $ix1 - $k * $RIP}]
  getcell $RIDEF 90 child 0 0 parent [fmt $rix] [fmt $riy]
  identify XRiso$k
  lassign [labelxy XRiso$k/R1] ax ay
  lassign [labelxy XRiso$k/R2] bx by
  if {$ax < $bx} { lappend RIEND [list $ax $ay $bx $by] } else { lappend RIEND [list $bx $by $ax $ay] }
}
for {set k 0} {$k < 5} {incr k} {
  lassign [lindex $RIEND $k] l0x l0y r0x r0y
  lassign [lindex $RIEND [expr {$k + 1}]] l1x l1y r1x r1y
  if {$k % 2 == 0} { set x0 $r0x; set y0 $r0y; set x1 $r1x; set y1 $r1y } else { set x0 $l0x; set y0 $l0y; set x1 $l1x; set y1 $l1y }
  rect metal2 [expr {$x0 - 0.15}] [expr {$y1 - 0.15}] [expr {$x0 + 0.15}] [expr {$y0 + 0.15}]
}
lassign [lindex $RIEND 0] px py
lappend RESEND [list vbn $px $py 0]
lassign [lindex $RIEND 5] px py
lappend RESEND [list vbm $px $py 0]
set rtop [expr {$AY0 - 1.5}]
foreach f {0.25 0.5 0.75} {
  set x [expr {$rix + $iy1 + ($iy2 - $iy1) * $f}]
  rect metal1 [expr {$x - 0.15}] [expr {$rtop - 0.9}] [expr {$x + 0.15}] [expr {$AY0 + 0.3}]
}
foreach e $RESEND {
  # the resistors' ends carry the generator's own Via1 and Metal2; a guard ring only Metal1
  lassign $e n px py v1
  if {$v1} { via metal1 metal2 $px $py }
  rect metal2 [expr {min($px, $ACX($n)) - 0.15}] [expr {$py - 0.15}] [expr {max($px, $ACX($n)) + 0.15}] [expr {$py + 0.15}]
  via metal2 metal3 $ACX($n) $py
  lappend CVIA($n) $py
}
# risers start above the ring, the leftmost highest (see the landings)
set k 0
foreach n $ARISERS {
  set ry [expr {$AY1 + 0.6 + ([llength $ARISERS] - 1 - $k) * 0.8}]
  via metal3 metal4 $ACX($n) $ry
  lappend CVIA($n) $ry
  lappend RISEFROM [list $n $ACX($n) $ry]
  incr k
}
foreach n $ACOLS {
  set ys [lsort -real $CVIA($n)]
  rect metal3 [expr {$ACX($n) - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$ACX($n) + 0.15}] [expr {[lindex $ys end] + 0.15}]
}
puts "array: x [fmt $ACX([lindex $ACOLS 0])]..[fmt $AR_X1], y [fmt $AY0]..[fmt $AY1] um"

# ---- Metal4 risers from the passives to their net's lower strap ----
foreach ld $LANDS rf $RISEFROM {
  lassign $ld n px x
  lassign $rf n2 rx ry
  if {[string match join* $x]} {
    lassign [lindex $RISEFROM [string range $x 4 end]] n3 jx jy
    rect metal4 [expr {$rx - 0.15}] [expr {min($ry, $jy) - 0.15}] [expr {$rx + 0.15}] [expr {max($ry, $jy) + 0.15}]
    rect metal4 [expr {min($rx, $jx) - 0.15}] [expr {$jy - 0.15}] [expr {max($rx, $jx) + 0.15}] [expr {$jy + 0.15}]
    continue
  }
  lassign $TY($n,l) yt wd
  if {abs($x - $rx) > 0.001} {
    rect metal4 [expr {min($rx, $x) - 0.15}] [expr {$ry - 0.15}] [expr {max($rx, $x) + 0.15}] [expr {$ry + 0.15}]
  }
  rect metal4 [expr {$x - 0.15}] $ry [expr {$x + 0.15}] $yt
  via metal2 metal4 $x $yt
}

# ---- drops from each pin to its strap, links, straps ----
# A drop whose via would come within 0.6 um of a via of the same layers on the same strap
# (drops of one net from both rows on a shared level) lands on that via; drops of one net
# closer than 0.9 um on one strap are joined by a bar of their own metal along the strap.
array set VIAS {}
array set ENDS {}
proc strapvia {bot top layer x yt} {
  global VIAS ENDS
  lappend ENDS($layer,$yt) $x
  if {[info exists VIAS($bot,$yt)]} {
    foreach v $VIAS($bot,$yt) { if {abs($v - $x) < 0.6} return }
  }
  lappend VIAS($bot,$yt) $x
  via $bot $top $x $yt
}
foreach p $PINS {
  lassign $p n kind x y h
  lassign $TY($n,$h) yt wd
  set dir [expr {$h eq "u" ? 1 : -1}]
  switch $kind {
    sd {
      # Metal1 and Metal2 grown along the stripe away from the gate contacts so that the
      # stripe of a narrow device keeps the least metal area (M1.d, M2.d)
      rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1 * $dir}] [expr {$x + 0.13}] [expr {$y + 0.4 * $dir}]
      rect metal2 [expr {$x - 0.13}] [expr {$y - 0.1 * $dir}] [expr {$x + 0.13}] [expr {$y + 0.5 * $dir}]
      via metal2 metal3 $x $y
      rect metal3 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $y
      strapvia metal2 metal3 metal3 $x $yt
    }
    g {
      rect metal1 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $y
      strapvia metal1 metal2 metal1 $x $yt
    }
    r {
      via metal1 metal3 $x $y
      rect metal3 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $y
      strapvia metal2 metal3 metal3 $x $yt
    }
  }
}
foreach key [array names ENDS] {
  lassign [split $key ,] layer yt
  set xs [lsort -real $ENDS($key)]
  set a [lindex $xs 0]
  set b $a
  foreach x [concat [lrange $xs 1 end] 1e9] {
    if {$x - $b < 0.9} { set b $x; continue }
    if {$b > $a} { rect $layer [expr {$a - 0.145}] [expr {$yt - 0.145}] [expr {$b + 0.145}] [expr {$yt + 0.145}] }
    set a $x
    set b $x
  }
}
foreach lk $LINKS {
  lassign $lk n x
  lassign $TY($n,u) yu wd
  lassign $TY($n,l) yl wd
  rect metal1 [expr {$x - 0.1}] $yl [expr {$x + 0.1}] $yu
  via metal1 metal2 $x $yu
  via metal1 metal2 $x $yl
}
foreach key [array names TY] {
  lassign $TY($key) yt wd
  rect metal2 [expr {$XMIN($key) - 0.3}] [expr {$yt - $wd / 2.0}] [expr {$XMAX($key) + 0.3}] [expr {$yt + $wd / 2.0}]
}

# ---- ports (in the subcircuit's order) and probe labels, on metal in the top cell ----
proc strap_label {n {text ""}} {
  global TY XMIN
  if {$text eq ""} { set text $n }
  set key [expr {[info exists TY($n,u)] ? "$n,u" : "$n,l"}]
  if {$n eq "vss"} { set key vss,l }
  lassign $TY($key) yt wd
  set x [expr {$XMIN($key) - 0.2}]
  box values [fmt [expr {$x - 0.05}]] [fmt [expr {$yt - 0.1}]] [fmt [expr {$x + 0.05}]] [fmt [expr {$yt + 0.1}]]
  label $text c metal2
}
set i 0
foreach n $PORTS {
  incr i
  if {$n in {iref vbn}} {
    set py [lindex [lsort -real $CVIA($n)] 0]
    box values [fmt [expr {$ACX($n) - 0.1}]] [fmt [expr {$py - 0.1}]] [fmt [expr {$ACX($n) + 0.1}]] [fmt [expr {$py + 0.1}]]
    label $n c metal3
  } else {
    strap_label $n
  }
  port make $i
}
foreach n $PROBES { strap_label $n }
foreach {n text} $PROBES_INNER { strap_label $n $text }

# ---- write ----
select top cell
lassign [box values] cx1 cy1 cx2 cy2
puts "nyaqc_holdoff: [fmt [expr {$cx2 - $cx1}]] x [fmt [expr {$cy2 - $cy1}]] um, channel tracks [llength $TRACKS(u)] upper + [llength $TRACKS(l)] lower, [llength $LINKS] links, [llength $PINS] pins"
foreach n {ramp md vbm ev ho cg} {
  foreach h {u l} {
    if {[info exists XMIN($n,$h)]} { puts "strap $n ($h): x [fmt $XMIN($n,$h)] to [fmt $XMAX($n,$h)] um" }
  }
}
foreach {g type x0 x1} $GROUPS { puts "group $g: region $x0..$x1, devices end at [fmt [expr {[lindex $GX($g) 3]}]]" }
file mkdir build/layout
cd build/layout
writeall force
gds write nyaqc_holdoff.gds
quit -noprompt
