# nyaqc_channel.tcl: the channel's top cell (spice/nyaqc_channel.spice) on IHP SG13G2. Places the
# four drawn cells as subcells, read from their GDS, and wires their ports by hand; writes
# build/layout/nyaqc_channel.gds.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/nyaqc_channel.tcl                  (or: make layout-channel)
# It reads build/layout/nyaqc_core_fixed.gds, nyaqc_holdoff_fixed.gds (resistors completed by
# layout/fix_resistors.py), nyaqc_lsup.gds and nyaqc_lsdown.gds (make layout-gds layout-holdoff
# layout-shifters-gds). `gds readonly true` keeps each block's GDS as written: Magic copies it
# into the channel's GDS, so the resistors' EXTBlock and pSD stay as fix_resistors.py left them.
# The generated device cells that two blocks share carry one name for one set of parameters,
# and their shapes are equal (compared in KLayout, 2026-12-24), so reading one over another
# changes nothing.
#
# Floorplan (x to the right, y up; um; each block's own origin at the offset below):
#   upper row: nyaqc_core (0, 0), nyaqc_lsdown to its right (149.17, 0), 5 um apart: the gap
#              carries lsdown's vddh and vss out to their via stacks;
#   lower row: nyaqc_holdoff (0, -70.7), nyaqc_lsup to its right (100, -67.94), both 3 um
#              below the core, their tops aligned.
# Every block has its ports on Metal2 tracks of its channel (the core's anode on Metal4 and vbn
# on Metal3, the hold-off's vbn and iref on Metal3). The blocks use no TopMetal2 and TopMetal1
# only over their cap_cmim, so the channel wires on the two top metals:
#   - at each port, a kit via stack (sg13g2::via) from the port's metal up to TopMetal2, on a
#     spot of the track where Metal3..TopMetal1 of the block leave room (found with KLayout on
#     the blocks' GDS, 2026-12-24: Metal3/4/5 0.21 um and TopMetal1 1.7 um around the stack's
#     pads free of the block's own metal);
#   - from each stack a vertical TopMetal1 stub (1.9 um wide, stubs 4 um or more apart where
#     their spans overlap) to its net's horizontal TopMetal2 bus (2 um wide, 4 um pitch) over
#     the core's lower half, where a TopVia2 joins them. vddh and vss of the core and the
#     hold-off share one TopMetal1 line each (x = 4.8 and 0.6), which their bus meets.
# Ports are labelled on metal in the top cell in the subcircuit's order; nets the benches probe
# (ho, ev, arm_h, vbn and the blocks' probed inner nets, with the names LVS gives them) too.
#
# Figures of this layout (make layout-channel-gds; signoff run signoff/channel.toml, tt, ss_hot
# and ff_cold, 2026-12-25, issue 21's repair): 183.3 x 146.8 um, 26,893 um2 (signoff's area)
# against the plan's 12,000 um2; DRC, LVS and pex pass; wiring 897 fF in all; the pex capacitors
# on a net, summed: ev 46.8 fF, arm_h 81.3 fF, vbn 46.3 fF (37 of them to vss), ho 27.2 fF,
# the anode 19.5 fF. On the whole extraction the event bench gives quench 1.94 ns, dead time
# 29.37-31.17 ns, reset 1.80 ns, charge 0.503 pC at their worst of the three corners.
#
# vbn (the ballast's and the hold-off mirror's bias) runs on its bus between vss's bus and a vss
# TopMetal2 line, with vss TopMetal1 lines beside its stub from the hold-off, so that ev, ho and
# arm_h couple under 0.3 fF each onto it: charge that an event leaves on the mirror's gate moves
# the dead time with the count rate (spice/nyaqc_holdoff.spice).

set BLOCKS {
  nyaqc_core    build/layout/nyaqc_core_fixed.gds       0.0     0.0
  nyaqc_lsdown  build/layout/nyaqc_lsdown.gds         149.17    0.0
  nyaqc_holdoff build/layout/nyaqc_holdoff_fixed.gds      0.0   -70.7
  nyaqc_lsup    build/layout/nyaqc_lsup.gds           100.0   -67.94
}

source [file join [file dirname [info script]] magic_lib.tcl]

# ---- the blocks, read from their GDS and placed ----
gds readonly true
gds rescale false
foreach {cell file dx dy} $BLOCKS { gds read [file normalize $file] }
top_cell nyaqc_channel
foreach {cell file dx dy} $BLOCKS {
  getcell $cell child 0 0 parent [fmt $dx] [fmt $dy]
  identify x[string range $cell 6 end]
}

