# nyaqc_shifters.tcl: draws the level shifters nyaqc_lsup and nyaqc_lsdown (spice/nyaqc_lsup.spice,
# spice/nyaqc_lsdown.spice) on IHP SG13G2 with the kit's device generators, and writes
# build/layout/CELL/CELL.mag (with its device cells) and build/layout/CELL.gds. One cell a run, named by the CELL variable:
#   CELL=nyaqc_lsup magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/nyaqc_shifters.tcl        (or: make layout-shifters, both cells)
#
# Floorplan (x to the right, y up), as in layout/nyaqc_core.tcl but smaller:
#   - upper row: every PMOS, gate contacts on its bottom edge (y = 0); lower row: every NMOS,
#     gate contacts on its top edge (y = Y_L); between them a channel of horizontal Metal2
#     tracks, one a net and half: the upper half for the PMOS row's pins, the lower half for the
#     NMOS row's. A net with pins in both rows has a track in each half, joined by a Metal1 link.
#     Source/drain stripes drop in Metal3, gates (and tap columns) in Metal1.
#   - each row is cut into groups, one an oxide (lv or hv) and a body net, packed left to
#     right in the order of GROUPS: each group has its own taps (a stripe on its outer edge and
#     a column on each side) tied to its body net, and the PMOS groups their own n-well. So the
#     lv devices sit in their own wells on vddl and vssl, the hv devices on vddh and vss.
#   - the two grounds are kept apart: the NMOS groups on vssl sit under the kit's digital-
#     substrate marker (digisub, GDS 16/0), which Magic extracts as a substrate region of its own,
#     tied by that group's own taps to vssl; the vss groups tap the main substrate.
#   - the cap_cmim (top plate on an inner net, Metal5 bottom plate on vssl) sit below the NMOS
#     row; each plate rises in Metal4 over the row to its net's lower track.
#
# Figures of these layouts (`make layout-shifters`, i.e. signoff run signoff/shifters.toml, all
# five corners, 2026-12-24): nyaqc_lsup 83.3 x 47.6 um, 3965 um2 (signoff's area; XMpu's 40 um
# gate sets the width), wiring 120 fF in all, x 11.4 fF and xb 9.5 fF; nyaqc_lsdown 23.3 x 33.9 um,
# 788 um2, wiring 28 fF. DRC, LVS, pex and the four delay rows pass. The extracted lsup is
# 14 % slower than its schematic (tt: rise 0.860 against 0.755 ns, fall 1.648 against 1.444 ns,
# the schematic from signoff sim -j 1 signoff/shifters.toml shifters_blk --corner tt --samples 0
# --schematic); worst lsup fall 2.818 ns at ss_hot.
#
# To change a device size: edit its row in the cell's device table (w is the total width, as in
# the schematic; the generator gets w/ng a finger) and rerun `make layout-shifters`; the rows,
# groups and channel follow by themselves.

set CELL [expr {[info exists env(CELL)] ? $env(CELL) : "nyaqc_lsup"}]

