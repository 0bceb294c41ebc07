core_blk: nyaqc_core with the SPAD model: arming, one photon, avalanches in the resets, dark resets
* Measures the core alone against an ideal hold-off stand-in (ho rises 1 ns after ev, falls
* 26 ns later; cleared while gated).
*   20 ns    arming reset in the dark: rstw_arm_ns, margin_arm_ns, fall_arm_ns, anode_min_v
*   60 ns    one photon: quench_ns, charge_pc, reset_ns, dead_ns, I_B; its end-of-hold-off reset
*            in the dark: rstw_ns, margin_ns, rstw_over_fall, anode_min_v
*   110 ns   a photon whose end-of-hold-off reset takes a second photon while the anode falls
*            through 2.0 V; that event's own reset one at 1.5 V, then 1.0 V, then 0.5 V (a
*            chain of four avalanches in a reset, R3-1): per level charge2_pc (onset to 10 ns
*            after), quench2_ns (onset to anode > 2.5 V), ev2_after_rst_ns
*   ~255 ns  the chain's last reset, in the dark: rstw_ns, margin_ns, anode_min_v
*   270 ns   disarm; 280 ns re-arm with a photon while the arming reset pulls the anode through
*            2.0 V (R3-8): charge2_pc, quench2_ns; its end-of-hold-off reset in the dark:
*            rstw_ns, margin_ns, anode_min_v
* overlap_ns (R5-2, break-before-make): the time during which the quench PMOS's gate qg (drawn core's
* label qg) is below VDDH - 0.5 V while the reset switch's gate rst is above 0.5 V, summed over
* the whole run (every reset, the avalanches in resets, disarm and re-arm); both thresholds lie
* below the hv threshold at ff_hot, so a pair that is partly on counts. ivddh_peak_arm_ma and
* ivddh_peak_ho_ma: the largest VDDH current during the first arming reset (20 to 23 ns) and
* during the first end-of-hold-off reset in the dark (ho's fall - 0.1 ns to + 2 ns), for the
* datasheet.
* evb_under_v, evb_over_v: how far the quench's event-gate output evb goes below vss and above
* VDDH (it drives the 20u release pair, whose Cgd kicks it).
* ev_spurious counts ev rises beyond the seven photons' events. The 5 ps print step (then also
* the step cap) gave the same margins and charges as 2 ps to 0.1 ps and 0.1 fC (build/exp runs
* at ss_hot, 2026-12-24); the step cap is 200 ps now (the tran line).
* anode_min_v: least anode value from each dark reset's rst fall to the next photon or disarm
* (R3-4; the 5% band is -0.125..+0.125 V).
.param vbd=18 vex=2.5
.param t_arm=20n t_ph1=60n t_ph2=110n t_disarm=270n t_rearm=280n t_stop=325n
.param t_edge=0.1n t_phw=50p
* windows of the chained second photons: level 2.0, 1.5, 1.0, 0.5 V (one reset each, ~29 ns
* apart), then the arming reset's photon at 2.0 V
.param tw1=125n tw2=153n tw3=182n tw4=211n tw5=240n tw6=t_rearm tw6e=290n

* Supply (VDDH of the corner)
Vdd vddh 0 {vdd}

* SPAD: cathode at breakdown + 2.5 V excess bias; V(im) is the avalanche current in mA.
Vk k 0 {vbd+vex}
.include spad.sp
.include photon.sp
Xspad k anode ph im spad vbd={vbd}

* Ballast bias: the iref diode of the hold-off (hv NMOS 3u/10u) at an ideal 2 uA.
Iref 0 vbn 2u
XMd vbn vbn 0 0 sg13_hv_nmos w=3u l=10u

* arm_h: gated until t_arm, armed until t_disarm, gated again to t_rearm, then armed.
Varm arm_h 0 pwl(0 0 {t_arm} 0 {t_arm+t_edge} {vdd} {t_disarm} {vdd} {t_disarm+t_edge} 0
+ {t_rearm} 0 {t_rearm+t_edge} {vdd})

