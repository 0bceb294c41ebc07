# Design failures met, with cause and fix

Each entry: what failed, its cause, its fix. Newest last within each block.

## Core (nyaqc_sense, nyaqc_quench, nyaqc_reset, nyaqc_ballast)

- **Spurious event after the arming reset.** det was still high when rst ended, so the quench
  fired again at 21.5 ns with no photon (second review, case 2). Cause: the Schmitt trigger's
  pull-up stack (0.3u/2u) took over 1.5 ns to lift its inner node after the anode fell. Fix: a
  stronger pull-up pair (1u/0.4u) and lighter loads; det now falls 0.18-0.27 ns before rst ends
  after the arming reset at tt, ss_hot and ff_cold (`core_blk`).
- **Slow sense fall.** The ~0.1 ns anode fall of a reset couples the Schmitt's inner node ~0.3 V
  below ground through the input gates, which costs ~0.3 ns. Fix: pull-up sized for recovery.
  This is why V_T- sits at ~1 V, above the plan's 0.3-0.6 V band (see docs/review.md).
- **Reset fought the quench PMOS for ~0.5 ns.** The PMOS was released four gates after rst, so at
  tt det fell 0.17 ns after rst ended. Fix: rst goes straight into the predriver (two gates), the
  driver PMOS is 20 um and the reset switch 20 um.
- **rst width spread +36%/-23% over corners (1.0 ns at ss_hot).** Cause: the first RC one-shot was
  dominated by gate delay (an inverter discharging 54 fF) and a skewed threshold inverter. Fix: a
  small cmim (3u x 3u) with a large rppd (0.5u x 40u), a strong driver and one gate in the width
  path; 0.52-0.75 ns at tt, ss_hot, ff_cold, 0.70 ns at ss_cold and 0.58 ns at ff_hot.
- **A NAND-threshold variant of the one-shot raced.** Its width jumped with small RC changes.
  Dropped for the design above.
- **The core bench's count of ev rises read 0.** Shifted-vector arithmetic in ngspice returned
  zeros. Fix: a `while` loop over the samples.

- **Every reset crowbarred VDDH (R5-2); fixed as below.** On the extracted core the reset switch's
  gate rst rises with the quench PMOS's gate qg still low: qg below VDDH - 0.5 V while rst is
  above 0.5 V for 0.725 ns in all (overlap_ns, summed over core_blk's resets) and a VDDH peak of
  10.6 mA in an end-of-hold-off reset, 6.3 mA in the arming reset at ff_cold (`signoff sim -j 1
  signoff/nyaqc.toml core_blk --corner ff_cold --samples 0`, 2026-12-24). Cause: rst drives the
  switch and the PMOS's release at once, and the release (rst -> qx -> qg) is two gates longer.
  Tried (build/exp scratch runs, 2026-12-24: the core's schematic with the extraction's wiring
  capacitances, the core alone with an 8 ns hold-off stand-in: arming reset with an avalanche at
  2.0 V, a photon, its reset with an avalanche at 1.0 V, a photon, disarm, re-arm), none landed:
  (1) the switch's driver fed by NAND(pl, qg), a PMOS on qg sensing the quench PMOS's state, and
  the quench's logic (ev mask, armed latch, release) fed from rqb = !pl: no overlap at ff_cold and
  a 6.9 mA peak, but the switch's on-time fell from 0.61 to 0.42 ns (the release chain's ~0.25 ns),
  the mask ended before the switch opened, and at ss_hot the 0.5u armed latch did not set within
  the shorter rqb pulse, so the channel took no event after the arming avalanche; (2) the mask
  from the NAND's output, the latch's set path 1.5u/1u, the delay gate XCd 3u -> 4u: no overlap
  and rst 0.50 ns, margin 0.21 ns at ff_cold, but at ss_hot the chain pl -> rqb -> rq -> qx -> qg
  -> NAND -> rst (~0.8 ns) outlasted the ~0.9 ns pulse: the switch never closed, ev stayed high and
  the channel locked; (3) as (2) with the predriver's series PMOS on rq instead of rst: the same
  lock at ss_hot, and the arming-reset avalanche 1.06 pC (arming pulse 0.92 ns). Cause: a plain
  interlock leaves the pulse minus the chain's latency for the switch, and a pulse that ends
  before the chain completes drops the reset altogether. Next: the switch's gate held by a latch
  (set by pulse and qg high, cleared by the pulse's end), or the PMOS released at ho's fall,
  before the pulse starts; either needs PMOS room in the drawn rows (quench_p has 0.5 um free;
  XMdp, XMqp, XMx2p, XMx3p with fewer fingers free ~3.9 um: `make layout-gds` on a scratch copy).
- **The arming got slower than one clock cycle at ss_hot (issue 10).** Run 11's channel bench
  at ss_hot counted 7 of 8 photons in window 1: the photon 4 ns after arm rises came while the
  anode was still at 3.0 V (the arming reset pulled it down at 204.6 ns, arm at 200 ns). No
  single-bench run of `channel` at ss_hot was made before the CI run. Cause, read on a scratch
  copy of the channel bench at ss_hot (2026-12-24): arm to arm_h 2.31 ns (lsup: xb falls in
  0.58 ns, then x rises through the 0.5 um load in 1.06 ns and the first inverter waits for it),
  arm_h to s 0.56 ns, s -> sb -> pl -> relb -> rel 0.81 ns, rel -> mb -> pw -> rstb -> rst
  0.66 ns; the anode at 2.0 V 4.43 ns after arm. Fix: (1) lsup's output taken from xb through
  three inverters, so the arm edge follows the strong pull-down (rise 1.30 ns at ss_hot, fall
  2.41 ns; loads of 1u or 0.3u and 1.5x pull-downs were no faster); anode at 2.0 V 3.42 ns after
  arm. (2) The release in two gates, relb = NAND(s, ckb), in place of four: core_blk's reset_ns
  at ss_hot 2.22 -> 1.67 ns, with overlap 0, rst 0.520-0.715 ns and det margins >= 0.171 ns at
  tt/ss_hot/ff_cold (`signoff run signoff/core.toml`), >= 0.161 ns with 30 mismatch samples at
  ss_hot (core_rst), retrigger_charge 0.778 pC at ss_hot (retrigger). `signoff sim -j 1
  signoff/nyaqc.toml channel --corner ss_hot --samples 0`: count_error 0.
- **The R5-2 fault was not caught in run 11.** `r5_2_qg_delay` put 150 fF on qg, and
  reset_break_before_make stayed at 0 ns: the one-shot waits for qg to trip its NMOS, so a
  slower qg only delays the whole reset. Only a qg whose rise from that trip to VDDH - 0.5 V is
  slower than the three gates after it shows: 600 fF gave 0 ns, 1 pF 1.2 ns (scratch copies of
  core_blk at tt, 2026-12-24). Fix: the fault's load is 1 pF.
- **Break-before-make, the design that landed (R5-2).** The reset's one-shot is started by qg
  itself: rel (the release) rises with s and turns the quench PMOS off; mb = !(s.(qg.rel + ck))
  falls once qg is up and starts the delay RC; the switch's pulse is NOR(mb, cx); ck latches mb
  so an avalanche at the reset's end does not restart it. Three failures on the way (signoff sim
  -j 3 signoff/core.toml core_blk --samples 0 on the extracted core, 2026-12-24): (1) one
  threshold inverter cx (1.3u/1.3u) with the latch and both pulses on it rose 0.7 ns after c
  crossed mid-rail: rst 1.10 ns at tt. Fix: 4u. (2) At ss_hot the channel took no event after
  arming: arm_h lets the PMOS go ~1 ns before rel rises (the s chain), the one-shot ran off qg
  alone, and the quench's armed latch had 0.66 ns of rel to set in; it did not (a scratch copy of
  core_blk at ss_hot; the full core_blk ran on with the channel dead). Fix: rel in mb's pull-down,
  so the one-shot waits for rel. (3) The width spread 1.43x over the corners (0.61 ff_cold, 0.88
  ss_hot at rppd 17u), and charge2_pc at ss_hot passed 0.8 pC. Cause: cx's rise into ~25 fF of
  gates at ss_hot. Fix: two threshold inverters on c (cx for the switch's pulse, ck for the
  release and the latch), the OAI's pull-down 8u, rppd 14u: rst 0.518 ff_cold, 0.594 tt, 0.715
  ss_hot; overlap 0 ns at the three; charge2_pc 0.778 pC at ss_hot.
- **qx kicked above VDDH by rst's rise (R5-1), not fixed.** XMx2p (20u, gate rst, drain qx)
  couples rst's ~60 ps rise into qx while the pull-down is only starting: qx 3.89 V at ff_cold in
  the scratch run above (3.85 V on the channel, stress bench), so XMqn and XMqp see 3.86-3.94 V.
  Tried in the same scratch runs: rst's pull-up 24u -> 8u: qx +0.17 V over VDDH; XMx2p dropped
  and XMx3p (10u or 20u) on qx: +0.11 V, but evb then went 0.23-0.25 V below vss; XMx2p's gate on
  rst delayed by an inverter: that gate was kicked 0.79 V below vss when qx fell. The BBM tries
  (1) and (3) held qx within 0.07 and 0.15 V of VDDH at ff_cold, with the release started before rst.
- **The quench's nodes over VDDH on a7b95e7 (R5-1), not fixed.** A scratch copy of the stress
  deck at ff_cold saving the quench's nets (2026-12-24) read: nx2 3.824 V at the end-of-hold-off
  reset (evb's rise couples through the 20u XMx3p's gate-drain capacitance while XMx3p turns off
  and XMx2p is already off: nx2 floats); qx 3.785 V as rel rises (XMx2p's gate, 20u, on qx
  before XMx3n pulls it down); armed 3.808 V at the disarm (armedb's rise through XMb1n/XMa2p
  onto the lightly held armed); rstb 3.73 V, rel -0.156 V. Tried in the same scratch deck: a 1u
  PMOS holding nx2 at VDDH while rstb is low (the reset): nx2 3.730 V; 6 fF on armed: 3.777 V;
  qx unchanged. Neither brought the quench within VDDH + 0.1 V, so neither was taken.
- **The sense's inner node x goes 0.4 V below vss in a reset (R5-1), not fixed.** Mn1 and Mn2
  (12u, 8u) lose their channel charge into x as the anode falls, and x has nothing to hold it
  (Mnf is off while sb is low): -0.43 V at ff_cold in the scratch runs, XMnf |Vds| 4.06 V. Not
  tried beyond this reading (a pull-up on x during rst needs rst in the sense).
- **Rated lengths (R5-1): not tried.** No hv device of the four blocks was moved to L >= 0.6 um
  (NMOS) / 0.5 um (PMOS) in this round; the ones already rated are the ballast XMb (2 um), the
  sense's feedback pair XMnf (2 um) and XMpf (1.2 um) and the reset's delay gate XCd (1 um).
- **Sense thresholds and input capacitance off the plan (R5-6).** bench/sense.sp (a 200 ns
  triangle on the sense alone): V_T+ 1.06-1.14 V, V_T- 1.00-1.09 V, C_in 57-65 fF over the five
  corners (`signoff sim -j 1 signoff/nyaqc.toml sense --corner CORNER --samples 0`,
  2026-12-24), against the plan's V_T- 0.3-0.6 V and C_in <= 5 fF. Cause: issue 6's ~3x pull-up and
  pull-down pairs (20u of NMOS and 6u of PMOS gate on the anode), sized for det's fall within rst.

