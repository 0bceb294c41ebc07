# nyaqc_core.tcl: draws the front-end core nyaqc_core (ballast, sense, quench, reset of
# spice/nyaqc_*.spice) on IHP SG13G2 with the kit's device generators, and writes
# build/layout/nyaqc_core.mag and build/layout/nyaqc_core.gds.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/nyaqc_core.tcl          (or: make layout)
#
# Floorplan (x to the right, y up), blocks side by side, left to right: the reset's logic,
# the sense with the ballast NMOS, then the drivers and the quench logic:
#   - upper row: every hv PMOS, gate contacts on its bottom edge (y = 0); lower row: every
#     hv NMOS, gate contacts on its top edge (y = Y_L), facing the PMOS across one channel of
#     horizontal Metal2 straps. Each group region (GROUPS) has hv taps on three sides (ptap
#     hvpsc in hvpsd; ntap hvnsc in hvnsd in the group's nwell). The anode's quench PMOS and
#     reset switch (RINGED) have full guard rings and a double ring between them (R5-4).
#   - the anode's strap keeps QUIET_SP more from its neighbours (its wiring budget, 20 fF).
#   - source/drain stripes drop in Metal3, gates in Metal1 (the gates of a multi-finger device
#     are joined in the cell: one line a device), one via at the strap. A strap spans only
#     its own net's pins; nets whose spans do not overlap share a track.
#   - the channel, top down: straps that only the PMOS row reaches (vddh first), "shared
#     levels" that both rows reach, straps that only the NMOS row reaches (vss last). A net
#     of both rows sits on a shared level unless one of its drops would pass a drop of
#     another shared net on the same layer (a PMOS drop passes every level above its own, an
#     NMOS drop every level below); then it has one strap in each half joined by a Metal1 link.
#   - the anode's devices meet in the middle: the sense inputs and Xbal.XMb, then Xqch.XMq
#     over Xrst.XMrst at the left of the driver group; the SPAD pad (Metal4, port anode) sits
#     on the anode strap between the sense and the drivers. The reset's driver (XMdp over
#     XMdn) sits next to the switch, the quench's rst gates and its driver chain (XMqp/XMqn,
#     x1-x3) right after it, the event gate next to them (det from the sense's right end).
#   - below the NMOS row, the passives (PASSIVES: x and a level, 0 nearest the row): the
#     reset's rppd (c end under the reset's c devices: its delay capacitor Xrst.XCd is an hv
#     NMOS gate, first in the reset's NMOS group), the ballast's cmim and rhigh side by side
#     one level lower (vgb ends next to Xbal.XMb). Ends
#     of one net near each other join in Metal4 below the row; the rest rise in Metal4 over the
#     NMOS row to their net's lower strap. Guard rings and cmim bottom plates tie in
#     Metal1/Metal5 to the NMOS row's vss tap stripe.
#
# To change a device size: edit its row in DEVICES or PASSIVES (w is the total width, as in
# the schematic; the generator gets w/ng a finger) and rerun `make layout`. The channel's
# tracks and levels follow by themselves. If a group no longer fits its region the script
# stops and names it: widen that region in GROUPS (regions of one row must not overlap; the
# next ones may move right). A taller device than ROW_P/ROW_N, or a passive whose tie finds
# no tap stripe, also stops the script with its name.
# Figures of this layout (`make layout-gds`, `signoff run -j 1 signoff/core.toml`, 2026-12-24):
# 121.45 x 65.3 um, 7912 um2 (signoff's area); anode wiring 18.2 fF (the pex netlist's
# capacitors on anode, summed); DRC, LVS, pex and core_quench_delay (1.886 ns at ss_hot) pass.