# ---- via stacks at the ports: net  bottom metal  x  y (top-cell um) ----
# The spots are on the port's track: core tracks at y -1.75 (vddh), -4.7 (ho, ev), -5.5 (arm_h),
# -16.45 (vss); hold-off tracks (its y - 70.7) -72.45 vddh, -75.4 arm_h, -77.8 ev, -78.6 ho,
# -83.95 vss, and its vbn Metal3 line at x 20.16; lsup (y - 67.94) -69.49 vddh, -70.64 out
# (arm_h), -71.79 vddl, -82.89 vssl, -91.49 vss; lsdown -1.55 vddl, -7.55 vssl. lsdown's in (ev)
# has no room on its Metal2 track: its stack sits on the NMOS gate line (Metal1, x 152.88)
# below it. lsdown's vddh and vss stacks sit in the gap left of lsdown (Metal2 below).
set STACKS {
  vddh  metal2    4.8    -1.75
  vss   metal2    0.6   -16.45
  ho    metal2   17.5    -4.7
  arm_h metal2   25.0    -5.5
  ev    metal2  112.0    -4.7
  vbn   metal3  142.28  -36.77
  vddh  metal2  144.5    -6.25
  vss   metal2  148.5   -13.0
  ev    metal1  152.88   -7.5
  vssl  metal2  163.02   -7.55
  vddl  metal2  167.17   -1.55
  vddh  metal2    4.8   -72.45
  vss   metal2    0.6   -83.95
  ev    metal2    8.85  -77.8
  arm_h metal2   12.9   -75.4
  vbn   metal3   20.16 -106.0
  ho    metal2   29.0   -78.6
  vddl  metal2  101.5   -71.79
  vssl  metal2  108.0   -82.89
  vss   metal2  116.5   -91.49
  vddh  metal2  124.0   -69.49
  arm_h metal2  134.55  -70.64
}
# lsdown's vddh and vss tracks (Metal2, 0.6 um, from x 149.37) carried left into the gap;
# vss turns down at x 148.5 to its stack, clear of vddh's.
rect metal2 144.2  -6.55 149.6  -5.95
rect metal2 148.2  -9.15 149.6  -8.55
rect metal2 148.2 -13.3  148.8  -8.55
foreach {net bot x y} $STACKS { via $bot metal7 $x $y }

# ---- buses (TopMetal2, 2 um wide) and stubs (TopMetal1, 1.9 um wide) ----
# bus y of each net; a stub runs from its stack to the bus, a TopVia2 stack joins them.
array set BUS {ho -16.5  ev -20.5  arm_h -24.5  vddh -28.5  vss -32.5  vbn -36.77  vddl -45.0  vssl -49.0}
# vddh and vss of the core and hold-off: one TopMetal1 line each, from stack to stack
rect metal6 3.85 -1.75 5.75 -72.45
rect metal6 -0.35 -16.45 1.55 -83.95
foreach net [array names BUS] {
  set yb $BUS($net)
  set xs {}
  foreach {n bot x y} $STACKS {
    if {$n ne $net} continue
    lappend xs $x
    if {abs($y - $yb) > 0.01} {
      rect metal6 [expr {$x - 0.95}] $y [expr {$x + 0.95}] $yb
      # one TopVia2 a column (the core's and hold-off's vddh and vss share theirs)
      if {[lsearch -exact $xs $x] == [llength $xs] - 1} { via metal6 metal7 $x $yb }
    }
  }
  set xs [lsort -real $xs]
  rect metal7 [expr {[lindex $xs 0] - 1.0}] [expr {$yb - 1.0}] [expr {[lindex $xs end] + 1.0}] [expr {$yb + 1.0}]
}

# vbn's stub from the hold-off runs beside the hold-off's arm_h (x 12.9) and ho (x 29.0) stubs up
# to the buses: a vss TopMetal1 line on each side of it, from below those stubs' stacks to the vss
# bus, where a TopVia2 ties each (TopMetal1 1.64 um wide, ~1.9 um from the stub).
foreach x {16.50 23.80} {
  rect metal6 [expr {$x - 0.82}] -80.5 [expr {$x + 0.82}] $BUS(vss)
  via metal6 metal7 $x $BUS(vss)
  via metal6 metal7 $x -41.0
}
# and a vss TopMetal2 line under vbn's bus (y -41, from the shields to the bus's end), so that
# vbn's bus lies between vss on both sides
rect metal7 15.50 -42.0 143.28 -40.0