## Core layout (layout/nyaqc_core.tcl)

- **LVS: xbal/vgb shorted to xqch/qg in the first drawn core.** `signoff extract
  signoff/core.toml nyaqc_core` found one net with the ballast cap's top plate and the quench
  driver's output. Cause: the ballast rhigh lay under the quench NMOS group, and its end's Metal3
  rise to the vgb strap met a drain's Metal3 drop at the same x. Fix: every resistor end that joins
  a strap lies outside the MOS row (the vbn end, a port pad only, may lie under it); the script now
  stops when one does not.
- **DRC of the first drawn core: 45 items.** Stripes of the narrow devices (w 0.3-0.6 um) and the
  resistor heads held less than the least Metal1/Metal2/Metal3 area (M1.d, M2.d, M3.d); the vddh
  and vss straps were 0.15 um apart (M2.b); a Metal1-Metal3 via stack on a resistor head met the
  head's own via1 off its grid (V1.a); the guard-ring ties started 0.13 um short of the ring's Metal1
  (M1.b notch). Fix: a Metal1/Metal2 patch up each stripe, a Metal2 pad on each resistor head with
  a via2 only, a Metal3 pad under the SPAD pad's via, 0.4 um more around each supply strap, the ties
  start inside the ring; `signoff run signoff/core.toml --only drc,lvs,pex` then passed.
- **480 fF of wiring in the first clean core (rst 52 fF, qg 34 fF, the reset's delay node c
  15 fF).** Cause: one strap a net, the supplies at the bottom of the channel so that every
  supply drop crossed every strap, group regions ~30% wider than their devices, and the reset's
  delay NMOS 40 um from its cmim. Fix: the supply straps next to the row, nets whose spans do not
  overlap share a track (33 nets on 14 tracks), regions 2-3 um wider than their devices, the delay
  NMOS in a group of its own beside the cmim: 385 fF (rst 45 fF, c 10.5 fF; `signoff run
  signoff/core.toml --only drc,lvs,pex`, 2026-12-24). Still above the design allowance of 3 fF on
  each internal net: see the core layout's report.

- **The extracted core misses the reset rows that the schematic met.** `signoff run
  signoff/core.toml` (2026-12-24, the layout of commit 38ee5a2) printed from `core_blk`: rstw_ns
  0.937 tt, 1.170 ss_hot, 0.782 ff_cold (row reset_width 0.5-0.8 ns); margin_ns -0.047 ns at
  ss_hot (row reset_outlasts_det_event >= 0.05 ns); charge2_pc 0.904 tt, 0.969 ss_hot, 0.823
  ff_cold (0.8 pC); quench2_ns 3.66 ns at ss_hot. Cause: wiring on the reset's delay node c
  (10.5 fF against 13.5 fF of cmim: rst ~50% wider) and on det, sb, rst, qg (13-45 fF, where
  the allowance was 3 fF). Turning the rppd so that c is shorter (8.5 fF) made rst shorter at
  ss_hot and then det fell after the arming reset ended (margin_arm_ns -0.016 ns), a spurious event
  left the channel dead and quench_ns was not measured (`signoff sim signoff/core.toml core_blk
  --corner ss_hot --samples 0`): so that change was taken back. Not fixed: det must fall faster
  on the extracted loads (sense and quench sizes, or a layout with far less wire on det, sb and
  rst), and the reset's RC retuned to the extracted c.
