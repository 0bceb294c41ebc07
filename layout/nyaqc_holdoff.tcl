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
#   - the strap rppd XRstrap left of the columns (iref, vbn), and the isolation rhigh XRiso
#     (2 legs of 56 um) under the array, its two ends at the columns (vbn, vbm);
#   - vbm's capacitor XCm (cap_cmim, Metal5 and TopMetal1) over the array, centred on its ring.
# The ports iref and vbn are labelled on their Metal3 columns, the others on their straps.
# Figures (`make layout-holdoff`, `signoff run signoff/holdoff.toml`, 2026-12-25, issue 21's
# repair): 97 x 76.3 um, 7372 um2 (signoff's area); DRC, LVS, pex pass; extracted wiring (pex
# capacitors summed per net) ramp 23.0 fF, md 32.8 fF, vbm 67.7 fF, vbn 17.6 fF; T_ho at code 01
# on this block's extraction 26.96/28.16/27.01/27.05/25.02 ns at tt/ss_cold/ss_hot/ff_cold/
# ff_hot.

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
  XMcmp  n  5.3   10    1  c     vbm    c     logic_n
  XMt2n  n  0.7   0.6   1  trpn  trp    vss   ramp_n
  XMtn   n  0.5   1     1  trp   ramp   vss   ramp_n
  XMpd   n  2     0.6   1  md    cgb    vss   ramp_n
  XMc    n  1     1     1  ramp  cg     md    ramp_n
  XMs0n  n  2.7   0.6   1  b0    code0  vss   ramp_n
  XMs1n  n  2.7   0.6   1  b1    code1  vss   ramp_n
}
# Capacitors below the NMOS row: path  type  w(um)  l(um)  top  bottom  x(um, centre)  level
#   cap_cmim: top = C1 (top plate), bottom = C2 (Metal5 plate): vss ties to the tap stripe,
#   another net rises in Metal4 from the plate's right edge to that net's lower strap.
set PASSIVES {
  XCb  cap_cmim  8.0    8.0    ramp  vss  0  0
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

source [file join [file dirname [info script]] magic_lib.tcl]

# ---------------------------------------------------------------------------------------
# Drawing rules used by the wiring below (um).
strap_rules   ;# layout/magic_lib.tcl
set QUIET      {} ;# the level of these nets keeps QUIET_SP more from its neighbours


top_cell nyaqc_holdoff

strap_mos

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
strap_nets
set LANDS {}       ;# {net x_from x_landing}
set M4X {}
foreach ps $PASS {
  lassign $ps inst type def xc level n1 n2
  if {$type eq "cap_cmim" && $n2 eq "vss"} { lassign [defbbox $def] bx1 by1 bx2 by2; lappend M4X [expr {$xc + $bx2 - 0.3}] }
}
strap_risers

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

strap_levels
# ---- passives below the NMOS row ----
# a cmim: its top plate to a Metal4 riser, its bottom plate to the vss tap stripe or (b0, b1) a riser
proc cap_plates {} {
  uplevel #0 {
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
  }
}
strap_passives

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
# the isolation rhigh under the array: two 56 um legs in series (the schematic's l = 56u b = 1),
# each along x with its guard ring, the rings abutting; the chain's two free ends on the left,
# next to the columns (vbn, vbm); the legs join in Metal2, the rings tie in Metal1 to the array's
# ring
set RIDEF [magic::gencell_makecell sg13g2::rhigh w 0.5 l 56 bar 0]
lassign [defbbox $RIDEF] ix1 iy1 ix2 iy2
set RIP [expr {$ix2 - $ix1}]
set rix [expr {$ACX([lindex $ACOLS end]) + 1.5 - $iy1}]
set RIEND {}
set RILEGS 2
for {set k 0} {$k < $RILEGS} {incr k} {
  set riy [expr {$AY0 - 1.5 + $ix1 - $k * $RIP}]
  getcell $RIDEF 90 child 0 0 parent [fmt $rix] [fmt $riy]
  identify XRiso$k
  lassign [labelxy XRiso$k/R1] ax ay
  lassign [labelxy XRiso$k/R2] bx by
  if {$ax < $bx} { lappend RIEND [list $ax $ay $bx $by] } else { lappend RIEND [list $bx $by $ax $ay] }
}
for {set k 0} {$k < $RILEGS - 1} {incr k} {
  lassign [lindex $RIEND $k] l0x l0y r0x r0y
  lassign [lindex $RIEND [expr {$k + 1}]] l1x l1y r1x r1y
  if {$k % 2 == 0} { set x0 $r0x; set y0 $r0y; set x1 $r1x; set y1 $r1y } else { set x0 $l0x; set y0 $l0y; set x1 $l1x; set y1 $l1y }
  rect metal2 [expr {$x0 - 0.15}] [expr {$y1 - 0.15}] [expr {$x0 + 0.15}] [expr {$y0 + 0.15}]
}
lassign [lindex $RIEND 0] px py
lappend RESEND [list vbn $px $py 0]
lassign [lindex $RIEND end] px py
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
# XCm, vbm's cap_cmim (bottom plate vss), over the array, centred on its ring: its top plate
# reaches vbm's column in a TopMetal1 tab 7 um below the centre, its bottom plate vss's column
# in a Metal5 tab 1.5 um below it, each by a via stack from the column's Metal3; both stacks lie
# 8 um and more below the channel's vbn stack (hold-off y -35.3, where vbn's stub rises).
set CMDEF [magic::gencell_makecell sg13g2::cap_cmim w 32 l 22]
lassign [defbbox $CMDEF] mx1 my1 mx2 my2
set mxc [expr {($AR_X0 + $AR_X1) / 2.0}]
set myc [expr {($AY0 + $AY1) / 2.0}]
getcell $CMDEF child 0 0 parent [fmt $mxc] [fmt $myc]
identify XCm
set yt [expr {$myc - 7.0}]
rect metal6 [expr {$ACX(vbm) - 0.82}] [expr {$yt - 0.82}] [expr {$mxc - 4.0}] [expr {$yt + 0.82}]
via metal3 metal6 $ACX(vbm) $yt
lappend CVIA(vbm) $yt
set yb [expr {$myc - 1.5}]
rect metal5 [expr {$ACX(vss) - 0.3}] [expr {$yb - 0.3}] [expr {$mxc + $mx1 + 1.0}] [expr {$yb + 0.3}]
via metal3 metal5 $ACX(vss) $yb
lappend CVIA(vss) $yb
puts "vbm cap XCm: cap_cmim 32 x 22 um at ([fmt $mxc], [fmt $myc]), tabs at y [fmt $yt] (vbm) and [fmt $yb] (vss)"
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

# ---- Metal4 risers from the passives; drops from each pin to its strap, links, straps ----
strap_wire
# ---- ports (in the subcircuit's order) and probe labels, on metal in the top cell ----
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
# ---- probe labels, summary lines, write ----
strap_finish nyaqc_holdoff {ramp md vbm ev ho cg}
