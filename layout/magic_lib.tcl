# Magic procedures shared by the layout scripts (nyaqc_core, nyaqc_holdoff, nyaqc_shifters,
# nyaqc_channel); each script sources this file by its own path. The strap_* procedures are the
# steps of the two-row strap wiring that the core and the hold-off share: each runs its body at
# the global level, on the script's own tables (DEVICES, PASSIVES, GROUPS, RINGED, PORTS, ...)
# and leaves its results there, as the steps did when each script carried them itself.

# ---- geometry and cells ----
# The top cell the procedures draw into (top_cell names it).
set TOPCELL ""
proc top_cell {name} {
  global TOPCELL
  set TOPCELL $name
  cellname rename (UNNAMED) $name
  load $name
}
proc fmt {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
  paint $layer
}
# One kit via stack (sg13g2::via) centred at (x, y) in the top cell; one cell a layer pair.
array set VIADEF {}
proc via {bot top x y} {
  global VIADEF TOPCELL
  if {![info exists VIADEF($bot,$top)]} {
    set VIADEF($bot,$top) [magic::gencell_makecell sg13g2::via metalbot $bot metaltop $top]
    load $TOPCELL
  }
  getcell $VIADEF($bot,$top) child 0 0 parent [fmt $x] [fmt $y]
}
# Bounding box of a generated cell, in its own coordinates.
proc defbbox {def} {
  global TOPCELL
  load $def
  select top cell
  set bb [box values]
  load $TOPCELL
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
# PINS: {net kind x y half}; the script sets PINS {} before its first pin.
proc pin {net kind x y half} { global PINS; lappend PINS [list $net $kind $x $y $half] }
# XMIN/XMAX(key): the x range a strap or track of key (net,half) must span.
array set XMIN {}
array set XMAX {}
proc span {key x} {
  global XMIN XMAX
  if {![info exists XMIN($key)] || $x < $XMIN($key)} { set XMIN($key) $x }
  if {![info exists XMAX($key)] || $x > $XMAX($key)} { set XMAX($key) $x }
}

# ---- the two-row strap wiring (core and hold-off) ----

# The taps of one row group from x0 to x1: a diffusion stripe (diff, with its contact layer cont)
# on the row's outer edge and a column at each side; a PMOS group (type p, the upper row) also gets
# its n-well, NW_MARGIN beyond the taps. The rows' globals: ROW_P (the PMOS row's height), TAP_W,
# Y_L (the NMOS row's top) and Y_TB (the bottom of its tap stripe).
proc tap_frame {type diff cont x0 x1} {
  global ROW_P TAP_W Y_TB Y_L NW_MARGIN
  if {$type eq "p"} {
    set ya 0; set yb [expr {$ROW_P + $TAP_W}]; set ys $ROW_P
  } else {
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

# Drawing rules used by the strap wiring (um); the script sets QUIET itself.
proc strap_rules {} {
  uplevel #0 {
    set ROW_P     11.0   ;# height of the PMOS row; its top tap stripe sits above it
    set ROW_N      8.0   ;# height of the NMOS row; its bottom tap stripe sits below it
    set TAP_W      1.0   ;# tap diffusion width (ntap1 1 um wide: NBL.a)
    set TAP_GAP    1.0   ;# tap diffusion to the nearest device
    set DEV_GAP_N  1.0   ;# between NMOS bounding boxes
    set DEV_GAP_P  0.3   ;# between PMOS bounding boxes (each already carries its nwell margin)
    set NW_MARGIN  1.0   ;# group nwell beyond its taps
    set CH_EDGE    1.25  ;# row edge (gate contacts) to the nearest strap's edge
    set CH_SPACE   0.5   ;# between straps (Metal2 0.3 wide: 0.8 pitch)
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
  }
}

# MOS devices, group by group (PINS, GX, LOWER, ring geometry, tap pins).
proc strap_mos {} {
  uplevel #0 {
    # PINS: {net kind x y half}; kind sd (Metal2 stripe: Metal3 drop), g (Metal1 gate line),
    # half u (PMOS row, upper straps) or l (NMOS row, lower straps). Lower-row y are relative to
    # the row's top edge until the row is placed.
    set PINS {}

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
  }
}

# Pin spans of each net and half; Metal1 lines and Metal3 drops of both rows (M1X, M3X, M3X_L, PK).
proc strap_nets {} {
  uplevel #0 {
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
  }
}

# Landings of the passives' risers (RISERS) on the lower straps (JOIN, LANDS, M4X).
proc strap_risers {} {
  uplevel #0 {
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
  }
}

# Shared levels, links, tracks, the NMOS row at its place, taps and rings (LEVELS, TRACKS, TY, ...).
proc strap_levels {} {
  uplevel #0 {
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
        tap_frame p hvnsd hvnsc $x0 $x1
      } else {
        tap_frame n hvpsd hvpsc $x0 $x1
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

  }
}

# Passives of PASS below the NMOS row; a cmim's plates are wired by the script's cap_plates
# (run at the global level with inst, xc, yc, ytop, bx1..by2, n1, n2 set).
proc strap_passives {} {
  uplevel #0 {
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
        cap_plates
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
  }
}

# Metal4 risers from the passives, drops from each pin to its strap, links and straps.
proc strap_wire {} {
  uplevel #0 {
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

  }
}

# A port or probe label on the net's strap (upper strap where there is one; vss: the lower).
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

# Probe labels (PROBES, PROBES_INNER), the summary lines (the cell, the straps of the nets in
# straps, the groups), then the cell written to build/layout/NAME.gds.
proc strap_finish {name straps} {
  uplevel #0 [list set STRAP_CELL $name]
  uplevel #0 [list set STRAP_NETS $straps]
  uplevel #0 {
    foreach n $PROBES { strap_label $n }
    foreach {n text} $PROBES_INNER { strap_label $n $text }
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    puts "$STRAP_CELL: [fmt [expr {$cx2 - $cx1}]] x [fmt [expr {$cy2 - $cy1}]] um, channel tracks [llength $TRACKS(u)] upper + [llength $TRACKS(l)] lower, [llength $LINKS] links, [llength $PINS] pins"
    foreach n $STRAP_NETS {
      foreach h {u l} {
        if {[info exists XMIN($n,$h)]} { puts "strap $n ($h): x [fmt $XMIN($n,$h)] to [fmt $XMAX($n,$h)] um" }
      }
    }
    foreach {g type x0 x1} $GROUPS { puts "group $g: region $x0..$x1, devices end at [fmt [expr {[lindex $GX($g) 3]}]]" }
    file mkdir build/layout
    cd build/layout
    writeall force
    gds write $STRAP_CELL.gds
    quit -noprompt
  }
}