# ---------------------------------------------------------------------------------------
# Device tables, keyed by the schematic's instance name.
# MOS: name  type(n|p)  oxide(lv|hv)  w(um, total)  l(um)  ng  drain gate source body
# Caps: name  w  l  top bottom  x(um, left edge of the cell's region below the NMOS row)
# Groups: type oxide body, left to right in each row.
# SHIFTERS: for each cell {MOS table} {caps} {groups}; both cells have the same ports.
set SHIFTERS {
  nyaqc_lsup {
    {
    XMi1p  p lv 3     0.13  1  inb  in   vddl vddl
    XMi2p  p lv 2     0.13  1  inp  inb  vddl vddl
    XMb0p  p hv 4     0.5   1  xa   xb   vddh vddh
    XMp1   p hv 0.5   0.5   1  xb   x    vddh vddh
    XMp2   p hv 0.5   0.5   1  x    xb   vddh vddh
    XMdp   p hv 4     0.5   1  vddh x    vddh vddh
    XMb1p  p hv 6     0.5   1  xo   xa   vddh vddh
    XMb2p  p hv 40    0.5   10 out  xo   vddh vddh
    XMpu   p hv 0.3   40    1  nv   vddl vddh vddh
    XMi1n  n lv 1.5   0.13  1  inb  in   vssl vssl
    XMi2n  n lv 1     0.13  1  inp  inb  vssl vssl
    XMs1   n lv 2     0.13  1  m1   inp  vss  vss
    XMs2   n lv 2     0.13  1  m2   inb  vss  vss
    XMb0n  n hv 2     0.6   1  xa   xb   vss  vss
    XMn1   n hv 10    0.6   4  xb   vddl m1   vss
    XMn2   n hv 10    0.6   4  x    vddl m2   vss
    XMh    n hv 1.3   0.6   1  x    nv   vss  vss
    XMdn   n hv 2     0.6   1  vss  x    vss  vss
    XMnu   n hv 2.5   0.6   1  nv   vddl vss  vss
    XMb1n  n hv 2     0.6   1  xo   xa   vss  vss
    XMb2n  n hv 6     0.6   2  out  xo   vss  vss
    } {
    XCib  2.5 2.5  inb vssl  1
    XCip  2.5 2.5  inp vssl  9
    } {p lv vddl  p hv vddh  n lv vssl  n lv vss  n hv vss}
  }
  nyaqc_lsdown {
    {
    XMip   p hv 1.3   0.5   1  inb  in   vddh vddh
    XMpy   p lv 0.15  2     1  y    vssl vddl vddl
    XMop   p lv 1.5   0.13  1  out  y    vddl vddl
    XMin   n hv 0.7   0.6   1  inb  in   vss  vss
    XMdn   n hv 0.7   0.6   1  y    in   vssl vssl
    XMup   n hv 0.7   0.6   1  vddl inb  y    vssl
    XMon   n lv 2     0.13  1  out  y    vssl vssl
    } {
    XCy   3 3  y vssl  6
    } {p hv vddh  p lv vddl  n hv vss  n hv vssl  n lv vssl}
  }
}
lassign [dict get $SHIFTERS $CELL] DEVICES PASSIVES GROUPS
set PORTS {in out vddl vssl vddh vss}

set SUPPLIES {vddh vddl vss vssl}

# ---------------------------------------------------------------------------------------
# Drawing rules used below (um).
set TAP_W      1.0   ;# tap diffusion width (ntap1 1 um wide: NBL.a)
set TAP_GAP    1.0   ;# tap diffusion to the nearest device
set DEV_GAP_N  1.0   ;# between NMOS bounding boxes
set DEV_GAP_P  0.3   ;# between PMOS bounding boxes (each already carries its nwell margin)
set GRP_GAP_N  2.0   ;# between NMOS groups (tap to tap; the digisub edge sits in the middle)
set GRP_GAP_P  4.0   ;# between PMOS groups: their n-wells (1 um beyond the taps) 2 um apart
set NW_MARGIN  1.0   ;# group n-well beyond its taps
set ROW_EXTRA  1.0   ;# row height over its tallest device
set CH_EDGE    1.25  ;# row edge (gate contacts) to the nearest track's edge
set CH_SPACE   0.5   ;# between tracks (Metal2 0.3 wide: 0.8 pitch)
set SUPPLY_W   0.6   ;# supply tracks
set PGAP       3.0   ;# NMOS row's tap stripe to the top of the capacitors
set SEP_M1     0.5   ;# least centre distance of a Metal1 link from another Metal1 line
set SEP_M3     0.8   ;# least centre distance of a Metal3 landing from a Metal3 drop
set DS_MARGIN  0.6   ;# digisub beyond its groups' taps

source [file join [file dirname [info script]] magic_lib.tcl]
top_cell $CELL

