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

source [file join [file dirname [info script]] magic_lib.tcl]

# ---------------------------------------------------------------------------------------
# Drawing rules used by the wiring below (um).
strap_rules   ;# layout/magic_lib.tcl
set QUIET      {anode} ;# the level of these nets keeps QUIET_SP more from its neighbours


top_cell nyaqc_core

strap_mos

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
strap_nets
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
strap_risers

strap_levels
# ---- passives below the NMOS row ----
# a cmim: its top plate to a Metal4 riser, its bottom plate to the vss tap stripe
proc cap_plates {} {
  uplevel #0 {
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
  }
}
strap_passives

# ---- Metal4 risers from the passives; drops from each pin to its strap, links, straps ----
strap_wire
# ---- SPAD pad on the upper anode strap (Metal4) ----
lassign $TY(anode,u) ya wd
via metal2 metal3 $XPAD $ya
via metal3 metal4 $XPAD $ya
rect metal3 [expr {$XPAD - 0.2}] [expr {$ya - 0.2}] [expr {$XPAD + 0.2}] [expr {$ya + 0.2}]
rect metal4 [expr {$XPAD - 1.0}] [expr {$ya - 1.0}] [expr {$XPAD + 1.0}] [expr {$ya + 1.0}]

# ---- ports (in the subcircuit's order) and probe labels, on metal in the top cell ----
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
# ---- probe labels, summary lines, write ----
strap_finish nyaqc_core {anode rst det arm_h}