- **The single-row core's wiring (385 fF) failed the core at ss_hot.** On the layout of b252ac9
  (59 devices in one 291 um row over one channel of Metal2 straps) the extraction gave rst
  45.0 fF, arm_h 37.1, vgb 30.4, qg 27.5, qx 26.9, det 22.9, anode 22.7, evb 21.8, sb 19.0, c 10.5;
  with it rst was 1.17 ns wide, det fell 0.047 ns after rst ended and quench2_ns was 3.66 ns
  (`signoff sim signoff/core.toml core_blk --corner ss_hot --samples 0`). Cause: each block's
  NMOS and PMOS sat in separate regions of the one row, so every CMOS net ran the width of its
  block or more, every drop crossed a 14-track channel, and every finger of a multi-finger
  device had its own gate line. Fix: the PMOS row over the NMOS row facing one channel, blocks
  side by side (reset logic, sense, drivers and quench logic); nets of both rows on shared
  levels in the channel's middle where their drops cross no other drop on the same layer;
  joined gates in multi-finger cells; stripe vias at the channel end; passives below the NMOS
  row rising in Metal4; 225 fF in 7719 um2 (was 12047 um2): rst 21.3, arm_h 18.1, qg 14.2, qx
  14.4, det 9.9, anode 24.5, evb 13.0, sb 13.2, c 5.4, vgb 8.4 fF (`make layout`, 2026-12-24).
  Not reached: anode <= 20, rst and arm_h <= 15, and 8 fF on qg, qx, evb, sb, rstb, det, pl
  (see the core layout's report). A floorplan with the event gate's det inputs next to the
  driver gave det 8.0 fF but moved sb and det to other levels and det then fell ~0.03 ns later:
  margin_ns -0.013 ns at ss_hot against 0.028 ns, so it was taken back.
- **The first cut lost its margins to the design allowances (issue 6).** With 30 fF more on the
  anode and 3 fF on every internal net, at ss_hot: rst width 0.897 ns (row <= 0.8), det 64 ps
  before rst ends, an avalanche in the reset 0.93-0.96 pC and 3.05-3.25 ns to quench (limits
  0.8 pC, 3 ns), anode undershoot -0.098 V (`core_blk`, build/exp runs, 2026-12-24). Causes:
  the 3 fF on the one-shot's c node, a sense that needs ~0.65 ns from the anode at 1.0 V to det,
  and a quench loop whose slowest step (qx rising through two 8u PMOS) took 0.41 ns. Fix: the
  sizes of the next entries; see the report of issue 6 for what is still open.
- **The RC one-shot's width spread 1.55x from ff_cold to ss_hot.** Cause: cap_cmim (+-10%) and
  rppd (+-10%) move together with the corner, and the gates around them slow down at ss as well;
  the 0.5-0.8 ns band allows only 1.6x. A diode-stacked threshold inverter (fixed ~2 V_T trip)
  changed nothing; a weak NOR pull-up to delay only the rising edge raced the RC and lost the
  pulse at ss_hot (no reset at all). Fix: the delay capacitor is an hv NMOS gate (3u x 1u),
  whose oxide moves 4% at the corners: 1.34x (0.537 ns ff_cold, 0.722 ns ss_hot).
- **Charge of an avalanche in the reset against the det-before-rst-end margin.** Each of: a wider
  rst, a bigger reset switch and a faster switch-side release buys margin and costs charge. At
  ss_hot a 12u switch gave 0.74 pC and 7 ps of margin, 20u 0.83 pC and 0.11 ns. The sense's
  recovery in the reset (sb kicked ~0.3 V below ground, ~0.3 ns to recover through the pull-up
  pair) and its ~0.55 ns response to the slow avalanche ramp bound both. Not closed: see the
  issue 6 report (release of the quench PMOS at the end of hold-off, before rst, is the next step).
- **Reset switch's release kicked the anode below the 5% band (R3-4).** Cause: the 20u switch's
  channel charge, released by an 80 ps rst fall, lands on the anode. Fix: rst's pull-down 8u ->
  4u (rst falls in ~0.25 ns, slow against R_on C_A ~ 50 ps) and the switch 20u -> 16u: the least
  anode value after a reset is -0.04 V at ss_hot and -0.06 V at ff_cold and ff_hot.

- **Issue 6's core sizes did not fit the drawn rows.** The resized sense pull-down (12u and 8u),
  the quench release pair XMx1n/XMx3n (16u) and turn-on pair XMx2p/XMx3p (20u) were single
  fingers, taller than the 8 um NMOS and 11 um PMOS rows. Fix: the schematic gives them fingers
  (ng=2 for the sense pair, 4 for the others), which the layout table copies; LVS matches them
  (`signoff run -j 2 signoff/core.toml`, 2026-12-24).
- **bench/oxide.sp gives no value on the drawn core.** It probes v(xch.xcore.xqch.qg) and other
  inner nets of the blocks by their schematic paths; the extraction is one flat subcircuit whose
  nets are named instance and net joined by "_" (xqch_qg), so ngspice refuses the vectors
  (`signoff sim -j 1 signoff/nyaqc.toml oxide --corner ff_cold --samples 0`, 2026-12-24). Fix
  here: the five probed inner nets are labelled xqch_qg, xqch_qx, xqch_evb, xsen_sb, xrst_c in
  the core's top cell (so the names hold under a layout fault too), and bench/oxide.sp probes
  them as v(xch.xcore.xqch_qg) and so on: lv_over_v 0.045 V, armh_over_v 0.180 V at ff_cold on
  the extracted core (`signoff sim -j 1 signoff/nyaqc.toml oxide --corner ff_cold --samples 0`).
- **rst 0.533 ns at ff_cold on the extracted core with A's rppd of 27u** (`signoff run -j 2
  signoff/core.toml`, 2026-12-24), inside the 0.5-0.8 ns row but short of the 0.55 ns aim that
  keeps mismatch off the floor (R3-8). Cause: the drawn c and sb nets differ from the 3 fF
  allowances the 27u was tuned with. Fix: rppd 28u: 0.548 ns ff_cold, 0.714 ns ss_hot, and the
  avalanche in the reset at ss_hot 0.767 pC (was 0.758).

- **evb 0.83 V below vss at ff_cold on the extracted core.** The event gate's output evb, the
  gate of the 20u turn-on PMOS XMx3p whose drain was qx, was kicked below ground each time the
  release pair pulled qx down in a reset (core_blk evb_under_v, `signoff sim -j 1
  signoff/core.toml core_blk --corner ff_cold --samples 0`, 2026-12-24); it drives the drains of
  the NAND's NMOS below their p-body. Cause: XMx3p's gate-drain capacitance to the node with the
  largest, fastest swing, and only the 3u NAND stack to hold evb. Fix: the series pair swapped
  (evb's device at vddh, rst's at qx): its drain is now nx2, which stays at vddh in the reset:
  0.07 V below vss, with quench, charge and margin figures within 1% (0.136 ns margin, 0.767 pC
  at ss_hot); the anode's least value after a reset moved from -0.083 to -0.091 V at ff_hot.

- **Guard rings (R5-4): the first rings cost the anode 1.9 fF and qg 3.2 fF.** With XMq and
  XMrst moved into ring groups of their own beside the sense, the anode's wiring rose from 19.2
  to 21.1 fF (budget 20), qg from 9.6 to 12.7 fF and rst to 24.5 fF (`signoff run -j 1
  signoff/core.toml --only drc,lvs,pex`, the pex netlist's capacitors summed, 2026-12-24).
  Causes: the rings set each device 1.5-2.4 um farther from the channel, so its drain drops ran
  longer beside its source drops; the level order changed and put det's strap beside the
  anode's (anode-det 1.6 fF); XMq sat 14 um from its driver. Fixes: the rings drawn around the
  device in its place in its group (the group's n-well moated, its tap stripe broken under the
  NMOS ring); the sources joined to the inner ring in Metal1 at the far end instead of dropping
  beside the drains (-2.0 fF); the anode's strap 0.8 um farther from its neighbours. Anode 18.2,
  qg 10.5, rst 25.0, det 12.9 fF; core_blk at ss_hot: quench_ns 1.886, margin_ns 0.128 (was
  0.136), rstw_ns 0.713; ff_cold rstw_ns 0.546 (`signoff run -j 1 signoff/core.toml`, SIGNOFF
  PASS); retrigger_charge 0.7667 pC at ss_hot (`signoff sim -j 1 signoff/nyaqc.toml retrigger
  --corner ss_hot --samples 0`).
- **The NMOS ring's p+ came 0.17 um from XMrst's gate (pSD.j1, 0.40) and 0.20 um from its
  Activ (Act.b).** Cause: the generator's NMOS box is its diffusion and poly, the PMOS box its
  own n-well. Fix: RING_GAP 0.45 um for an NMOS, 0.2 um for a PMOS.
- **The two floating nets of the extraction are the resistors' bodies.** net_4_n29_32 (4.61 fF,
  rppd Xrst.XRd) and net_47_n34_32 (11.57 fF, rhigh Xbal.XRf): Magic (8.3.629) extracts each
  resistor's body (its pres/xres layer, "device rsubcircuit" in the kit's tech file) as a node of
  its own with the kit's poly area capacitance to the substrate, and ext2spice, without
  `ext2spice resistor tee on`, writes the resistor with its two ends only, so the body's
  capacitors hang on a net that nothing drives (magic issues #250, #559). Not a layout fault: no
  drawing removes them. The kit's rppd/rhigh models already carry that capacitance (r3_cmc,
  ca = 90 aF/um2, cp = 25 aF/um, half at each end), so the floating copy holds nothing the
  simulation lacks; the fix is in the extraction script (signoff's), not in the project.

## Hold-off (nyaqc_holdoff)

- **Mirror gate fed straight from vbn.** First hold-off 17.9 ns instead of 26 ns; a second event
  5 ns after re-arm held off 2.4 ns longer; kick on vbn 65% of the ballast's current (second
  review, case 3). Cause: the x5 units idle at V_DS = 0 with a full channel and release about a
  third of that charge into their gate when the cascode puts them in saturation; the 2 uA diode
  needs tens of ns to recover. Fix: the units' gate is a separate node vbm behind 1 MOhm (rhigh),
  and an antiphase MOS capacitor on vbm takes up the released charge. Capacitor alone left
  +0.15 ns of history error, isolation alone +0.22 ns; both +0.015 ns and 0.28% kick
  (`holdoff_blk` at tt).
- **Sample-and-hold switch between vbn and vbm (first try of the fix).** An 18 mV dip on vbn
  (~9%) and +0.1 ns history error. Cause: the switch's own channel charge against ~120 fF on vbn.
  Fix: the switch was replaced by the rhigh resistor.
- **Ramp recharge too slow after ho falls (4 um precharge PMOS).** At code 11 the ramp was still
  140 mV low 1.5 ns after ho fell, which would shorten the hold-off of an avalanche at the end of
  the reset by ~8%. Cause: precharge device and code switch resistance. Fix: 12 um precharge PMOS
  and 2 um code switches; within 2 mV at 1.5 ns.
- **Dead time 28.2 ns at code 01, not 30 ns.** Cause: the ramp was trimmed to the plan's T_ho of
  26 ns, but the channel's quench, reset and logic add ~2.2 ns, not the plan's ~4 ns. Fix: the
  base capacitor 92 -> 103 fF; dead time 30.08 ns at tt (`signoff sim ... event --corner tt`).

- **Hold-off logic nodes beyond the rails at ff_cold (issue 10, R5-1).** The stress bench
  (`signoff sim -j 1 signoff/nyaqc.toml stress --corner ff_cold --samples 0`, 2026-12-24) put
  XMr8 at |Vgd| 4.00 V and eleven more hold-off devices over VDDH + 0.1 V. Causes: 80-100 ps
  edges from 0.5-1 um gates onto small nodes: evn's fall kicked rdyb to -0.27 V through XMr1,
  rdy's fall kicked n0/n1/hob to -0.2..-0.28 V through XMl2, arm_h's fall on a disarm kicked the
  floating stack node n4 to -0.35 V, hob's rise on a disarm kicked ho to +0.14 V. Fixes tried:
  rated lengths (logic 1.33x/1.25x wider); the edge latch's stack with the arm_h device next to
  rdyb; the edges no timing hangs on made slow (XMen 0.4u/0.8u for evn's fall, XMl9 0.3u for
  hob's rise on a disarm): rdyb's kick -0.09 V, worst device 3.92 V (XMl1 |Vgs|). A weak XMrn
  (0.3u/1.2u) for rdy's fall was taken back: rdy, weakly held low, was then kicked to -0.40 V by
  rdyb's fall at the arm edge (XMl7 |Vgd| 4.08 V). Not closed: rdy's fall onto n0/n1/hob, hob
  and ho at the disarm, p2 and evn (see the issue-10 report).
- **rdy's fall still kicked the ho latch's stack below vss (issue 10, R5-1, second pass).** With
  XMl2 (rdy) at 2.7u, rdy's ~0.1 ns fall once ho is set, while XMl2 is fully on, gave its channel
  charge to n0/n1/hob: -0.29/-0.16/-0.21 V, XMl1 |Vgs| 3.92 V and hob's six devices at 3.83 V; a
  disarm's arm_h fall kicked n1 to -0.18 V through the 2.7u XMl4 (XMl3 |Vgs| 3.81 V); evn's rise
  kicked p2 to VDDH + 0.15 V through the 0.6u XMr5 (XMr6 |Vgs| 3.79 V). Fix: XMl2 0.7u (XMl1,
  0.7u, limits the set branch anyway), XMl4 1.3u, XMr5 0.3u (no edge hangs on the disarm or on
  XMr5). Worst hold-off device 3.92 -> 3.777 V (`signoff sim -j 1 signoff/nyaqc.toml stress
  --corner ff_cold --samples 0`, 2026-12-24). Not closed: rdy dips ~0.14 V below vss when rdyb
  falls at the arm edge and at the end of a hold-off (XMl7 |Vgd| 3.777 V, XMrp |Vds| 3.774 V,
  XMl6 3.773 V through p0), XMl1 3.772 V (n0, rdy's fall at the end-of-reset event), and
  eight more devices 1-17 mV over 3.73 V.
- **The rated lengths lengthened the dead time by 1.7 ns.** Codes at tt went to 21.73/31.69/
  41.74/51.57 ns with the 103 fF base (slower logic, the 15 um precharge's larger overlap kick).
  Fix: base cap 103 -> 93 fF (7.83 um square): 20.02/30.01/40.07/49.91 ns at tt (`codes`).

## Level shifters (nyaqc_lsup, nyaqc_lsdown)

- **lsdown narrowed a 0.5 ns gap to 0.14 ns at ss_cold (0.36 ns at tt).** Cause: the hv PMOS of
  the input stage has only VDDL of gate drive, and the 3.3 V input edge kicks its output through
  the gate-drain capacitance. Fix: PMOS 4 -> 12 um, NMOS 0.5 um, and the lv inverter skewed low
  (N 2 um / P 1 um); pulses and gaps now come out 0.44-0.56 ns at every corner (`shifters_blk`).
- **lsup rose in 0.97 ns at tt and 1.64 ns at ss_hot.** Cause: the latch node rose through a weak
  0.5/1 um load PMOS. Fix: pull-downs 8 um, loads 0.5/0.5 um; 0.75 and 1.24 ns.

- **lsdown's lv gate leaves its rails at each ev edge (R3-2).** Node y swings ~0.7 V above VDDL and
  ~0.6 V below VSSL at ff_cold with 0.1 ns ideal ev edges. Cause: the 12u hv PMOS's gate-drain
  capacitance couples the 3.3 V edge onto y. Tried, none enough (lsdown alone, ideal edges,
  ff_cold and ss_cold, 2026-12-24): an rppd in series with the input (0.5u x 10u / 20u) cut y to
  0.58 / 0.45 V but stretched the 0.5 ns pulse to 0.64-1.0 ns; an hv second stage in place of
  the lv inverter leaves no lv gate in lsdown, but its output (det_l, on the controller's lv
  cell) is kicked 0.23-0.25 V by y; cascodes on both input devices (gates at VDDL and VSSL) held
  y to 0.15-0.27 V but the rising delay went to 1.2-1.7 ns at ss_cold and the 0.5 ns pulse was
  lost. Closed by the push-pull stage of the next entry.
- **The y stage needed full-swing gate drive (R3-2, fix).** Cause of the three tries above: the
  pull-up of y had only VDDL on its gate, so it had to be wide, and its gate-drain capacitance
  took the whole 3.3 V edge. Fix: y is driven by two hv NMOS, a pull-down gated by ev and a
  pull-up from vddl gated by evb = !ev from an hv inverter on VDDH/vss inside lsdown (which
  therefore takes vddh and vss). Both gates swing the full VDDH, so 0.5 um each is enough, the
  pull-up passes the whole VDDL, and at each edge y is held by a device with its gate at VDDH.
  y leaves its rails by 0.04 V at most, lv_over_v 0.039-0.070 V at the five corners (`oxide`),
  delays 0.11-0.30 ns (`shifters_blk`), 2026-12-24.
- **det_l kicked beyond its rails by y's fast edges.** With the push-pull alone, y rose in ~25 ps
  at ff_cold and det_l went 0.080 V above VDDL (1 um pull-up), 0.074 V (0.5 um); with a 6 fF
  cap_cmim on y, 0.051 V at ff_cold but 0.095 V at ss_cold (`oxide`). Cause: y's edge through
  the lv output inverter's gate-drain capacitance onto the lightly loaded det_l, before the
  inverter answers (slowest at ss_cold). Fix: a 3u x 3u cap_cmim (13.5 fF) on y: 0.070 V at
  ss_cold, at most 0.036 V elsewhere; ~0.1 ns more delay at ss_cold.
- **Slowing the pull-down to balance the edges let y fall 0.106 V below VSSL (ff_cold).** Cause:
  at ev's fall y is held only by the pull-down until inb turns the pull-up on; a longer pull-down
  (l 0.45 -> 0.7 um) let go earlier and ev's last volt coupled onto y. Fix: the pull-down stays
  at 0.45 um, and the lsdown edges are balanced by the lv inverter's trip point (N 2 um,
  P 1.5 um): a 0.5 ns pulse and gap come out 0.51-0.52 and 0.46-0.49 ns (a mid-rail N 1 / P 2 um
  inverter gave 0.55 and 0.45 ns at ss_cold).
- **arm_h kicked to 4.19 V at ff_cold (VDDH 3.63 V).** Cause: qx's edges through the quench
  predriver's 16 um gates onto arm_h, held high only by lsup's 4 um output PMOS. Fix: output
  PMOS 16 um (12 um gave 0.22 V), first stage 1.2 / 2.4 um and its dummy on xb to match;
  arm_h stays within 0.14-0.17 V of its rails at the five corners (`oxide`, armh_over_v, a new
  row at most 0.2 V). Cost: lsup's edges ~0.1 ns slower at ss_hot (1.28 / 0.78 ns); a
  four-stage taper from x was no faster. Side effect: retrigger_charge at ss_hot 0.779-0.8123
  pC (98df28e, already over 0.8) becomes 0.7839-0.8155 pC; with only lsup changed, 0.7835-0.8153
  (`retrigger --corner ss_hot`): the kicked arm_h had overdriven the predriver. Left to the core.
- **arm kicked 0.12 V below VSSL at ss_cold, hidden behind y's 0.41 V.** Cause: the kit buffer
  that drives arm (as the controller's output cell will) couples its internal edge through its
  output stage's gate-drain capacitance onto arm, which carried only lsup's 0.5 / 1 um input
  inverter. Fix: that inverter 1.5 / 3 um: 0.070 V at ss_cold, 0.026-0.056 V elsewhere.


- **VDDH before VDDL left the channel armed for ~12 us of the power-up ramp (R3-8).** With VDDL
  at 0 V the lsup's input buffer and both pull-downs are dead, and its latch settled with arm_h
  high: the reset armed the SPAD with the controller's arm low (powerup bench, VDDH first,
  pu_ungated_us 11.4-13.2 us over the corners). Cause: nothing set the latch while VDDL was down.
  Fix: a VDDL-absent hold in lsup (a weak long PMOS pulls nv up, an NMOS gated by VDDL pulls it
  down, nv holds x low); pu_ungated_us 0 at every corner; iq at tt 4.78 -> 5.03 uA.
- **The push-pull lsdown gave a false det_l edge with VDDL up before VDDH (R3-8).** With VDDH at
  0 V both of its NMOS are off, y floated at 0 V and det_l stood high until VDDH came up
  (powerup bench, VDDL first, pu_detl_pulses 1 at tt). Fix: a weak lv PMOS keeps y at VDDL when
  nothing drives it; 0 pulses at every corner, lsdown's edges at ss_cold unchanged (0.227 /
  0.238 ns, shifters_blk).
- **lsup's latch node 0.38 V below vss at the arm edge (issue 10, R5-1).** XMp1/XMp2 |Vgd|
  4.02 V, XMb1p/XMb1n 4.0 V at ff_cold (stress). Cause: inb's 60 ps fall through the 8 um hv
  pull-down's gate-drain capacitance onto x, which floats until xb has fallen and XMp2 is on;
  xb's fall through XMp2 added to it. Tried: slow falls on inb and inp (lv NMOS 0.6u/0.3u, then
  0.3u/0.6u: x still -0.29 V, then -0.19 V, and the rise 2.1 ns at ss_hot); 24 fF of cap_cmim
  on x and xb (-0.11 V, but the rise 4.1 ns at ss_hot) (shifters_blk, ff_cold and ss_hot).
  Fix: cascoded pull-downs, an hv NMOS with its gate at VDDL over a 2 um lv switch driven by
  inb/inp: no gate edge reaches x or xb; lsup's worst device 3.71 V at ff_cold (stress).
- **arm_h 0.18 V above VDDH at ff_cold, kicked by the quench predriver (R5-1).** The 16 um
  output PMOS at 0.45 um: 36 um at the rated 0.5 um gave 0.096 V, 40 um 0.088 V (stress,
  ff_cold; oxide armh_over_v 0.088 V). Cost with the rated lengths: lsup's rise 1.33 ns tt,
  2.23 ns ss_hot, fall 0.83 / 1.43 ns (was 0.77 / 1.28 and 0.46 / 0.78 ns; shifters_blk). A
  four-stage output taper was 0.1-0.3 ns faster but lightened x and xb: XMp1/XMp2 3.76 V.
- **inb 0.093 V above VDDL at ss_cold once the lv switch replaced the hv gate on it.** inb then
  carried ~3 fF instead of ~17 fF, and arm's edge through XMi1's gate-drain capacitance kicked
  it (oxide, lv_over_v 0.093 V). Fix: a 9.4 fF cap_cmim on inb and on inp (inp now drives an lv
  gate and joins the oxide bench's list): inb 0.063 V, inp 0.044 V, lv_over_v 0.075 V (det_l) at
  ss_cold (`signoff sim -j 1 signoff/nyaqc.toml oxide --corner ss_cold --samples 0`, 2026-12-24).
## Gate controller and its benches

- **A single det_l toggle flop loses two det_l edges in one clock.** Two avalanches closer than a
  clock (an avalanche in reset, DR2) counted once. Fix: a 3-bit Gray counter clocked by det_l,
  synchronised by two flops; each change of the synchronised value adds its difference.
- **Count window of exactly arm delayed by 3 cycles.** It could not take both det_l 3 ns after arm
  falls and a photon right after the arming reset (det_l 2-3 ns after arm rises): the second was
  lost (DR4 at the opening edge). Fix: the window is arm delayed by 2 and by 3 cycles, ORed.
- **Testbench det_l pulses went missing.** Cause: Icarus loses the arguments of an automatic task
  that forks (join_none) when it is called twice at the same time. Fix: the pulses go in a
  time-ordered queue played by one process.
- **Windows in ngspice about half their programmed width, and runt windows at width 1.** Cause:
  the benches' adc_bridges had in_low = 0.3 VDDL and in_high = 0.7 VDDL, so each clock edge passed
  through X, and 0 -> X -> 1 is two posedges in Verilog. Fix: one threshold, in_low = in_high =
  VDDL/2; d_cosim's own output delay set to 1 ps (its default is 1 ns).
- **The channel bench's 1 us-spacing photon re-armed after its window closed.** Cause: a photon
  pair 1 us apart does not fit in one window (255 cycles = 1020 ns, plus a dead time). Fix: the
  1 us idle runs from the last photon of window 2 to one photon in window 3.

## Gate controller through the OpenROAD flow (flow/)

- **ORFS stopped at once under a parallel make.** `make -C $FLOW_HOME -j2 ... finish drc` ended
  in 1.5 s with "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc"
  (2026-12-24). Cause: ORFS's Makefile has no rule for 2_1_floorplan.sdc, which its floorplan
  step writes beside 2_1_floorplan.odb; a serial make reaches it only after that step has run, a
  parallel one asks for it first. Fix: `make flow` runs ORFS as one make job and gives each tool
  two threads (NUM_CORES=2); the flow then took 123 s.
- **The whole-chip density rules fail on the block (10 items, not met).** The flow's KLayout deck
  (sg13g2_minimal) flags AFil.g/g1, AFil.g2/g3, M1.j/k, M2.j/k, M3.j/k, M4.j/k, M5.j/k,
  M2Fil.h/k, M3Fil.h/k and M4Fil.h/k, one item each, all minimum densities (`make flow`,
  2026-12-24). Measured on its 6_final.gds (146.4 x 146.4 um, KLayout, drawn plus filler):
  Activ 23.4 %, Metal1 26.1 %, Metal2 11.6 %, Metal3 13.8 %, Metal4 23.5 %, Metal5 26.8 %,
  against 35 % (and 25 % for the Fil rules, judged here on a window larger than the block).
  Cause: these rules are judged over the chip; a 146 um block holds few cells and little
  routing, the platform's fill (2 x 5 um tiles 1.2 um apart, 1 um from other metal; USE_FILL=1)
  adds 7-26 % on Metal2 to Metal5, and no Activ fill. Fix: none in the block; they are met by the
  chip's fill around it. The items stay as the figure drc_density_items and the row
  flow_drc_density, on the pending list with their count and rule names; drc_items (every other
  rule) is 0. Closed by the fill of the next entry (R5-5).

- **The kit's fill script filled nothing on the block, and alone it left 5 density items
  (R5-5).** filler.py runs the kit's fill macros, which fill only inside the holes of EdgeSeal
  (39/0), a chip's seal ring: the block has none. Fix: flow/fill.py frames the final GDS with
  its outline as EdgeSeal, the filler runs (one thread), the frame comes out, and the deck, with
  its density rules, judges the filled GDS. Three attempts (`make flow` or the same steps by
  hand on its 6_final.gds, 2026-12-24, densities by `flow/fill.py density`, drawn plus filler
  over the 146.4 um outline):
  1. the kit's fill over the flow's own (the platform's fill.json: 2 x 5 um tiles, 1.2 um
     apart, 1 um from metal): 5 items, M2.j/k, M3.j/k, M4.j/k, M2Fil.h/k, M3Fil.h/k; Activ
     39.6, Metal1 37.1, Metal2 23.0, Metal3 23.6, Metal4 35.0, Metal5 36.7 %;
  2. the flow's fill taken out, the kit's alone: 6 items (M5.j/k as well); Metal2 23.9,
     Metal3 20.9, Metal4 31.8, Metal5 32.1 %. Cause of both: between the routed wires the kit's
     1 um squares need 1.84 um of free metal (1.5-2 um apart, 0.42 um from metal), which
     the routing seldom leaves, and the script takes no options in batch mode;
  3. the flow's fill given tiles from 5 x 2 down to 1 x 1 um, 0.42 um apart and from metal (the
     kit's Mx:filler width and space; flow/fill.json, passed on ORFS's command line because the
     platform's config.mk sets FILL_CONFIG after the design's), then the kit's fill: 0 items,
     drc_items 0; Activ 39.6, GatPoly 26.5, Metal1 37.3, Metal2 36.1, Metal3 39.0, Metal4 50.6,
     Metal5 51.8, TopMetal1 37.1, TopMetal2 37.5 %; slack unchanged (setup 0.235, hold 0.128
     ns; the flow's timing does not see the fill). Before the kit's fill: 5 items.

## Benches

- **The retrigger bench missed pair 2's photon once the reset was break-before-make.** Its
  second photon fires while the anode is within a 0.2 V band below the pair's level; with the
  quench PMOS already off, the switch pulls the anode down faster than one step of the 50 ps run
  crossed the band at ss_hot ("1 first and 0 second avalanches": signoff sim -j 1
  signoff/nyaqc.toml retrigger --corner ss_hot --samples 0, 2026-12-24). Fix: a 0.4 V band; the
  photon still lands while the anode passes the level (onsets at 2.0, 1.5, 1.0, 0.5 V).
- **The supply bench took over 20 minutes at tt.** Cause: the square wave was a behavioural source
  (floor() of time), whose corners ngspice cannot see as breakpoints, and 16 toggling kit cells.
  Fix: a generated PWL (`bench/gen_supply_noise.py`) and four larger toggling cells with the same
  switched charge.
- **The first event deck ran its transient twice and gave no figures.** With `.meas` lines in the
  deck and the transient started from `.control`, the log showed the analysis done twice and the
  `.control` lines could not read the measures' results. Fix: the measures are `meas` commands
  inside `.control`; one analysis, 9 s at tt.
- **Transients at a 5 ps step.** `tran 5p` made 5 ps the largest step: 97 s for the 140 ns event
  bench. `tran 50p` gives the same figures (within 0.01 ns and 0.01 pC) in 9 s.
- **No operating point in 2 of 30 mismatch samples of `event` (tt_sample_3 and tt_sample_9 of the
  clean-clone CI run of 2026-12-23).** Gmin and source stepping both failed and every node went
  to NaN, so the samples gave no figures. Cause: Newton from all-zero on the channel's latches
  (the lsup cross-coupled pair and the hold-off's ho and rdy latches); with either the shifter or
  the hold-off replaced by a source the same sample solved. Fix: each channel bench seeds the
  operating point with the power-up state that arm = 0 defines (`bench/powerup.inc`: `.nodeset` on arm_h, the lsup
  latch and the two hold-off latches); both samples then solve (dead time 29.98 and 30.35 ns).
- **The band re-arm made every dead time in a noisy train as long as the spacing.** With re-arm
  taken as the last entry into -0.125..+0.125 V before the next onset, noise on the next onset's
  rising edge (runts through 0.125 V just before it) moved the previous event's re-arm to that
  edge: 99.6 ns instead of 28.4 ns in the generated case noisy_three. Cause: a runt above +5% was
  treated as leaving the band. Fix: a runt through +5% that falls back without reaching breakdown
  is no event and moves no re-arm; only an undershoot below -5% delays re-arm (tools/deadtime.py;
  tests/cases/deadtime noisy_three and undershoot).
- **An avalanche in the arming reset carries 0.823 pC at ss_hot (limit 0.8).** Seen by the new
  arming case of `retrigger` (R3-8): a photon as the anode falls through 1.5 V in the arming
  reset, 0.823 pC and quench delay 2.76 ns (`signoff sim signoff/nyaqc.toml retrigger --corner
  ss_hot --samples 0`, 2026-12-24, on the first cut's core). Cause: as R3-1, the SPAD conducts
  through the reset switch for the rest of the arming pulse, then is quenched from ~0 V. Fix: not
  in the benches; the core's reset and sense (R3-1) must hold it, and retrigger_charge judges it.
- **The power-up bench stopped at ff_cold ("timestep too small", 14.77 us).** As VDDL came up
  after VDDH, the lsup latch of that copy flipped with VDDL at 0.63 V while other nodes of
  unpowered latches floated. Fix: `.option rshunt=1e12` in `bench/powerup.sp` (1 TOhm from every
  node to ground); the run then finishes at all five corners. A 2 ns step limit also passed.
- **With VDDH first the channel is armed while VDDL is down.** In `powerup`, copy a's anode sits
  at ~0 V (not at VDDH) for 11.4-13.2 us of the 20 us ramps at the five corners (pu_ungated_us,
  `signoff sim signoff/nyaqc.toml powerup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`,
  2026-12-24): with no VDDL the lsup latch comes up with arm_h high, and gates only once VDDL
  reaches ~0.6 V. At the end of the ramps both orders are gated and no det_l pulse is seen (VDDL
  is down while it is armed). Cause: the level shifter has no defined state without VDDL (R3-8).
  Fix: a circuit change in nyaqc_lsup, not in the bench (see "VDDH before VDDL left the channel
  armed" under the level shifters), judged by the row powerup_ungated.

## CI time: the supply bench on the extracted core (issue 6, R3-5)

- **Run 11 took 5665 s (issue 10).** The official CI run of cffa41b ended after 94 minutes
  (the issue asks for 45). Read from a partial local run of the same commit (file times of each
  run folder, 8 cores): the five supply corners started together and ran 2500-3070 s each (ten
  ngspice processes on eight cores), and the run holds ~28,600 CPU-seconds of simulation in all
  (supply ~9,300, retrigger with its 30 mismatch samples ~5,100, event with 120 samples ~3,600,
  channel ~2,250, model ~1,500, core_rst ~1,350, core_blk ~1,250). The dark deck itself is only
  1.23x slower than on c00ff2b (400 ns of it at tt: 210 s against 171 s, the same 107,000
  Newton iterations). Causes found: (1) ngspice caps its step at the print step when tran has
  no fourth argument, so the 5 ps decks (core_blk, core_rst, oxide) took at least 65,000 steps
  whatever the circuit did; (2) ngspice's own sparse solver. Fix: a step cap of 50 ps on the
  5 ps decks core_rst and oxide, and 100 ps on the 50 ps decks with photons at fixed times
  (channel, event, codes, sense, the model's runs); core_blk at tt with 50 ps took 33 s against
  136 s, figures within 5 ps; retrigger at ss_hot with 200 ps 30 s against 120 s, within 26 ps and
  0.002 pC. core_blk, retrigger and stress keep the print-step cap: their photons are windows on
  the falling anode, which a longer step crosses in one (core_blk's re-arm photon at ff_cold and
  stress's arming photon at ff_cold were lost with a 50 ps cap). ngspice's sparse KLU solver
  (`.option klu`) took the dark deck from 210 to 176 s, but holdoff_blk's operating point at
  ff_cold then failed ("singular matrix: check node vbn", gmin and source stepping failed) and
  its transient hung: not taken. The whole run's time is judged by the next CI run.
- **What failed:** CI run 5 (a clean clone of 13642cf, 2026-12-24) was still running at 39 minutes.
  The 3.06 us `supply` deck took 35-40 minutes a corner on the extracted core under CI's load
  (19 minutes at one corner alone), and CI's run must stay under 45 minutes. The run was cut off by
  the machine's shut-down; its log is lost.
- **Cause:** the 1 nH ground returns ring at ~5 GHz under the switching cells for the whole run, so
  ngspice steps at ~10 ps throughout; at that step every device of both copies of the channel is
  evaluated, and the clean copy, which only the photons need, was in the deck for all 3.06 us.
  Measured on 400 ns of the deck at ss_hot (ngspice `rusage`, 2026-12-24): 36,442 time points, 158 s
  with both copies; 36,445 points, 83 s with the noisy copy alone; a larger maximum step (0.5 ns)
  or trtol = 20 changed neither.
- **Fix:** `supply` is a command bench, `bench/supply.py`, that runs two decks side by side:
  `bench/supply_dark.sp` (the eight dark windows, 2.048 us armed, the noisy channel alone, 2.59 us)
  and `bench/supply_photon.sp` (the eight photons into the noisy channel and its clean copy,
  0.47 us). `signoff sim signoff/nyaqc.toml supply --corner ss_hot -j 1` took 605 s with the
  machine loaded (six other simulations), with the same figures as before: 0 false counts,
  2.039 us armed, 8 of 8 photons, dead-time shift 0.005 ns.

- **The supply bench's controller did not start in a clone under `mktemp -d`.** CI run 9
  (`CI=true HOME=$(mktemp -d) bash .ci/run` in a clone at /tmp/tmp.9PljXFLf0h, commit a747ae9,
  2026-12-24) gave no supply figure at any corner: "0 avalanches at the 40.0 ns photon", with
  dark_armed_us 0 and the dark tally 0. Cause: bench/supply.py wrote the controller's image into
  sim_args by its absolute path, and ngspice lower-cases the netlist, that string too, so
  /tmp/tmp.9pljxflf0h/... named no file; ngspice printed "Unable to open input file" and
  "mismatched XSPICE/co-simulator input counts: 20/0" and ran on with the controller dead (no
  arm). Runs 6-8 passed only because their clones' paths were lower-case. signoff's own deck
  benches copy the image into the run folder under a lower-case name; the command bench did not.
  Fix: bench/supply.py does the same (./gatectl_cosim.vvp in the run folder), and those two
  ngspice lines fail the run; tests/test_supply_schedule.py checks both.

- **Photons on the falling anode kept three decks at the print-step cap (the brief of
  wt-photon).** retrigger, stress and core_blk fired an avalanche while the anode was inside a
  band (or below a level) within a time window; a step longer than the band's crossing (the reset
  takes the anode from VDDH to 0.125 V in 0.125 ns at ff_cold, fall_arm_ns) jumps it, so they ran
  at 50 ps, 5 ps and 5 ps steps. Fix: bench/photon.sp (`xing`), two latches per window, set on the
  first time point at which the anode is above the level and then below it, and a ~50 ps one-shot
  on the second; a long step that sets the latch fails its truncation-error check and is retaken
  shorter, so the photon lands within one short step (a few ps) of the crossing. Then the step cap
  is 200 ps on all three. Measured against the unchanged decks (commit 45a135d), one run at a time
  on a loaded machine (`signoff sim -j 1 signoff/{nyaqc,core}.toml BENCH --corner C --samples 0`,
  2026-12-25), wall time before -> after: retrigger 126 -> 80 s (tt), 134 -> 74 s (ss_hot), 135 ->
  82 s (ff_cold); core_blk 148 -> 43 s, 185 -> 27 s, 162 -> 37 s; stress 239 -> 39 s, 287 -> 28 s,
  264 -> 36 s (1,679 s -> 445 s for the nine). Largest differences over the three corners:
  retrigger onsets 0.018 ns, charge 0.0027 pC, quench 0.007 ns, dead2 0.014 ns, counts and re-arm
  equal; core_blk's rows' figures within 0.0004 ns (rstw, margins), overlap 0, ev_spurious 0,
  charges 0.0012 pC, quench2 0.007 ns, dead_ns 0.0045 ns; stress hv_stress_v within 1.0 mV (3.6198
  -> 3.6208 V tt, 3.2799 -> 3.2804 V ss_hot, 3.9297 -> 3.9304 V ff_cold). Misses: lv_stress_v
  (printed only) 2-8 mV lower, and single devices' |Vds| in stress_devices.txt up to 39 mV
  (Xqch.XMb2n, a 2.2 V value, not a worst one); with a 20 ps cap at ff_cold still 7 mV and 17 mV,
  so they come with the longer step: the new photons with the 5 ps cap gave hv_stress_v 3.9298 V,
  lv_stress_v 1.3628 V and every device within 1.8 mV of the old deck (254 s, ff_cold). core_blk's
  anode2_at_photon_v (printed only) moved up to 0.18 V (tt, the 1.5 V window): `find ... when im =
  0.1` interpolates the anode over the one step in which the avalanche starts; the onset itself
  moved 2 ps. Tried and not taken: 500 ps on retrigger (61 s at ff_cold, onsets 0.024 ns off); 200
  ps against 100 ps gained little on core_blk (37 s against 39 s at ff_cold). core_rst (a photon
  at a fixed time, 50 ps cap) was left: 200 ps took 6-8 s against 7-9 s, figures within 0.0001 ns.
  The fault r3_1_anode_load (its patch's context moved to the new deck) is still caught:
  retrigger_charge 1.1504 pC at tt.

## Model (model/nyaqc_channel.sv) and rate (tools/rate.py)

- **Icarus ran a task's forked edges with the last call's arguments.** The first model scheduled
  each det_l edge from an automatic task with `fork ... join_none`; two calls in one time step
  (rise and fall of one event) both fired with the second call's time and level, so det_l never
  rose (Icarus 13, a scratch test, 2026-12-24). Cause: Icarus shares the task's automatic
  variables between threads forked from separate calls. Fix: no fork in a task; the edges go
  into a ring of (time, level, epoch) entries that one process applies in time order.
- **Verilator lost non-blocking assignments with intra-assignment real delays.**
  `tok <= #(d) v` with `d` a real variable changed before the first one matured: either nothing
  was assigned or the run stopped with "Encountered process that should've been resumed at an
  earlier simulation time" (Verilator 5.046, a scratch test). Fix: the same ring; the one
  process waits with `fork #(t - now); @(resched); join_any; disable fork`, which Icarus and
  Verilator ran alike.
- **Verilator printed `$realtime * 1e-9` rounded down to whole ns** inside `$fwrite` of the
  model's testbench (det_l edges at 61.85 ns written as 61 ns; Icarus wrote 61.85). Fix: copy
  `$realtime` into a real variable first, then scale it. `always @(dut.events)` also fires at time
  0 in Verilator and not in Icarus: the testbenches ignore events = 0.
- **A photon within 0.5 ps of the last made Verilator stop** ("#0 delay executed at runtime",
  `--no-sched-zero-delay`) in a 4e5-photon Poisson run: its delay rounded to 0 on the 1 ps grid.
  Fix: photon times are written on the 1 ps grid, and the testbench delivers a photon only if it
  is at least 0.5 ps after the time now (one within that of the last is not delivered and not
  counted as delivered).
- **The count mode reads high on short windows.** make rate's count-mode points (the model gated
  as the controller gates it, each window's count through `tools/rate.py --counts`, n_c T_D = 0.2,
  make rate of 2026-12-24) read +0.73 % at 50-cycle windows and +0.13 % at 255 (no row judges
  them; rate_recovery is the waveform mode). Cause: each window starts with the channel ready,
  with no dead time carried in, so a window holds about (n_c T_D)^2 / 2 more counts than the
  stationary law n_p = n_c / (1 - n_c T_D) expects (+1.7 % at 200 ns in a scratch Monte Carlo
  of a non-paralysable counter, seed 1, 2e5 windows, not committed); the model's loss of the
  last T_DET before arm falls takes back about 1 %. Fix: not made here; the count mode would
  subtract the ready-start term per window (or the datasheet bounds the window width for a 1 %
  error).