# ---- generate the devices; row heights from the tallest ----
array set DEF {}
array set BB {}
set HMAX(p) 0.0
set HMAX(n) 0.0
foreach {name type ox w l ng d g s b} $DEVICES {
  set up [expr {$type eq "p"}]
  set kind sg13_${ox}_[expr {$up ? "pmos" : "nmos"}]
  set wf [fmt [expr {double($w) / $ng}]]
  # a long gate (XMpy, 0.15 / 2 um) gets a gate contact half its length: the full-length pad
  # came within 0.12 um of the narrow device's own drain via (M1.b)
  set DEF($name) [magic::gencell_makecell sg13g2::$kind w $wf l $l nf $ng \
                    topc [expr {!$up}] botc $up viagate 0 conn_gates [expr {$ng > 1}] \
                    polycov [expr {$l > 1.0 ? 50 : 100}]]
  set BB($name) [defbbox $DEF($name)]
  lassign $BB($name) bx1 by1 bx2 by2
  if {$by2 - $by1 > $HMAX($type)} { set HMAX($type) [expr {$by2 - $by1}] }
}
set ROW_P [expr {$HMAX(p) + $ROW_EXTRA}]
set ROW_N [expr {$HMAX(n) + $ROW_EXTRA}]

# ---- nets of each half, and the channel's tracks (known before anything is placed) ----
# half u: PMOS pins and the PMOS groups' taps; half l: NMOS pins, NMOS taps, capacitor plates.
array set HAS {}
foreach {name type ox w l ng d g s b} $DEVICES {
  set h [expr {$type eq "p" ? "u" : "l"}]
  foreach n [list $d $g $s] { set HAS($n,$h) 1 }
}
foreach {type ox b} $GROUPS { set HAS($b,[expr {$type eq "p" ? "u" : "l"}]) 1 }
foreach {name w l n1 n2 xc} $PASSIVES { set HAS($n1,l) 1; set HAS($n2,l) 1 }
# order: in each half, the nets with the most pins there nearest the row (short drops; the
# drops of a net far from its row run beside every track they cross). Upper half top down,
# lower half bottom up; equal counts by name.
array set NPIN {}
foreach {name type ox w l ng d g s b} $DEVICES {
  set h [expr {$type eq "p" ? "u" : "l"}]
  foreach n [list $g $d $s] { incr NPIN($n,$h) }
  for {set k 2} {$k <= $ng} {incr k} { incr NPIN([expr {$k % 2 ? $d : $s}],$h) }
}
proc netorder {h} {
  global HAS NPIN
  set all {}
  foreach key [array names HAS *,$h] {
    set n [lindex [split $key ,] 0]
    lappend all [list $n [expr {[info exists NPIN($n,$h)] ? $NPIN($n,$h) : 0}]]
  }
  set o {}
  foreach c [lsort -integer -decreasing -index 1 [lsort -index 0 $all]] { lappend o [lindex $c 0] }
  if {$h eq "u"} { return $o }
  return [lreverse $o]
}
array set TY {}    ;# TY(net,half): {y width} of its track
set y [expr {-$CH_EDGE}]
set first 1
foreach h {u l} {
  foreach n [netorder $h] {
    set wd [expr {$n in $SUPPLIES ? $SUPPLY_W : 0.3}]
    if {!$first} { set y [expr {$y - $CH_SPACE - ($wd > 0.3 || $prev > 0.3 ? 0.2 : 0)}] }
    set TY($n,$h) [list [expr {$y - $wd / 2.0}] $wd]
    set y [expr {$y - $wd}]
    set prev $wd
    set first 0
  }
}
set Y_L [expr {$y - $CH_EDGE}]                 ;# top edge of the NMOS row
set Y_TB [expr {$Y_L - $ROW_N - $TAP_W}]       ;# bottom of the NMOS row's tap stripe