* Photons: 50 ps pulses at t_ph1 and t_ph2; then in each window one photon as the falling
* anode passes the window's level (bench/photon.sp: a latched crossing, which no time step can
* jump; the 0.2 V band below the level this replaced was stepped over at ff_cold).
Vph php 0 pwl(0 0 {t_ph1} 0 {t_ph1+10p} 1 {t_ph1+t_phw} 1 {t_ph1+t_phw+10p} 0
+ {t_ph2} 0 {t_ph2+10p} 1 {t_ph2+t_phw} 1 {t_ph2+t_phw+10p} 0)
Vw1 w1 0 pwl(0 0 {tw1} 0 {tw1+10p} 1 {tw2} 1 {tw2+10p} 0)
Vw2 w2 0 pwl(0 0 {tw2} 0 {tw2+10p} 1 {tw3} 1 {tw3+10p} 0)
Vw3 w3 0 pwl(0 0 {tw3} 0 {tw3+10p} 1 {tw4} 1 {tw4+10p} 0)
Vw4 w4 0 pwl(0 0 {tw4} 0 {tw4+10p} 1 {tw5} 1 {tw5+10p} 0)
Vw6 w6 0 pwl(0 0 {tw6} 0 {tw6+10p} 1 {tw6e} 1 {tw6e+10p} 0)
Xph1 w1 anode ph1 xing lvl=2.0
Xph2 w2 anode ph2 xing lvl=1.5
Xph3 w3 anode ph3 xing lvl=1.0
Xph4 w4 anode ph4 xing lvl=0.5
Xph6 w6 anode ph6 xing lvl=2.0
Bph ph 0 V = V(php) + V(ph1) + V(ph2) + V(ph3) + V(ph4) + V(ph6)

* Hold-off stand-in: ideal one-shot on ev rising, 1 ns delay, 26 ns high, cleared while gated.
Bclr clr 0 V = V(arm_h) < 0.5*V(vddh) ? 1 : 0
Vcn cn 0 0
Aho ev cn clr hou hostandin
.model hostandin oneshot(clk_trig=1.65 pos_edge_trig=TRUE retrig=FALSE pw_array=[26n 26n]
+ cntl_array=[-1 1] out_low=0 out_high=1 rise_time=0.1n fall_time=0.1n rise_delay=1n fall_delay=1p)
Eho ho 0 hou 0 {vdd}

.include ../spice/nyaqc_core.spice
Xcore anode vbn ho arm_h ev vddh 0 nyaqc_core
* ev's load: hold-off trigger and lsdown input (estimate)
Xcw_evload ev 0 cparasitic c=10f

.control
save v(anode) v(im) v(ph) v(ho) v(ev) v(arm_h) v(vddh) v(xcore.rst) v(xcore.det) v(vbn) i(vdd)
+ v(xcore.xqch_evb) v(xcore.qg)
* tran's fourth argument caps ngspice's step at 200 ps (the 5 ps print step was the cap while
* the photons in the resets were bands on the anode, which a 50 ps step crossed at ff_cold; they
* are latched crossings now, bench/photon.sp). At ff_cold 200 ps took 37 s against 162 s, the
* same figures within 0.003 ns, 0.0004 pC and 0.3 mV; anode2_at_photon_v 25 mV lower, ~1 ps on
* the reset's fall (fall_arm_ns 0.125 ns from VDDH) (signoff sim -j 1 signoff/core.toml core_blk
* --corner ff_cold --samples 0, loaded machine, 2026-12-25).
tran 5p 325n 0 200p
let vd = v(vddh)[0]
let half = vd/2
let low = vd/4
* --- arming reset (arm_h rises at 20 ns): det must fall before rst ends ---
meas tran ta_rr when v(xcore.rst)=$&half rise=1
meas tran ta_rf when v(xcore.rst)=$&half fall=1
meas tran ta_df when v(xcore.det)=$&half fall=1
meas tran ta_a  when v(anode)=0.125 fall=1
meas tran amin_arm min v(anode) from=$&ta_rf to=59.9n
let rstw_arm_ns = (ta_rf - ta_rr)*1e9
let margin_arm_ns = (ta_rf - ta_df)*1e9
let fall_arm_ns = (ta_a - ta_rr)*1e9
echo "rstw_arm_ns = $&rstw_arm_ns"
echo "margin_arm_ns = $&margin_arm_ns"
echo "fall_arm_ns = $&fall_arm_ns"
echo "anode_min_v = $&amin_arm"
* --- case 1: photon at 60 ns ---
meas tran t_on1 when v(im)=0.1 rise=1
meas tran t_q1 when v(anode)=2.5 rise=1 td=$&t_on1
meas tran t_t1 when v(anode)=1.0 rise=1 td=$&t_on1
meas tran q1 integ v(im) from=55n to=85n
meas tran t_hf1 when v(ho)=$&half fall=1
meas tran t_a1 when v(anode)=0.125 fall=1 td=$&t_hf1
let quench_ns = (t_q1 - t_on1)*1e9
let pmos_1v0_2v5_ns = (t_q1 - t_t1)*1e9
let charge_pc = q1*1e9
let reset_ns = (t_a1 - t_hf1)*1e9
let dead_ns = (t_a1 - t_on1)*1e9
echo "quench_ns = $&quench_ns"
echo "pmos_1v0_2v5_ns = $&pmos_1v0_2v5_ns"
echo "charge_pc = $&charge_pc"
echo "reset_ns = $&reset_ns"
echo "dead_ns = $&dead_ns"
* --- ballast current and idle current ---
meas tran ig avg i(vdd) from=10n to=19n
meas tran ia avg i(vdd) from=40n to=58n
let ib_ua = -ig*1e6
let iq_armed_ua = -ia*1e6
echo "ib_ua = $&ib_ua"
echo "iq_armed_ua = $&iq_armed_ua"
* --- dark end-of-hold-off resets: after case 1, after the chain, after the arming avalanche.
* Each: rst rise and fall after t_from, det's fall, anode to 0.125 V; anode minimum to t_to.
set dark_from = ( 65n 243n 292n )
set dark_to = ( 109.9n 269.9n 324.9n )
let kd = 1
while kd <= 3
  set tf = $dark_from[$&kd]
  set tt = $dark_to[$&kd]
  meas tran t_rr when v(xcore.rst)=$&half rise=1 td=$tf
  meas tran t_rf when v(xcore.rst)=$&half fall=1 td=$tf
  meas tran t_df when v(xcore.det)=$&half fall=1 td=$tf
  meas tran t_a when v(anode)=0.125 fall=1 td=$tf
  meas tran amin min v(anode) from=$&t_rf to=$tt
  let rstw_ns = (t_rf - t_rr)*1e9
  let margin_ns = (t_rf - t_df)*1e9
  let fall_ns = (t_a - t_rr)*1e9
  let rstw_over_fall = rstw_ns/fall_ns
  echo "rstw_ns = $&rstw_ns"
  echo "margin_ns = $&margin_ns"
  echo "fall_ns = $&fall_ns"
  echo "rstw_over_fall = $&rstw_over_fall"
  echo "anode_min_v = $&amin"
  let kd = kd + 1
