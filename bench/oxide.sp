* oxide: the channel armed, one photon; how far the nodes on sg13_lv gates leave their rails and
* the largest voltage across the hv devices (R3-2). The ev edges come from the real quench driver.
* Rows: lv_oxide_overshoot (lv_over_v), hv_max_voltage (hv_max_v, stretch), arm_h_overshoot
* (armh_over_v).
*   lv_over_v  the largest excursion beyond the rails, max(V - VDDL, VSSL - V), over time and over
*              every node on an sg13_lv gate in the channel: lsup's input buffer and switches (arm,
*              inb, inp),
*              lsdown's lv inverter input (y), and det_l (the controller's input cell)
*   hv_max_v   a bound on the largest voltage across any hv device: the largest difference,
*              at any instant, between the highest and the lowest of the hv nets listed below
*              (supplies, anode, and every internal net of the core, hold-off, lsup and lsdown
*              that an hv device's terminal sits on and that can move fast)
*   armh_over_v  how far arm_h leaves its rails, max(V - VDDH, VSS - V): arm_h drives the quench
*              predriver's 16 um gates, whose gate-drain capacitance couples qx's edges back
.param t_arm=20n t_photon=40n t_stop=100n
.param vbd=18 vex=2.5 iref=2u

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

* Supplies: VDDH and VDDL of the corner; separate analog and logic grounds tied at the bench.
Vdd vddh 0 {vdd}
Vddl vddl 0 {vddl}
* SPAD: cathode at VBD + 2.5 V; a 50 ps photon pulse at t_photon.
Vk k 0 {vbd + vex}
Vph ph 0 pulse(0 1 {t_photon} 10p 10p 50p 1)
Xspad k anode ph im spad vbd={vbd}
* Bench reference: 2 uA from VDDH into iref.
Iref vddh iref {iref}
* Nominal hold-off code 01, static VDDH levels.
Vcode1 code1 0 0
Vcode0 code0 0 {vdd}
* arm: gated until t_arm, driven through a kit buffer on VDDL; det_l read through a kit buffer.
Varm arm_src 0 pwl(0 0 {t_arm} 0 {t_arm + 0.1n} {vddl})
Xarm arm arm_src vddl 0 sg13g2_buf_1
Xdetl det_l_q det_l vddl 0 sg13g2_buf_1

Xch anode iref arm code1 code0 det_l vddh 0 vddl 0 nyaqc_channel
* power-up state as a start for the operating point
.include powerup.inc

.control
save v(vddh) v(vddl) v(anode) v(arm) v(xch.xlsup.inb) v(xch.xlsup.inp) v(xch.xlsdown.y) v(det_l)
+ v(xch.ev) v(xch.arm_h) v(xch.ho) v(xch.vbn) v(xch.xcore.det) v(xch.xcore.rst)
+ v(xch.xcore.qg) v(xch.xcore.xqch_qx) v(xch.xcore.xqch_evb) v(xch.xcore.xsen_sb)
+ v(xch.xcore.xrst_c) v(xch.xlsup.x) v(xch.xlsup.xb) v(xch.xlsup.xo) v(xch.xlsdown.inb)
* The core is simulated from its extraction (R4-1): its inner nets are the names labelled in the
* core's top cell (qg, xqch_qx, xqch_evb, xsen_sb, xrst_c; det, rst).
* tran's fourth argument caps ngspice's step at 50 ps: without it the cap is the 5 ps print step,
* and the run took 4x as long for figures within 5 ps (core_blk at tt, 2026-12-24).
tran 5p 100n 0 50p
* --- lv gates: excursion beyond VDDL (above) and VSSL = 0 (below), the worst node ---
let lv_over_v = -10
foreach n arm xch.xlsup.inb xch.xlsup.inp xch.xlsdown.y det_l
  let above = v($n) - v(vddl)
  let below = -v($n)
  let ex = vecmax(above)
  if ex > lv_over_v
    let lv_over_v = ex
  end
  let ex = vecmax(below)
  if ex > lv_over_v
    let lv_over_v = ex
  end
  let nmax = vecmax(above)
  let nmin = vecmax(below)
  echo "$n: above VDDL $&nmax V, below VSSL $&nmin V"
end
echo "lv_over_v = $&lv_over_v"
* --- hv devices: highest minus lowest hv net at each instant (a bound) ---
let hi = v(vddh)
let lo = 0 * v(vddh)
foreach n anode xch.ev xch.arm_h xch.ho xch.vbn xch.xcore.det xch.xcore.rst xch.xcore.qg xch.xcore.xqch_qx xch.xcore.xqch_evb xch.xcore.xsen_sb xch.xcore.xrst_c xch.xlsup.x xch.xlsup.xb xch.xlsup.xo xch.xlsdown.inb xch.xlsdown.y det_l
  let hi = (hi + v($n) + abs(hi - v($n))) / 2
  let lo = (lo + v($n) - abs(lo - v($n))) / 2
  let nmax = vecmax(v($n))
  let nmin = vecmin(v($n))
  echo "$n: from $&nmin V to $&nmax V"
end
let spread = hi - lo
let hv_max_v = vecmax(spread)
echo "hv_max_v = $&hv_max_v"
* --- arm_h: excursion beyond VDDH (above) and VSS = 0 (below) ---
let armh_above = vecmax(v(xch.arm_h) - v(vddh))
let armh_below = vecmax(-v(xch.arm_h))
let armh_over_v = armh_above
if armh_below > armh_over_v
  let armh_over_v = armh_below
end
echo "arm_h: above VDDH $&armh_above V, below VSS $&armh_below V"
echo "armh_over_v = $&armh_over_v"
* the photon must have made an event: ev high at some time after it
let evmax = vecmax(v(xch.ev))
echo "ev_max_v = $&evmax"
.endc
.end