# ---- devices, group by group, each row packed from x = 0 ----
# PINS: {net kind x y half}; kind sd (Metal2 stripe: Metal3 drop) or g (Metal1 line)
set PINS {}
set GX {}          ;# {type oxide body x0 x1}
set cur(p) 0.0
set cur(n) 0.0
foreach {type ox b} $GROUPS {
  set up [expr {$type eq "p"}]
  set x0 $cur($type)
  set cursor [expr {$x0 + $TAP_W + $TAP_GAP}]
  set gap [expr {$up ? $DEV_GAP_P : $DEV_GAP_N}]
  set h [expr {$up ? "u" : "l"}]
  set n 0
  foreach {name dt dox w l ng d gnet s body} $DEVICES {
    if {$dt ne $type || $dox ne $ox || $body ne $b} continue
    incr n
    lassign $BB($name) bx1 by1 bx2 by2
    if {$up} {
      getcell $DEF($name) child $bx1 $by1 parent [fmt $cursor] 0
    } else {
      getcell $DEF($name) child $bx1 $by2 parent [fmt $cursor] [fmt $Y_L]
    }
    identify $name
    set cursor [expr {$cursor + ($bx2 - $bx1) + $gap}]
    set wf [expr {double($w) / $ng}]
    if {$ng == 1} {
      lassign [labelxy $name/D] sx0 sy
      lassign [labelxy $name/S] sx1 sy
      lassign [labelxy $name/G] gx gy
    } else {
      lassign [labelxy $name/D0] sx0 sy
      lassign [labelxy $name/S1] sx1 sy
      lassign [labelxy $name/G] gx gy
      set gx [expr {$gx + ($sx1 - $sx0) * ($ng / 2)}]
    }
    pin $gnet g $gx $gy $h
    set pitch [expr {$sx1 - $sx0}]
    # each stripe's via sits near the stripe's channel end (the label is at its middle)
    set sy [expr {$sy - ($up ? 1 : -1) * max(0.0, $wf / 2.0 - 0.45)}]
    for {set k 0} {$k <= $ng} {incr k} {
      set isd [expr {$ng % 2 == 0 ? $k % 2 == 1 : $k % 2 == 0}]
      pin [expr {$isd ? $d : $s}] sd [expr {$sx0 + $k * $pitch}] $sy $h
    }
  }
  if {$n == 0} { error "group $type $ox $b has no device" }
  set x1 [expr {$cursor - $gap + $TAP_GAP + $TAP_W}]
  lappend GX [list $type $ox $b $x0 $x1]
  set cur($type) [expr {$x1 + ($up ? $GRP_GAP_P : $GRP_GAP_N)}]
  # tap columns reach their body's track in Metal1
  foreach x [list [expr {$x0 + $TAP_W / 2.0}] [expr {$x1 - $TAP_W / 2.0}]] {
    pin $b g $x [expr {$up ? 0.3 : $Y_L - 0.3}] $h
  }
}

# ---- taps, n-wells, the digital-substrate marker over the vssl groups ----
foreach gr $GX {
  lassign $gr type ox b x0 x1
  set hv [expr {$ox eq "hv" ? "hv" : ""}]
  if {$type eq "p"} {
    tap_frame p ${hv}nsd ${hv}nsc $x0 $x1
  } else {
    tap_frame n ${hv}psd ${hv}psc $x0 $x1
  }
  if {$type ne "p" && $b eq "vssl"} {
    rect digisub [expr {$x0 - $DS_MARGIN}] [expr {$Y_TB - $DS_MARGIN}] [expr {$x1 + $DS_MARGIN}] [expr {$Y_L + $DS_MARGIN}]
  }
}

# ---- spans of each track; links of the nets with a track in each half ----
set M1X {}
set M3X_L {}
foreach p $PINS {
  lassign $p n kind x y h
  span $n,$h $x
  if {$kind eq "g"} { lappend M1X $x } elseif {$h eq "l"} { lappend M3X_L $x }
}

