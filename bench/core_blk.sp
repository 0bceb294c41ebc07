core_blk: nyaqc_core with the SPAD model, one photon on an armed channel, then a photon in a reset
* Measures the core alone against an ideal hold-off stand-in (ho rises 1 ns after ev, falls
* 26 ns later; cleared while gated).
* Case 1: gated 0-20 ns, armed at 20 ns (arming reset), one photon at 60 ns, dark to 110 ns:
*   quench_ns, charge_pc, reset_ns, dead_ns, rst widths, det-to-rst-end margins, I_B.
* Case 2: a photon at 110 ns (its event), then a photon while its end-of-hold-off reset has the
*   anode at ~1.0 V: charge_pc2 <= 0.8 pC, and ev rises when rst ends (the event is quenched).
* Dark after case 2 to 190 ns, disarmed at 190 ns: ev_spurious counts ev rises with no photon.
.param vbd=18 vex=2.5
.param t_arm=20n t_ph1=60n t_ph2=110n t_win2=130n t_win2e=150n t_disarm=190n t_stop=200n
.param t_edge=0.1n t_phw=50p
.param v_ph3=1.0

* Supply (VDDH of the corner)
Vdd vddh 0 {vdd}

* SPAD: cathode at breakdown + 2.5 V excess bias; V(im) is the avalanche current in mA.
Vk k 0 {vbd+vex}
.include spad.sp
Xspad k anode ph im spad vbd={vbd}

* Ballast bias: the iref diode of the hold-off (hv NMOS 3u/10u) at an ideal 2 uA.
Iref 0 vbn 2u
XMd vbn vbn 0 0 sg13_hv_nmos w=3u l=10u

* arm_h: gated until t_arm, armed until t_disarm.
Varm arm_h 0 pwl(0 0 {t_arm} 0 {t_arm+t_edge} {vdd} {t_disarm} {vdd} {t_disarm+t_edge} 0)

* Photons: 50 ps pulses at t_ph1 and t_ph2, and a third one fired while the anode falls
* through v_ph3 in the reset that ends case 2's hold-off (window t_win2..t_win2e).
Vph php 0 pwl(0 0 {t_ph1} 0 {t_ph1+10p} 1 {t_ph1+t_phw} 1 {t_ph1+t_phw+10p} 0
+ {t_ph2} 0 {t_ph2+10p} 1 {t_ph2+t_phw} 1 {t_ph2+t_phw+10p} 0)
Bph ph 0 V = V(php) + ((time > t_win2) && (time < t_win2e) && (V(anode) < v_ph3) && (V(anode) > v_ph3-0.3) ? 1 : 0)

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
tran 2p 200n
let vd = v(vddh)[0]
let half = vd/2
let low = vd/4
* --- arming reset (arm_h rises at 20 ns): det must fall before rst ends ---
meas tran ta_rr when v(xcore.rst)=$&half rise=1
meas tran ta_rf when v(xcore.rst)=$&half fall=1
meas tran ta_df when v(xcore.det)=$&half fall=1
meas tran ta_a  when v(anode)=0.125 fall=1
let rstw_arm_ns = (ta_rf - ta_rr)*1e9
let margin_arm_ns = (ta_rf - ta_df)*1e9
let fall_arm_ns = (ta_a - ta_rr)*1e9
echo "rstw_arm_ns = $&rstw_arm_ns"
echo "margin_arm_ns = $&margin_arm_ns"
echo "fall_arm_ns = $&fall_arm_ns"
* --- case 1: photon at 60 ns ---
meas tran t_on1 when v(im)=0.1 rise=1
meas tran t_q1 when v(anode)=2.5 rise=1 td=$&t_on1
meas tran t_t1 when v(anode)=1.0 rise=1 td=$&t_on1
meas tran q1 integ v(im) from=55n to=85n
meas tran t_hf1 when v(ho)=$&half fall=1
meas tran t_rr1 when v(xcore.rst)=$&half rise=2
meas tran t_rf1 when v(xcore.rst)=$&half fall=2
meas tran t_df1 when v(xcore.det)=$&half fall=2
meas tran t_a1 when v(anode)=0.125 fall=1 td=$&t_hf1
let quench_ns = (t_q1 - t_on1)*1e9
let pmos_1v0_2v5_ns = (t_q1 - t_t1)*1e9
let charge_pc = q1*1e9
let reset_ns = (t_a1 - t_hf1)*1e9
let dead_ns = (t_a1 - t_on1)*1e9
let rstw_ns = (t_rf1 - t_rr1)*1e9
let margin_ns = (t_rf1 - t_df1)*1e9
let fall_ns = (t_a1 - t_rr1)*1e9
let rstw_over_fall = rstw_ns/fall_ns
echo "quench_ns = $&quench_ns"
echo "pmos_1v0_2v5_ns = $&pmos_1v0_2v5_ns"
echo "charge_pc = $&charge_pc"
echo "reset_ns = $&reset_ns"
echo "dead_ns = $&dead_ns"
echo "rstw_ns = $&rstw_ns"
echo "margin_ns = $&margin_ns"
echo "fall_ns = $&fall_ns"
echo "rstw_over_fall = $&rstw_over_fall"
* --- ballast current and idle current ---
meas tran ig avg i(vdd) from=10n to=19n
meas tran ia avg i(vdd) from=40n to=58n
let ib_ua = -ig*1e6
let iq_armed_ua = -ia*1e6
echo "ib_ua = $&ib_ua"
echo "iq_armed_ua = $&iq_armed_ua"
* --- case 2: photon in the reset that ends the second event's hold-off ---
meas tran t_hf2 when v(ho)=$&half fall=2
meas tran t_on3 when v(im)=0.1 rise=3
meas tran va_ph3 find v(anode) when v(im)=0.1 rise=3
meas tran t_rf3 when v(xcore.rst)=$&half fall=3
meas tran t_ev3 when v(ev)=$&half rise=3
meas tran t_q3 when v(anode)=2.5 rise=1 td=$&t_rf3
meas tran q3 integ v(im) from=$&t_hf2 to=150n
let charge2_pc = q3*1e9
let ev2_after_rst_ns = (t_ev3 - t_rf3)*1e9
let quench2_ns = (t_q3 - t_on3)*1e9
let onset2_after_ho_ns = (t_on3 - t_hf2)*1e9
echo "charge2_pc = $&charge2_pc"
echo "anode2_at_photon_v = $&va_ph3"
echo "onset2_after_ho_ns = $&onset2_after_ho_ns"
echo "ev2_after_rst_ns = $&ev2_after_rst_ns"
echo "quench2_ns = $&quench2_ns"
* --- ev rises (through VDDH/4) with no photon: three photons make three events ---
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
let ev_spurious = ev_rises - 3
echo "ev_spurious = $&ev_spurious"
meas tran ev_dark1 max v(ev) from=21n to=59.9n
meas tran ev_dark2 max v(ev) from=$&t_rf1 to=109.9n
meas tran ev_dark3 max v(ev) from=180n to=200n
.endc
.end