# ---------------------------------------------------------------------------------------
# Device table, keyed by the schematic's instance path (spice/nyaqc_core.spice and blocks).
# MOS: path  type(n|p hv)  w(um, total)  l(um)  ng  drain gate source  group
# Bodies: every hv NMOS on vss, every hv PMOS on vddh (taps of its group).
# Devices are packed left to right in the order of this table within their group.
set DEVICES {
  Xrst.XMcp   p  2     0.5   1  r_cx     r_c      vddh     reset_p
  Xrst.XMkp   p  2     0.5   1  r_ck     r_c      vddh     reset_p
  Xrst.XMkbp  p  2.6   0.5   1  r_ckb    r_ck     vddh     reset_p
  Xrst.XMr2p  p  5.3   0.5   1  r_relb   r_ckb    vddh     reset_p
  Xrst.XMr1p  p  5.3   0.5   1  r_relb   r_s      vddh     reset_p
  Xrst.XMs1p  p  6     0.5   1  r_ns1    ho       vddh     reset_p
  Xrst.XMs2p  p  6     0.5   1  r_s      r_arm_hb r_ns1    reset_p
  Xrst.XMabp  p  2     0.5   1  r_arm_hb arm_h    vddh     reset_p
  Xrst.XMm1p  p  2.6   0.5   1  r_mb     r_s      vddh     reset_p
  Xrst.XMm2p  p  1     0.5   1  r_mb     qg       r_nm2    reset_p
  Xrst.XMm4p  p  1     0.5   1  r_mb     rel      r_nm2    reset_p
  Xrst.XMm3p  p  1     0.5   1  r_nm2    r_ck     vddh     reset_p
  Xrst.XMw1p  p  5.3   0.5   1  r_nw1    r_cx     vddh     reset_p
  Xrst.XMw2p  p  5.3   0.5   1  r_pw     r_mb     r_nw1    reset_p
  Xrst.XMwbp  p  5.3   0.5   1  r_rstb   r_pw     vddh     reset_p
  Xrst.XCd    n  3     1     1  vss      r_c      vss      reset_n
  Xrst.XMcn   n  2     0.6   1  r_cx     r_c      vss      reset_n
  Xrst.XMkn   n  2     0.6   1  r_ck     r_c      vss      reset_n
  Xrst.XMkbn  n  1.3   0.6   1  r_ckb    r_ck     vss      reset_n
  Xrst.XMr2n  n  5.2   0.6   2  r_relb   r_ckb    r_nr1    reset_n
  Xrst.XMr1n  n  5.2   0.6   2  r_nr1    r_s      vss      reset_n
  Xrst.XMs1n  n  1.3   0.6   1  r_s      ho       vss      reset_n
  Xrst.XMs2n  n  1.3   0.6   1  r_s      r_arm_hb vss      reset_n
  Xrst.XMabn  n  1     0.6   1  r_arm_hb arm_h    vss      reset_n
  Xrst.XMm1n  n  8     0.6   2  r_mb     r_s      r_nm     reset_n
  Xrst.XMm4n  n  8     0.6   2  r_nm     rel      r_nq     reset_n
  Xrst.XMm2n  n  8     0.6   2  r_nq     qg       vss      reset_n
  Xrst.XMm3n  n  2     0.6   1  r_nm     r_ck     vss      reset_n
  Xrst.XMw1n  n  2.6   0.6   1  r_pw     r_mb     vss      reset_n
  Xrst.XMw2n  n  2.6   0.6   1  r_pw     r_cx     vss      reset_n
  Xrst.XMwbn  n  2.6   0.6   1  r_rstb   r_pw     vss      reset_n
  Xsen.XMp1   p  3     0.4   1  s_y      anode    vddh     sense_p
  Xsen.XMp2   p  3     0.4   1  s_sb     anode    s_y      sense_p
  Xsen.XMpf   p  0.3   1.2   1  vss      s_sb     s_y      sense_p
  Xsen.XMp3   p  3     0.4   1  det      s_sb     vddh     sense_p
  Xsen.XMn1   n  12    0.45  2  s_x      anode    vss      sense_n
  Xsen.XMn2   n  8     0.45  2  s_sb     anode    s_x      sense_n
  Xsen.XMnf   n  0.3   2     1  s_y      s_sb     s_x      sense_n
  Xsen.XMn3   n  2     0.45  1  det      s_sb     vss      sense_n
  Xbal.XMb    n  0.6   2     1  anode    b_vgb    vss      sense_n
  Xrst.XMrdp  p  12    0.4   2  rst      r_rstb   vddh     quench_p
  Xrst.XMdp   p  16    0.4   4  rel      r_relb   vddh     quench_p
  Xqch.XMq    p  16    0.4   4  anode    qg       vddh     quench_p
  Xqch.XMqp   p  16    0.4   4  qg       q_qx     vddh     quench_p
  Xqch.XMx3p  p  20    0.4   4  q_nx2    q_evb    vddh     quench_p
  Xqch.XMx2p  p  20    0.4   4  q_qx     rel      q_nx2    quench_p
  Xqch.XMx1p  p  4     0.4   1  q_qx     arm_h    vddh     quench_p
  Xqch.XMrbp  p  2.5   0.5   1  q_rstb   rel      vddh     quench_p
  Xqch.XMe1p  p  1     0.4   1  q_evb    det      vddh     quench_p
  Xqch.XMe2p  p  2     0.4   1  q_evb    q_rstb   vddh     quench_p
  Xqch.XMe3p  p  1     0.4   1  q_evb    q_armed  vddh     quench_p
  Xqch.XMevp  p  2.5   0.5   1  ev       q_evb    vddh     quench_p
  Xqch.XMa1p  p  0.63  0.5   1  q_armed  q_rstb   vddh     quench_p
  Xqch.XMa2p  p  0.63  0.5   1  q_armed  q_armedb vddh     quench_p
  Xqch.XMb1p  p  0.63  0.5   1  q_armedb q_armed  vddh     quench_p
  Xqch.XMb2p  p  0.63  0.5   1  q_armedb arm_h    vddh     quench_p
  Xrst.XMrdn  n  2     0.45  1  rst      r_rstb   vss      quench_n
  Xrst.XMdn   n  4     0.45  1  rel      r_relb   vss      quench_n
  Xrst.XMrst  n  16    0.45  4  anode    rst      vss      quench_n
  Xqch.XMqn   n  6     0.45  2  qg       q_qx     vss      quench_n
  Xqch.XMx1n  n  16    0.45  4  q_qx     arm_h    q_nx1    quench_n
  Xqch.XMx3n  n  16    0.45  4  q_nx1    rel      vss      quench_n
  Xqch.XMx2n  n  4     0.45  1  q_nx1    q_evb    vss      quench_n
  Xqch.XMrbn  n  1.33  0.6   1  q_rstb   rel      vss      quench_n
  Xqch.XMe1n  n  3     0.45  1  q_evb    det      q_ne1    quench_n
  Xqch.XMe2n  n  3     0.45  1  q_ne1    q_rstb   q_ne2    quench_n
  Xqch.XMe3n  n  3     0.45  1  q_ne2    q_armed  vss      quench_n
  Xqch.XMevn  n  1.33  0.6   1  ev       q_evb    vss      quench_n
  Xqch.XMa1n  n  0.67  0.6   1  q_armed  q_rstb   q_na1    quench_n
  Xqch.XMa2n  n  0.67  0.6   1  q_na1    q_armedb vss      quench_n
  Xqch.XMb1n  n  0.67  0.6   1  q_armedb q_armed  q_nb1    quench_n
  Xqch.XMb2n  n  0.67  0.6   1  q_nb1    arm_h    vss      quench_n
}
# Resistors and capacitors below the NMOS row: path  type  w(um)  l(um)  first second
#   x(um, centre)  level (0 nearest the row; 5 um a level)
#   rppd/rhigh: first = R1, second = R2, laid along x; R1 on the right unless the type is
#   followed by "/r1left"; guard ring (bulk) on vss. An end on vbn is a port pad only.
#   cap_cmim: first = top plate (C1), second = Metal5 bottom plate (C2, vss here).
set PASSIVES {
  Xrst.XRd  rppd            0.5   14    r_mb  r_c    22   0
  Xbal.XCf  cap_cmim        18.3  18.3  b_vgb vss    57.5   1
  Xbal.XRf  rhigh/r1left    0.5   72    b_vgb vbn    106     1
}
# Group regions: name  type(p: upper row | n: lower row)  x0  x1  (um). Packed from x0.
set GROUPS {
  reset_p    p    0    48
  sense_p    p   49    65.5
  quench_p   p   66.5  133
  reset_n    n    0    48
  sense_n    n   49    68
  quench_n   n   69    123
}
# Full guard rings (R5-4; "SG13G2 Layout Rules" 7.2.1: guard rings around devices tied to a
# pad, a double ring of N-Well and P+ isolators between n- and p-channel devices on one), drawn
# around each device listed here, in its place in its group:
#   an hv PMOS: an n+ tap ring in its own n-well (vddh), then outside that n-well a p+ ring
#     (vss) in the substrate, in a moat cut out of the group's n-well;
#   an hv NMOS: a p+ tap ring (vss), then outside it an n-well ring with an n+ tap (vddh); the
#     group's tap stripe breaks under it.
# Between the quench PMOS and the reset switch there are so two rings of each kind. The device
# sits farther from the channel (DY_RING) so that its rings close between it and the channel;
# its gate line crosses their channel-side edges in Metal1 through a break in their contacts
# (the diffusion stays whole). Its sources join the inner ring at the far end in Metal1; the
# inner ring drops in Metal3 from its corner to its supply strap, the outer ring in Metal1.
set RINGED {Xqch.XMq Xrst.XMrst}
# Port order of the subcircuit, and nets a bench probes (plain labels in the top cell).
set PORTS  {anode vbn ho arm_h ev vddh vss}
# Inner nets of the blocks that a bench probes (bench/oxide.sp): labelled with the name that
# the extraction gives them after LVS (instance and net joined by "_"), so that the name holds
# under a layout fault too: {script net  label}. A deck probes them as v(xcore.xqch_qx).
set PROBES {det rst qg rel}
set PROBES_INNER {q_qx xqch_qx  q_evb xqch_evb  s_sb xsen_sb  r_c xrst_c}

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
set QUIET      {anode} ;# the level of these nets keeps QUIET_SP more from its neighbours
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