# ---- capacitors below the NMOS row; each plate rises in Metal4 to its net's lower track ----
set YTOP [expr {$Y_TB - $PGAP}]
set RISE {}        ;# {net x y}: where each Metal4 riser starts
set M4X {}
foreach {name w l n1 n2 xl} $PASSIVES {
  set def [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
  lassign [defbbox $def] bx1 by1 bx2 by2
  set xc [expr {$xl - $bx1}]
  set yc [expr {$YTOP - $by2}]
  getcell $def child 0 0 parent [fmt $xc] [fmt $yc]
  identify $name
  set ys [expr {$YTOP + 1.0}]
  # top plate: Metal6 from the plate's middle up past the cell, then a via stack to Metal4
  set xt [expr {$xc + ($bx1 + $bx2) / 2.0 - 0.5}]
  rect metal6 [expr {$xt - 0.82}] [expr {$yc + ($by1 + $by2) / 2.0}] [expr {$xt + 0.82}] [expr {$ys + 0.82}]
  via metal4 metal6 $xt $ys
  lappend RISE [list $n1 $xt $ys]
  # bottom plate: a Metal5 tab at the cell's right edge, a via to Metal4
  set xb [expr {$xc + $bx2 - 0.3}]
  rect metal5 [expr {$xb - 0.3}] [expr {$YTOP - 0.1}] [expr {$xb + 0.3}] [expr {$ys + 0.3}]
  via metal4 metal5 $xb $ys
  lappend RISE [list $n2 $xb $ys]
}
foreach r $RISE {
  lassign $r n rx ry
  set x [freex $rx [concat $M3X_L] $SEP_M3]
  foreach m $M4X { if {abs($m - $x) < 1.0} { error "riser of $n at x $x too near another: move the capacitors apart" } }
  lappend M4X $x
  lassign $TY($n,l) yt wd
  if {abs($x - $rx) > 0.001} {
    rect metal4 [expr {min($rx, $x) - 0.15}] [expr {$ry - 0.15}] [expr {max($rx, $x) + 0.15}] [expr {$ry + 0.15}]
  }
  rect metal4 [expr {$x - 0.15}] $ry [expr {$x + 0.15}] $yt
  via metal2 metal4 $x $yt
  span $n,l $x
}

set LINKS {}
foreach key [lsort [array names XMIN *,u]] {
  set n [lindex [split $key ,] 0]
  if {![info exists XMIN($n,l)]} continue
  set lo [expr {max($XMIN($n,u), $XMIN($n,l))}]
  set hi [expr {min($XMAX($n,u), $XMAX($n,l))}]
  set x [freex [expr {($lo + $hi) / 2.0}] $M1X $SEP_M1]
  lappend M1X $x
  lappend LINKS [list $n $x]
  span $n,u $x
  span $n,l $x
}

# ---- pins to their tracks ----
array set VIAS {}
proc strapvia {bot top x yt} {
  global VIAS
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
  if {$kind eq "sd"} {
    # (the Metal1 stub stays on the stripe's side of its via: a short device's gate pad is near)
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.4 * $dir}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.1 * $dir}] [expr {$x + 0.13}] [expr {$y + 0.5 * $dir}]
    via metal2 metal3 $x $y
    rect metal3 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $y
    strapvia metal2 metal3 $x $yt
  } else {
    rect metal1 [expr {$x - 0.1}] $yt [expr {$x + 0.1}] $y
    strapvia metal1 metal2 $x $yt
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
  if {![info exists XMIN($key)]} { error "track $key has no pin" }
  lassign $TY($key) yt wd
  rect metal2 [expr {$XMIN($key) - 0.3}] [expr {$yt - $wd / 2.0}] [expr {$XMAX($key) + 0.3}] [expr {$yt + $wd / 2.0}]
}

# ---- ports, in the subcircuit's order, on their upper track (else lower) in Metal2 ----
set i 0
foreach n $PORTS {
  incr i
  set key [expr {[info exists TY($n,u)] ? "$n,u" : "$n,l"}]
  lassign $TY($key) yt wd
  set x [expr {$XMIN($key) - 0.2}]
  box values [fmt [expr {$x - 0.05}]] [fmt [expr {$yt - 0.1}]] [fmt [expr {$x + 0.05}]] [fmt [expr {$yt + 0.1}]]
  label $n c metal2
  port make $i
}

# ---- write ----
select top cell
lassign [box values] cx1 cy1 cx2 cy2
puts "$CELL: [fmt [expr {$cx2 - $cx1}]] x [fmt [expr {$cy2 - $cy1}]] um, tracks [llength [array names TY *,u]] upper + [llength [array names TY *,l]] lower, [llength $LINKS] links, [llength $PINS] pins"
foreach gr $GX { lassign $gr type ox b x0 x1; puts "group $type $ox $b: x [fmt $x0]..[fmt $x1]" }
# the generated device cells go to a folder of the cell's own (their names repeat between runs)
file mkdir build/layout/$CELL
cd build/layout/$CELL
writeall force
gds write ../$CELL.gds
quit -noprompt