end
* --- avalanches in a reset: the chain at 2.0, 1.5, 1.0, 0.5 V, then the arming reset at 2.0 V.
* charge2_pc: onset to 10 ns after; quench2_ns: onset to anode > 2.5 V.
set win_from = ( 125n 153n 182n 211n 280n )
let kw = 1
while kw <= 5
  set tf = $win_from[$&kw]
  meas tran t_on when v(im)=0.1 rise=1 td=$tf
  meas tran va_on find v(anode) when v(im)=0.1 rise=1 td=$tf
  meas tran t_rf when v(xcore.rst)=$&half fall=1 td=$&t_on
  meas tran t_ev when v(ev)=$&half rise=1 td=$&t_on
  meas tran t_q when v(anode)=2.5 rise=1 td=$&t_on
  let t_end = t_on + 10n
  meas tran q integ v(im) from=$&t_on to=$&t_end
  let charge2_pc = q*1e9
  let quench2_ns = (t_q - t_on)*1e9
  let ev2_after_rst_ns = (t_ev - t_rf)*1e9
  echo "anode2_at_photon_v = $&va_on"
  echo "charge2_pc = $&charge2_pc"
  echo "quench2_ns = $&quench2_ns"
  echo "ev2_after_rst_ns = $&ev2_after_rst_ns"
  let kw = kw + 1
end
* --- ev rises (through VDDH/4) with no photon: seven photons make seven events ---
let evh = v(ev) > low
let nn = length(evh)
let ev_rises = 0
let k = 1
let prev = evh[0]
while k < nn
  let cur = evh[k]
  if cur > 0.5
    if prev < 0.5
      let ev_rises = ev_rises + 1
    end
  end
  let prev = cur
  let k = k + 1
end
let ev_spurious = ev_rises - 7
echo "ev_spurious = $&ev_spurious"
* --- the event gate's output evb (drawn core's label xqch_evb), kicked by the release pair's
* Cgd: how far it goes below vss and above VDDH over the whole run ---
meas tran evb_lo min v(xcore.xqch_evb)
meas tran evb_hi max v(xcore.xqch_evb)
let evb_under_v = -evb_lo
let evb_over_v = evb_hi - vd
echo "evb_under_v = $&evb_under_v"
echo "evb_over_v = $&evb_over_v"
* --- break-before-make (R5-2): qg below VDDH - 0.5 V while rst is above 0.5 V ---
let qgon = v(xcore.qg) lt (vd - 0.5)
let rston = v(xcore.rst) gt 0.5
let both = qgon * rston
let bothi = integ(both)
let overlap_ns = bothi[length(bothi) - 1]*1e9
echo "overlap_ns = $&overlap_ns"
* --- peak VDDH current of the arming reset and of the first end-of-hold-off reset (datasheet) ---
meas tran ipk_arm min i(vdd) from=20n to=23n
let t_ho_a = t_hf1 - 0.1n
let t_ho_b = t_hf1 + 2n
meas tran ipk_ho min i(vdd) from=$&t_ho_a to=$&t_ho_b
let ivddh_peak_arm_ma = -ipk_arm*1e3
let ivddh_peak_ho_ma = -ipk_ho*1e3
echo "ivddh_peak_arm_ma = $&ivddh_peak_arm_ma"
echo "ivddh_peak_ho_ma = $&ivddh_peak_ho_ma"
.endc
.end