cellname rename (UNNAMED) nyaqc_core
load nyaqc_core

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

# ---- passives: cells and the x of their ends (the y follow once the rows are placed) ----
set PASS {}        ;# {inst type def xc level n1 n2 orient}
set RISERS {}      ;# {net x level}: ends that rise in Metal4 to their net's lower strap
foreach {path type w l n1 n2 xc level} $PASSIVES {
  set inst [string map {. _} $path]
  set orient 90
  if {[string match */r1left $type]} { set orient 270; set type [lindex [split $type /] 0] }
  if {$type eq "cap_cmim"} {
    set def [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    lappend RISERS [list $n1 [expr {$xc + max(0.0, $w / 2.0 - 2.0)}] $level]
  } else {
    set def [magic::gencell_makecell sg13g2::$type w $w l $l bar 0]
    getcell $def $orient child 0 0 parent [fmt $xc] $YT_TRIAL
    identify $inst
    foreach lab {R1 R2} n [list $n1 $n2] {
      lassign [labelxy $inst/$lab] px py
      if {$n ne "vbn"} { lappend RISERS [list $n $px $level] }
    }
    select cell $inst
    delete
  }
  lappend PASS [list $inst $type $def $xc $level $n1 $n2 $orient]
}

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
# the SPAD pad on the anode strap, between the sense and the quench PMOS groups
lassign $GX(sense_p) t a sx1
lassign $GX(quench_p) t qx0
set XPAD [freex [expr {($sx1 + $qx0) / 2.0}] $M3X 1.0]
span anode,u $XPAD
set LANDS {}       ;# {net x_from x_landing}
set M4X {}
foreach ps $PASS {
  lassign $ps inst type def xc
  if {$type eq "cap_cmim"} { lassign [defbbox $def] bx1 by1 bx2 by2; lappend M4X [expr {$xc + $bx2 - 0.3}] }
}
lappend M4X $XPAD   ;# risers pass the pad (Metal4, 2 um) at least 1.6 um off its centre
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
    # top plate: TopMetal1 (metal6) tab from the plate, 2 um in from its right edge (towards
    # the next passive), to a metal6-metal4 stack above it
    set ys [expr {$ytop + 1.0}]
    set xt [expr {$xc + max(0.0, $w / 2.0 - 2.0)}]
    rect metal6 [expr {$xt - 0.82}] $yc [expr {$xt + 0.82}] [expr {$ys + 0.82}]
    via metal4 metal6 $xt $ys
    lappend RISEFROM [list $n1 $xt $ys]
    # bottom plate: Metal5 tab from the plate's upper right corner to the vss tap stripe
    set xb [expr {$xc + $bx2 - 0.3}]
    if {![on_stripe $xb]} { error "$inst: its bottom-plate tab at x $xb finds no NMOS tap stripe: move it" }
    rect metal5 [expr {$xb - 0.3}] [expr {$ytop - 0.1}] [expr {$xb + 0.3}] $YSTRIPE
    via metal1 metal5 $xb $YSTRIPE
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

# ---- SPAD pad on the upper anode strap (Metal4) ----
lassign $TY(anode,u) ya wd
via metal2 metal3 $XPAD $ya
via metal3 metal4 $XPAD $ya
rect metal3 [expr {$XPAD - 0.2}] [expr {$ya - 0.2}] [expr {$XPAD + 0.2}] [expr {$ya + 0.2}]
rect metal4 [expr {$XPAD - 1.0}] [expr {$ya - 1.0}] [expr {$XPAD + 1.0}] [expr {$ya + 1.0}]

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
  if {$n eq "anode"} {
    box values [fmt [expr {$XPAD - 0.2}]] [fmt [expr {$ya - 0.2}]] [fmt [expr {$XPAD + 0.2}]] [fmt [expr {$ya + 0.2}]]
    label $n c metal4
  } elseif {$n eq "vbn"} {
    lassign $VBNXY px py
    box values [fmt [expr {$px - 0.2}]] [fmt [expr {$py - 0.2}]] [fmt [expr {$px + 0.2}]] [fmt [expr {$py + 0.2}]]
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
puts "nyaqc_core: [fmt [expr {$cx2 - $cx1}]] x [fmt [expr {$cy2 - $cy1}]] um, channel tracks [llength $TRACKS(u)] upper + [llength $TRACKS(l)] lower, [llength $LINKS] links, [llength $PINS] pins"
foreach n {anode rst det arm_h} {
  foreach h {u l} {
    if {[info exists XMIN($n,$h)]} { puts "strap $n ($h): x [fmt $XMIN($n,$h)] to [fmt $XMAX($n,$h)] um" }
  }
}
foreach {g type x0 x1} $GROUPS { puts "group $g: region $x0..$x1, devices end at [fmt [expr {[lindex $GX($g) 3]}]]" }
file mkdir build/layout
cd build/layout
writeall force
gds write nyaqc_core.gds
quit -noprompt