## Datasheet

- **The layout plot came out at 277 kB, over the datasheet's 150 kB a plot.** Cause: the kit's
  layer colours hatch every well and implant, and a full-colour PNG of that hatching compresses
  poorly. Fix: `tools/plot_datasheet.py` stores the layout plot with a 128-colour palette (57 kB
  on the first draft, 2026-12-24); the script refuses any plot of 150 kB or more.
- **The event bench kept no det_l.** The datasheet's event waveform needs anode, ho and det_l of
  one run; `event.dat` held anode, SPAD current, ho and VDDH only. Fix: `bench/event.sp` also
  writes `event_detl.dat` (det_l at the kit buffer); its figures and post script are unchanged.
- **The results table stopped on run 12: "row hv_stress_over_supply is not in table.md".**
  signoff writes a '|' inside a cell of its table.md as '\|', and the stress rows' texts hold
  |Vgs|; docs/gen_results_table.py split every '|'. Fix: it splits on unescaped '|' only
  (tests/test_results_table.py).
- **`make layout-png` failed: "No module named 'PIL'".** It ran layout/plot_layout.py with the
  kit's $PYTHON_EXE, which has klayout but not Pillow. Fix: it runs with the project's python3,
  and requirements.txt names pillow.

## Rated lengths in the core (issue 10, R5-1; experiment branch wt-len)
All figures: `signoff sim -j 1 signoff/core.toml core_blk --corner ss_hot --samples 0` and
`signoff sim -j 1 signoff/nyaqc.toml retrigger --corner ss_hot --samples 0`, 2026-12-24.
- Every short core device at 0.6/0.5 um, W x4/3 / x5/4 (try 1): quench_ns 2.53, quench2_ns
  3.07-3.19 (> 3), charge2_pc 0.88-0.91 (> 0.8), margin_ns -0.038, margin_arm_ns 0.020, rstw_ns
  up to 0.802, overlap_ns 0.776, and the re-arm photon (280 ns) never struck (t_on measure
  failed); retrigger arming case 0.9025 pC, 3.164 ns. Cause: the longer loop is slower and
  every gate on it heavier. Fix: the quench loop stays short.