# ---- labels: ports in the subcircuit's order, then probed nets ----
# A port or net that lives in one block only is labelled on a 0.3 x 0.3 um patch of its own
# metal laid over the block's (inside the block's shape, at the block's own label).
proc patch_label {text layer x y} {
  rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  box values [fmt [expr {$x - 0.05}]] [fmt [expr {$y - 0.05}]] [fmt [expr {$x + 0.05}]] [fmt [expr {$y + 0.05}]]
  label $text c $layer
}
proc bus_label {net x} {
  global BUS
  set y $BUS($net)
  box values [fmt [expr {$x - 0.1}]] [fmt [expr {$y - 0.1}]] [fmt [expr {$x + 0.1}]] [fmt [expr {$y + 0.1}]]
  label $net c metal7
}
# port: name  kind  (patch: layer x y | bus: x on the bus)
set PORTS {
  anode  patch metal4  66.3   -10.3
  iref   patch metal3  19.26 -116.095
  arm    patch metal2 101.71  -76.94
  code1  patch metal2  75.69  -80.2
  code0  patch metal2  73.41  -80.2
  det_l  patch metal2 165.56   -5.1
  vddh   bus   70.0
  vss    bus   70.0
  vddl   bus  130.0
  vssl   bus  130.0
}
set i 0
foreach line [split [string trim $PORTS] \n] {
  set f [regexp -all -inline {\S+} $line]
  incr i
  if {[lindex $f 1] eq "patch"} {
    patch_label [lindex $f 0] [lindex $f 2] [lindex $f 3] [lindex $f 4]
  } else {
    bus_label [lindex $f 0] [lindex $f 2]
  }
  port make $i
}
# Nets between the blocks, on their buses.
foreach {net x} {ho 23.0  ev 70.0  arm_h 70.0  vbn 70.0} { bus_label $net $x }
# Inner nets of the blocks that the benches probe, seed (.nodeset in bench/powerup.inc and
# bench/supply_photon.sp) or a fault loads, named as LVS names them in the flat extraction
# (instance and net joined by "_"), so that they keep their names under a layout fault too. Each
# sits on a patch over the block's own label, or, for a net the block does not label (hold-off
# hob, rdy, rdyb; lsup x, xb, xo, inp, inb; lsdown y, inb), over the middle of one of the net's
# own Metal2 tracks: the patch is the track's width, so it adds no metal (spots found with
# KLayout's net tracing on the channel's flat GDS, 2026-12-25).
set PROBES {
  xcore_det          metal2  60.28  -12.7
  xcore_rst          metal2  69.9    -4.7
  xcore_qg           metal2  27.54   -7.9
  xcore_rel          metal2  29.61   -8.7
  xcore_xqch_qx      metal2  87.425  -6.3
  xcore_xqch_evb     metal2  95.25  -10.3
  xcore_xsen_sb      metal2  54.24   -7.1
  xcore_xrst_c       metal2   3.06   -3.1
  xholdoff_ramp      metal2  67.03  -73.8
  xholdoff_md        metal2  40.41  -81.8
  xholdoff_vbm       metal2  37.21  -82.6
  xholdoff_hob       metal2   9.48  -77.0
  xholdoff_rdy       metal2  18.805 -80.2
  xholdoff_rdyb      metal2  28.83  -74.6
  xlsup_x            metal2 129.79  -88.74
  xlsup_xb           metal2 117.09  -73.74
  xlsup_xo           metal2 130.21  -76.14
  xlsup_inp          metal2 107.49  -84.84
  xlsup_inb          metal2 107.065 -87.94
  xlsdown_y          metal2 162.565 -15.2
  xlsdown_inb        metal2 156.33  -13.6
}
foreach {text layer x y} $PROBES { patch_label $text $layer $x $y }

# ---- write ----
load nyaqc_channel
select top cell
lassign [box values] cx1 cy1 cx2 cy2
puts "nyaqc_channel: [fmt [expr {$cx2 - $cx1}]] x [fmt [expr {$cy2 - $cy1}]] um, [fmt [expr {($cx2 - $cx1) * ($cy2 - $cy1)}]] um2, [expr {[llength $STACKS] / 4}] port stacks, [array size BUS] buses"
file mkdir build/layout/nyaqc_channel
cd build/layout/nyaqc_channel
gds write ../nyaqc_channel.gds
quit -noprompt