- Loop short, the rest rated (try 2): charge2_pc 0.804-0.831 (> 0.8), rstw_ns 0.79 (0.715 on
  main); retrigger arming case 0.8234 pC. Cause: the rst driver XMrdn/XMrdp and the reset switch
  XMrst at 0.6/0.5 um (try 3b, with them short again, gives rstw 0.711 and charge2 0.788).
  Fix: those three stay short; latch, ev/rstb inverters, sense pull-ups and rel driver may go
  rated (try 3b).
- Landed: try 3 (the quench's armed latch, its ev and rstb inverters at 0.6/0.5 um): on the
  drawn regions of main, core_blk rstw_ns 0.517/0.593/0.715 ns at ff_cold/tt/ss_hot, margin_ns
  >= 0.168, charge2_pc <= 0.779 at ss_hot (signoff sim -j 3 signoff/core.toml core_blk
  --samples 0, 2026-12-24). Try 3b's sense pull-ups and rel driver were not taken: they cost
  ~0.04 ns of margin and put charge2_pc at 0.788, against 0.8 with mismatch still to come.

## The sense (issue 10, R5-1: its devices within the supply)
Stress figures: `signoff sim -j 1 signoff/nyaqc.toml stress --corner C --samples 0`; core rows:
`signoff sim -j 3 signoff/core.toml core_blk --samples 0`; all 2026-12-24.
- **Mnf 4.04 V (x 0.4 V below vss in a reset): fixed.** In the anode's ~0.12 ns fall (3.7 V) Mn1
  and Mn2 push their channel charge into x, which floats once they are off; Mnf's drain on vddh
  then had 4.036 V (ff_cold) / 3.353 V (ss_hot) across it. Fix: Mnf draws from y (near vddh
  whenever sb is high, the only time Mnf conducts; ~2.9 V when x is lowest). Mnf now 3.44 V
  (ff_cold) / 2.81 V (ss_hot); V_T+ 6-8 mV lower, V_T- and C_in unchanged; core_blk quench_ns
  1.600/1.939/1.417 (tt/ss_hot/ff_cold), charge2_pc <= 0.7795 at ss_hot, margin_ns >= 0.169.
- **Mp3/Mn3 3.93 V (sb ~0.3 V below vss in the same fall): not fixed.** sb dips from the start
  of the fall (in 3.5 V: -0.05 V, 2.3 V: -0.18 V, 0.8 V: -0.30 V): the input pair's displacement
  current (gate charge x 30 V/ns) through the two stacked channels, an IR drop that does not
  scale with W. Tried on the sense alone with the extracted fall replayed (scratch deck,
  schematic sense, ff_cold; sb's dip there -0.33 V, rise delay from in = 1.0 V 272 ps): Mn2/Mn1
  8u/12u -> 4u/16u -0.24 V (+52 ps); 10 fF from y to sb -0.20 V (+19 ps); a det-gated 4u NMOS
  holding x -0.25 V (+20 ps); a pull-up on sb gated by in and det -0.19 V; a compensating MOS
  capacitor from a small inverter of the anode -0.30 V (it rises too late); the NMOS gates
  behind a MOS resistor with a y-gated bypass -0.05 V but +48 ps at ff_cold and +160 ps at
  ss_hot (charge2_pc has no room). Only a slower anode fall helps without cost to the rise:
  2x slower -0.14 V, 3x slower -0.08 V (within 0.1 V) on the same deck; the fall is the reset
  switch's (nyaqc_reset), and det's fall then moves later by about the added fall time.
- **The stress bench's operating point fails on this layout's extraction at ff_cold** ("Transient
  op failed, timestep too small", anode): also with Mnf put back on vddh in that netlist, and
  with main's device lines put in its order and names; main's extraction with only Mnf's drain
  moved, two of three random renumberings of the new extraction and two rotations of its lines
  converge (scratch copies of the deck). Cause: the operating point depends on the device order
  (bench/powerup.inc seeds only the latches). The ff_cold figures above are bench/stress.py's on
  a renumbered copy of the extraction; ss_hot ran as is.

## The reset's devices within the supply (issue 10, R5-1; branch wt-core)
Figures: `signoff sim -j 1 signoff/nyaqc.toml stress --corner ff_cold --samples 0` and a scratch
copy of its deck writing the reset's nets, 2026-12-24 (VDDH 3.63 V).
- **mb's pull-down stack took qg's fall into mb.** An avalanche in a reset drops qg in ~0.2 ns
  while rel is low: XMm2n (qg, 8u) sat between nm and the isolated nq, and its channel charge
  pulled nq to -0.57 V, nm to -0.41 V, mb to -0.40 V (XMm1p |Vds| 4.03 V, XMm3n |Vgs| 3.97 V).
  Fix: qg's NMOS on vss, rel's above it (nm, rel, nq, qg, vss): nq still dips (-0.46 V) but
  rel's NMOS is off and holds it from nm; XMm1p 3.77 V, XMm3n 3.73 V, XMm1n 3.76 V.
- **ns1 floated above VDDH at disarm.** With arm_hb's PMOS on VDDH and ho's next to s, arm_hb
  rising while ho was high (disarm in a hold-off) kicked the floating ns1 to 3.98 V (XMs2p
  |Vds| 3.98 V). Fix: ho's PMOS on VDDH, arm_hb's next to s: ns1 then floats from s's level;
  ns1 stays within 1.07..3.68 V, XMs2p below 3.71 V.
- **relb's rise kicked s through the NAND's on channel.** s on the device next to relb: at the
  reset's end relb rose through XMr1n's on channel into s, 3.89 V (XMs1n/XMs2n 3.89 V). Fix:
  s's NMOS on vss, ckb's next to relb; s now peaks at 3.66 V. Left: nr1 now floats when s
  falls while ckb is still low (hold-off start, disarm) and dips to -0.27 V, XMr2n |Vds|
  3.90 V: the reset's worst device after the change. An hv PMOS gate 3u x 1u from nr1 to VDDH
  (tried, not kept) only moved nr1 to -0.21 V (XMr2n 3.83 V) and was itself 3.84 V; a slower s
  fall (XMs1n/XMs2n 0.65u) gave XMr2n 3.84 V, and its extraction failed core_blk's operating
  point at tt and ff_cold (not kept).
- **core_blk at ff_cold lost its re-arm photon.** After the reorder, core_blk's ff_cold run gave
  no t_on after 280 ns (core_quench_delay and reset_break_before_make not measured there; every
  other figure printed). Cause: the bench's photon is a level window on the falling anode
  (2.0 V, 0.2 V band) and the arming reset pulls the anode through it at ~40 mV/ps: two
  neighbouring time points read 2.003 V and 1.764 V (a scratch copy of the ff_cold run.sp,
  2026-12-24), so the window fell between steps (the stress bench's own comment notes the same
  trap). The 50 ps step cap that a7b95e7 gave core_blk let ngspice take that step. Fix: core_blk
  (and retrigger, whose second photons are windows too) keep ngspice's default cap, the print
  step.
- **The stress deck's operating point failed on one extraction order.** The first layout of
  these changes gave "Transient op failed, timestep too small" (gmin and source stepping
  failed); the same netlist with its devices in the old topology failed too, and four random
  orders of its device lines passed (scratch op runs). Cause: numerics of the KLU solve, not the
  circuit. Fix: XMs1p's row before XMs2p's in layout/nyaqc_core.tcl (the drawn order) passes.
  These runs, and the sense's failed operating point above, had `.option klu` (a7b95e7), which
  main then took out when holdoff_blk's operating point failed with it; the merged design's
  stress run at ff_cold without it passed its operating point (signoff sim -j 1 ... stress
  --corner ff_cold --samples 0, 2026-12-24).

## The hold-off drawn (issue 11)
- Wiring allowance before drawing (+10 fF on md, +5 fF on ramp, scratch copy of the bench's
  netlist; holdoff_blk, ngspice -b on signoff sim's deck, 2026-12-24): T_ho at codes
  00/01/10/11 went 17.25/27.27/37.40/47.26 -> 16.62/26.63/36.75/46.59 ns at tt and
  16.67/26.46/36.30/45.92 -> 16.11/25.89/35.72/45.33 ns at ss_hot; vbn kick 0.26 -> 0.28 % (tt),
  0.34 -> 0.36 % (ss_hot); ho_sets 18. Cause: md sits at 0 V while idle, and the cascode shares
  md's charge with the ramp when it turns on, so md's wiring shortens T_ho (~-0.065 ns/fF at
  code 01), more than ramp's wiring lengthens it. md is short in the drawing for that reason.
- First LVS of the drawn block: "the schematic holds ideal elements" (the cparasitic wiring
  allowances Xcw_ramp/vbn/vbm). Fix: the allowances went from spice/nyaqc_holdoff.spice (the
  extraction carries the wiring). signoff/nyaqc.toml still simulates that schematic: its
  figures lose those 5/10/10 fF until it takes the drawn block.
- First drawn rhigh (one snaking PCell, nx 6): Magic's snaking generator leaves Magic in internal
  units (every later coordinate 200x off), and its body is not on GatPoly 5/0, so
  layout/fix_resistors.py put no EXTBlock over it (LVS: no rhigh). Fix: six straight 56 um legs
  in series (the schematic's l = 56u b = 5), joined in Metal2.
- First DRC: V1.a/V1.b where the script put a Via1 on the resistors' ends (the PCells draw their
  own Via1 and Metal2 there), M1.b where the rhigh ring's Metal1 tie ended inside the ring's
  Metal1. Fix: Metal2 only at the ends; the tie runs across the whole ring edge.
- Open on the drawn block (signoff run -j 1 signoff/holdoff.toml, SIGNOFF PASS, 2026-12-24):
  T_ho at code 01 25.59/25.67/25.67 ns at tt/ss_hot/ff_cold against 27.27 ns on the schematic
  at tt (md carries 34.5 fF with the units' drain junctions: see the allowance note); the base
  is not retrimmed yet. vbn_kick_pct 7.44/4.55/10.62 % and ballast_kick_pct 0.43/0.32/0.53 %
  (schematic at tt 0.26 % and 0.05 %): md still couples into vbn and iref (0.44 and 0.45 fF in
  the pex netlist); the first layout, md's track beside vbn's, gave 48 % at tt.
- Dead time short on the whole channel's extraction: 28.12/29.47/27.46 ns at tt/ss_hot/ff_cold
  at code 01 with the base XCb at 7.63 um square (signoff run signoff/channel.toml, 2026-12-24),
  0.86 ns under the schematic blocks. Cause: the drawn md and ramp wiring (the allowance note
  above), which the schematic's base was trimmed without. Fix: XCb 8.11 um square (~100 fF,
  +11.5 fF; the hand estimate was +10 fF), first try: 30.04/31.36/29.37 ns (make
  layout-channel-gds; signoff run -j 1 signoff/channel.toml, SIGNOFF PASS, 2026-12-24); drawn
  block alone T_ho at code 01 25.59 -> 27.55/27.60/27.63 ns (signoff run -j 1
  signoff/holdoff.toml, SIGNOFF PASS); areas unchanged. The schematic now runs long: 30.94 ns at
  tt (signoff sim -j 1 signoff/nyaqc.toml event --corner tt --samples 0).

## The level shifters drawn (issue 11)
- **lsdown's long-gate device failed M1.b.** The first GDS of nyaqc_lsdown had four M1.b items
  (Metal1 space 0.18 um) at XMpy (0.15 / 2 um lv PMOS): the generator's gate contact pad runs the
  whole 2 um gate, and came within 0.12 um of the narrow device's own drain and source via pads
  (signoff run signoff/shifters.toml --only drc,lvs, 2026-12-24); shortening the script's own
  Metal1 stub there did not clear them. Fix: gates longer than 1 um get
  a contact half their length (polycov 50); no size changed.
- **lsup's disarm edge nearly at its limit.** The first placement (devices in the schematic's
  order, tracks with the supplies nearest the rows) gave x and xb 13.3 and 12.3 fF of wiring (the
  pex netlist's capacitors, summed) and lsup fall 1.76 ns at tt against 1.44 ns on the schematic;
  with the tracks ordered by pin count (the most pins nearest the row), 11.8 / 11.3 fF and 2.94 ns
  at ss_hot against the row's 3 ns (signoff sim -j 1 signoff/shifters.toml shifters_blk --corner
  C --samples 0, 2026-12-24). Cause: the disarm edge is xb rising through the 0.5 um load XMp1,
  and every femtofarad of wiring on xb (and on xo and out) adds to it. Fix: the first buffer
  stage (XMb0p, XMb0n) placed beside the latch: xb 9.5 fF, x 11.4 fF, fall 2.82 ns at ss_hot. What stays: out's 7.9 fF to vddh is the 10-finger XMb2p's own stripes.
- **Two grounds on one substrate.** Both cells have NMOS on vss and on vssl; their taps sit in
  one p-substrate, which extraction makes one net. The vssl groups sit under the kit's digital-
  substrate marker (Magic's digisub), which Magic extracts as a substrate region of its own:
  LVS then keeps vss and vssl apart. Magic writes that marker as GDS 16/0 (DigiBnd); the kit's
  KLayout LVS separates substrates by DigiSub 60/0, so a KLayout LVS of these GDS would see the
  two grounds joined (not run here; signoff's LVS is Magic and netgen). Physically the two
  grounds still meet through the substrate's resistance, as on any split-ground p-substrate die.

## The channel's top cell (issue 11)
- **Via stacks on another net's Metal3.** The first cut put each port's via stack (Metal2 to
  TopMetal2) at a hand-picked x inside the range where a KLayout scan of the block had found
  free spots; `signoff extract signoff/channel.toml` (2026-12-24) then found 78 nets against 81:
  the core's vss shorted to xsen/x and xqch/nx1, lsup's vddl to inp. Cause: the scan's range
  was its first and last free spot, not one free run; the stacks at x 5 (core and hold-off vss),
  104 (lsup vddl) and others landed their 0.72 um Metal3 pad on a neighbour's Metal3 drop.
  Fix: every stack checked on the placed GDS (Metal3/4/5 pads plus 0.21 um, TopMetal1 plus
  1.64 um, free of the blocks' metal) and moved to a free run: LVS matches.
- **TopMetal2 pads 1.9 um apart.** The hold-off's ev and arm_h stacks (x 9 and 12.9, their pads
  2 um wide) broke TM2.b (2.0 um) in `signoff run signoff/channel.toml --only drc,lvs`. Fix: ev
  at x 8.85 (pitch 4.05 um); DRC clean.

## R5-8 (issue 11)
- **The core's own benches would lose the core's extraction.** core_blk and core_rst place
  nyaqc_core alone, and their rows (det-before-rst margins, rst width, break-before-make, their
  mismatch rows) and the faults r3_3_det_load and r5_2_qg_delay sat in signoff/nyaqc.toml. Cause:
  once nyaqc_channel is that file's listed cell, nyaqc_core is no longer extracted there, and the
  margins (0.17 ns at ss_hot, sensitive to extraction) would read met on the schematic. Fix: the
  two benches, their ten rows (limits, samples and corner lists as they were) and both faults
  moved to signoff/core.toml, where nyaqc_core stays the listed, extracted cell; core.toml now
  takes all five corners of signoff/nyaqc.limits.toml (it had tt, ss_hot, ff_cold). `signoff run
  -j 1 signoff/core.toml` (2026-12-24): spec 12 of 12 passed; margins >= 0.171 / 0.173 ns at
  ss_hot, >= 0.161 / 0.164 ns over 30 mismatch samples at ss_hot; rst 0.522-0.717 ns over the
  corners, >= 0.516 ns over 30 samples at ff_cold; overlap 0 ns at all five corners.
  The fault r5_2_qg_delay, run from core.toml, is caught at every corner: overlap 1.01-1.49 ns
  (the same run's fault step).

## Probed nets labelled in the channel's top cell; the lsdown fault (R5-7, issue 11)
- **Ten probed inner nets unlabelled.** The hold-off's hob, rdy, rdyb (seeded by bench/powerup.inc
  and bench/supply_photon.sp), lsup's x, xb, xo, inp, inb and lsdown's y, inb (probed by
  bench/oxide.sp) had no label in the channel's top cell: their names came from LVS alone, so a
  layout fault that broke the match would have left them as a_X_Y# nets. Fix: each labelled
  (layout/nyaqc_channel.tcl) on a patch the width of one of its Metal2 tracks, at a spot found by
  tracing the net in KLayout on the flat GDS; the extraction is the same netlist, line for line,
  and `signoff run -j 1 signoff/channel.toml` passes (2026-12-25).
- **The lsdown fault planted nothing.** r3_2_lsdown_first_cut copied the first cut's schematic
  over spice/nyaqc_lsdown.spice; with lsdown drawn and the channel's extraction simulated, that
  changes only LVS's reference. Fix: a bench load in bench/oxide.sp, 10 fF from ev to y (the first
  cut's 12 um hv PMOS had 2.1-13.3 fF gate-drain, off to on, ngspice ac at ff_cold): lv_over_v
  0.295 V at ff_cold, 0.285 V at ss_hot against 0.036 / 0.050 V clean (signoff sim -j 1
  signoff/nyaqc.toml oxide --corner C --samples 0, scratch copy, 2026-12-25).
## CI time: the supply bench split into ten runs (block supply, 2026-12-25)
- **The supply bench took 2,600-3,100 s a corner in the last CI run on the whole channel's
  extraction** (the brief's figure; CI's critical path). Measured at ss_hot on this machine
  (one thread a run, the machine loaded: load average 4-8), ngspice `rusage`: the dark deck's
  first 324 ns (its block 0) took 30,471 accepted and 11,997 rejected time points, 113,223
  Newton iterations, 296 s (280 s user), 0.91 s a simulated ns; 80% of it in device loads
  (237 s), 28 s in factoring. The step is ~10.5 ps everywhere: 10.3 ps in the gated start
  (0-20 ns), 9.9-10.8 ps armed (20-276 ns), 10.3-10.5 ps gated after the window. The ringing
  ground returns set it whether the channel is gated or armed, so the whole 2,592 ns deck is
  ~8 x 296 s = ~2,370 s alone. The photon deck (both copies, 468 ns): 45,601 + 18,603 points,
  177,661 iterations, 881 s (866 s user, 14:44 wall), 1.88 s a ns.
- **Fix:** bench/supply_dark.sp is one block (324 ns, from its own power-up, one trig at 20 ns,
  the same 64-cycle window, read at 317 ns); bench/supply.py runs it eight times, block b with
  subcircuit supply_sq<b> of bench/supply_noise.inc (bench/gen_supply_noise.py: the same stepped
  wave as before, block b's 324 ns moved to start at 0), so the eight windows meet the same eight
  phases; false counts and armed time are summed over the blocks. The photon deck's clean copy is
  a run of its own, bench/supply_clean.sp (ideal supplies, the same photons, controller inputs and
  tolerance; arm depends on clk/rst/trig/delay/width only). Ten runs at once (SUPPLY_JOBS caps
  them); any failed or short run fails the bench, as before.
- **The clean copy in a run of its own moves its dead times by up to ~20 ps.** The two runs share
  no time points. Against the clean copy inside the two-copy deck (ss_hot): on ngspice's free step
  (12,122 points, 94 s) -4.2..+11.9 ps, dead_shift_ns 0.0287 against 0.0171; with a 10 ps step cap,
  the noisy copy's own step (`tran 50p 468n 0 10p`, 48,464 points, 223 s) -22.2..+2.1 ps,
  dead_shift_ns 0.0184. The noisy copy alone (the photon deck without its clean copy, 430 s)
  gave dead times within 1.0 ps of the two-copy deck's. The cap is kept; the row's limit is 1 ns,
  but the shift is no longer a difference taken on one set of time points (in the two-copy deck
  it was -16.5 +- 0.5 ps at all eight photons; in two runs -18..+6 ps).
- **The whole corner after the split:** `SUPPLY_JOBS=2 signoff sim -j 1 signoff/nyaqc.toml supply
  --corner ss_hot --samples 0 --out build/t_supply_ss_hot` (two runs at a time, the machine
  shared): false_counts 0 (det_l edges and counts 0 in each block), dark_armed_us 2.0491 (255.67-
  256.62 ns a block), photon_counts 8, dead_shift_ns 0.0184; 1,592 s wall, 3,073 s user. Each run
  on one thread: photon 430 s, dark blocks 280-340 s, clean 223 s. With all ten at once on ten
  free cores a corner's wall is its longest run, ~430 s (before: the 2,592 ns dark deck, ~2,370 s
  alone); CPU ~3,100 s a corner against ~3,250 s (8 x 296 s + 881 s).

## signoff/nyaqc.toml on the whole drawn channel (issue 11, 2026-12-25)
- **The command benches failed on the channel's extraction.** supply, stress and model stopped in
  ngspice with ".nodeset syntax error" (`signoff sim -j 1 signoff/nyaqc.toml supply --corner
  ss_hot --samples 0`, 2026-12-25): bench/powerup.inc seeds xch.xlsup.x, a net that the flat
  extraction names xch.xlsup_x, and the decks still included spice/nyaqc_channel.spice beside the
  extraction. Cause: bench/waves.py's run_lines dropped only the core's schematic include and passed
  inner net names through as written; signoff renames them only in the decks it runs itself. Fix:
  run_lines drops the include of every cell that the given netlist defines, reads bench/*.inc files
  in, and renames inner nets to the flat extraction's names (x1/n -> x1_n); model_dead.py does the
  same for its own deck; stress.py names the devices of a flat channel by the whole channel's
  schematic.
- **The model missed on the drawn channel before its refit.** model_dead_time 7.61 % at ss_hot
  (code 00: 21.99 ns on transistors, 20.33 ns by the model; signoff sim -j 1 signoff/nyaqc.toml
  model --corner ss_hot --samples 0, 2026-12-25). Cause: the parameters were fitted on the core's
  extraction with the hold-off's schematic; the drawn hold-off's ramp and the channel's wiring move
  every code's dead time. Fix: make model refits from holdoff_blk on the drawn hold-off
  (signoff/holdoff.toml, now at the five corners) and event and retrigger on the whole channel
  (tools/fit_model.py on 0d55a3d, five corners, one clone a corner).
- **Every channel row read "met on the schematic" with the channel extracted.** signoff sim named
  "Schematic of sg13g2_buf_1": the kit's buffer that drives arm and loads det_l in the benches was
  simulated from the kit's netlist. Listing it as a cell with parasitics = "c" (the kit's layout,
  extracted) was not enough at first: [spice] also included the kit's whole cell netlist ahead of
  signoff's cells, and ngspice keeps the first of two definitions ("redefinition of .subckt
  sg13g2_buf_1, ignored" in run.log), so the kit's netlist would still have been the one
  simulated. Fix: [[cell]] sg13g2_buf_1 with parasitics = "c", and no kit cell netlist in [spice];
  the supply bench's switching buf_8 aggressors come from the kit's netlist, which bench/supply.py
  includes after the listed cells (extracted, buf_8 has 22 devices against the netlist's 6, and the
  supply decks are CI's longest).

## The dead time drifted with the count rate (issue 21, 2026-12-25)
- **What failed.** Under photons at a fixed period a little longer than the dead time, the dead
  time of the whole channel's extraction rose event by event and settled after ~2 us: first and
  last event of a 6.5 us train 30.10 -> 32.16 ns at tt (34 ns period), 31.51 -> 33.27 ns at
  ss_cold (35.5 ns), 28.27 -> 30.59 ns at ff_hot (34 ns); against the model (no history), the
  last event missed by 6.38 / 5.27 / 7.58 % (the specification's 5 %). Run: `signoff sim
  signoff/drift.toml drift --corner tt,ss_cold,ff_hot --samples 0` (bench/drift.py, issue 21's
  stimulus), on 407b278's channel, 2026-12-25; ss_cold first stopped at its operating point
  (the supplies behind 1 Ohm: a nodeset on vddh and vddl now seeds it).
- **Cause.** The units' gate vbm sits behind a resistor from vbn and passes only vbn's mean: the
  mean of vbm is the mean of vbn. A hold-off that leaves vbm displaced by d for its length T_ho
  therefore moves vbm's idle level by -d T_ho / T (T the event spacing): at a high count rate
  the hold-off sees d less, at a low one d more. Two sources of d, measured on the hold-off's
  extraction under a 34 ns ev train (a scratch deck: the drawn hold-off and the ballast's filter,
  ngspice at tt, 5.1 us): (1) the top cell's buses ran vbn's TopMetal2 line between ev's and
  arm_h's (6.9 and 8.2 fF; ho 1.1 fF), so each event kicked vbn by +-165 mV and the diode
  recovered unequally from the two kicks; (2) in the hold-off itself, the charge that XMcmp does
  not take up: vbm +4.7 mV during a hold-off (the drawn md-to-vbm wiring, 2.6 fF, adds to the
  schematic's +1.6 mV), a +41 mV spike as the units saturate before c falls, and a +94 mV spike
  for ~1 ns at the hold-off's end, where c rises while the 0.7 um XMpd still drains md. Together
  ~200 mV ns of vbm a period, -6 mV on vbm's idle level, T_ho +2.9 % on the hold-off alone.
- **Fixes tried on that scratch deck (T_ho drift first -> 150th event).** XMpd 0.7 -> 2 um:
  2.94 -> 2.15 %. With XMcmp 5 -> 5.2 um: 0.79 %; 5.3 um: 0.13 % at tt but -0.80 % at ss_cold;
  1 pF on vbm: 0.05 % at tt, -0.32 % at ss_cold, +0.37 % at ff_hot. The resistor halved or cut
  to a third changed nothing (as the mean argument says). XMcmp at the same area but shorter and
  wider (10 x 5.3, 15 x 3.53 um) moved every corner alike, so the corner spread (ss_cold low,
  ff_hot high, ~1.6 mV of vbm) is the units' and XMcmp's charges tracking imperfectly, not their
  overlap; it is left, halved by the capacitor.
- **Fix.** Top cell: vbn's bus between vss on both sides (the buses reordered, a vss TopMetal2
  line under it) and vss TopMetal1 lines beside its stub: ev, arm_h and ho to vbn 0.04 / 0.29 /
  0.21 fF. Hold-off: XMpd 2 um, XMcmp 5.3 um, XCm (cap_cmim 32 x 22 um, 1.06 pF) from vbm to vss
  over the mirror array, XRiso two legs (~0.33 MOhm, tau ~0.6 us as before); the block is
  10 um shorter. XCb retrimmed 8.11 -> 8 um for 30 ns at tt (29.92 ns in run 14). Whole channel,
  `make drift` in run 14's clone (3d679bb, the model refitted): last event 30.03 / 31.24 /
  28.31 ns at tt / ss_cold / ff_hot, within 0.14 ns of the first, model error 0.15 / 0.19 /
  0.43 %; in run 14 spacing_dead_time 29.99-30.00 ns at tt (35 ns, 100 ns and 1 us apart;
  30.32-30.62 ns in run 13), retrigger_dead_time 30.48-30.53 ns at tt (30.71-31.05 ns),
  model_dead_time 0.96 % at worst (1.92 %).

## Armed soon after power-up, the dead time was long (issue 22, 2026-12-25)
- **What failed.** With VDDH, VDDL and iref rising together from 0 V in 10 ns and one photon
  40 ns after arming (bench/powerup_wait.sp, its wait edited, ngspice on signoff sim's decks of
  the repaired channel), the dead time was 68-578 ns over the corners when armed 1 us after
  power-up, 32.4-93.4 ns at 2 us, 28.3-36.7 ns at 4 us (ss_cold outside the band), 28.2-32.2 ns
  at 6 us, and within 0.03 ns of its settled value at 10 us. No document named a wait.
- **Cause.** The mirror's gate vbm starts at 0 V and only iref's 2 uA charges it, through XRiso,
  with vbm's capacitor (the units' gates and XCm, ~2 pF) and the ballast's filter (0.5 pF): ~2.5 pC
  at 2 uA, 1.25 us at the least, then XRiso's ~0.6 us settling; slowest at ss_cold (rhigh is
  highest cold). Issue 21's XCm added ~1 pF of it.
- **Fix.** The datasheet states the wait, 10 us after VDDH and iref are both up, at the iref pin
  and in the Operation table; the bench arms at that wait and its photon's dead time is the row
  powerup_wait_dead_time at every corner.
- **The bench itself.** With the power-up bench's 1 TOhm shunts (`.option rshunt`) or with 5 ns
  steps, ngspice stopped ~24 ns into the photon's hold-off ("timestep too small", node iref) at
  some waits (tt at 4 and 15 us); the 10 ns ramps need no shunts, and 1 ns steps ran every
  corner at 8, 10 and 15 us. iref, first a B source following VDDH, is a 10 ns PWL current of
  the same waveform (the B source was tried only with the shunts).
- **make model stopped once the off-pairing rows bound.** tools/fit_model.py runs `signoff sim
  signoff/nyaqc.toml event --corner C`, which also ran dead_time_offpair_ss at ss_cold with VDDH
  3.63 V; that row, now binding and missed, made the run exit non-zero and the fit stop ("event at
  ss_cold failed"; make model from a fresh clone of dd4f772, 2026-12-25). Fix: the fit runs each
  bench at the corner's own VDDH (`--at vdd=V`), the only run it reads; make model then gave the
  committed parameters again, value for value.
