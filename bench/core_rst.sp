core_rst: nyaqc_core's two resets alone, short, for the mismatch rows of the reset margins
* The core with the SPAD model and an ideal hold-off stand-in, as core_blk, cut to what the
* reset rows need (core_blk keeps the whole set at every corner; this deck carries the 30
* fixed-seed mismatch samples, as the shortest bench that shows them):
*   5 ns    arm_h rises: the arming reset in the dark: rstw_arm_ns, margin_arm_ns
*   15 ns   one photon; the stand-in holds off 8 ns (not 26: the reset that ends it sees the same
*           anode at VDDH and the same logic state); its end-of-hold-off reset in the dark:
*           rstw_ns, margin_ns, fall_ns, rstw_over_fall, anode_min_v
*   dark to 45 ns: ev_spurious counts ev rises beyond the photon's event
* Definitions as core_blk's: rst width and det's fall at VDDH/2, anode fall to 0.125 V.
.param vbd=18 vex=2.5
.param t_arm=5n t_ph=15n t_stop=45n t_edge=0.1n t_phw=50p

* Supply (VDDH of the corner)
Vdd vddh 0 {vdd}

* SPAD: cathode at breakdown + 2.5 V excess bias; V(im) is the avalanche current in mA.
Vk k 0 {vbd+vex}
.include spad.sp
Xspad k anode ph im spad vbd={vbd}

* Ballast bias: the iref diode of the hold-off (hv NMOS 3u/10u) at an ideal 2 uA.
Iref 0 vbn 2u
XMd vbn vbn 0 0 sg13_hv_nmos w=3u l=10u

* arm_h: gated until t_arm, then armed.
Varm arm_h 0 pwl(0 0 {t_arm} 0 {t_arm+t_edge} {vdd})

* One photon, a 50 ps pulse at t_ph.
Vph ph 0 pwl(0 0 {t_ph} 0 {t_ph+10p} 1 {t_ph+t_phw} 1 {t_ph+t_phw+10p} 0)

* Hold-off stand-in: ideal one-shot on ev rising, 1 ns delay, 8 ns high, cleared while gated.
Bclr clr 0 V = V(arm_h) < 0.5*V(vddh) ? 1 : 0
Vcn cn 0 0
Aho ev cn clr hou hostandin
.model hostandin oneshot(clk_trig=1.65 pos_edge_trig=TRUE retrig=FALSE pw_array=[8n 8n]
+ cntl_array=[-1 1] out_low=0 out_high=1 rise_time=0.1n fall_time=0.1n rise_delay=1n fall_delay=1p)
Eho ho 0 hou 0 {vdd}

.include ../spice/nyaqc_core.spice
Xcore anode vbn ho arm_h ev vddh 0 nyaqc_core
* ev's load: hold-off trigger and lsdown input (estimate, as core_blk)
Xcw_evload ev 0 cparasitic c=10f

.control
save v(anode) v(im) v(ho) v(ev) v(vddh) v(xcore.rst) v(xcore.det)
* tran's fourth argument caps ngspice's step at 50 ps: without it the cap is the 5 ps print step,
* and the run took 4x as long for figures within 5 ps (core_blk at tt, 2026-12-24).
tran 5p 45n 0 50p
let vd = v(vddh)[0]
let half = vd/2
let low = vd/4
* --- arming reset: det must fall before rst ends ---
meas tran ta_rr when v(xcore.rst)=$&half rise=1
meas tran ta_rf when v(xcore.rst)=$&half fall=1
meas tran ta_df when v(xcore.det)=$&half fall=1
let rstw_arm_ns = (ta_rf - ta_rr)*1e9
let margin_arm_ns = (ta_rf - ta_df)*1e9
echo "rstw_arm_ns = $&rstw_arm_ns"
echo "margin_arm_ns = $&margin_arm_ns"
* --- the photon's end-of-hold-off reset, in the dark ---
meas tran t_hf when v(ho)=$&half fall=1
meas tran t_rr when v(xcore.rst)=$&half rise=1 td=$&t_hf
meas tran t_rf when v(xcore.rst)=$&half fall=1 td=$&t_hf
meas tran t_df when v(xcore.det)=$&half fall=1 td=$&t_hf
meas tran t_a when v(anode)=0.125 fall=1 td=$&t_hf
meas tran amin min v(anode) from=$&t_rf to=45n
let rstw_ns = (t_rf - t_rr)*1e9
let margin_ns = (t_rf - t_df)*1e9
let fall_ns = (t_a - t_rr)*1e9
let rstw_over_fall = rstw_ns/fall_ns
echo "rstw_ns = $&rstw_ns"
echo "margin_ns = $&margin_ns"
echo "fall_ns = $&fall_ns"
echo "rstw_over_fall = $&rstw_over_fall"
echo "anode_min_v = $&amin"
* --- ev rises (through VDDH/4) with no photon: one photon makes one event ---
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
let ev_spurious = ev_rises - 1
echo "ev_spurious = $&ev_spurious"
.endc
.end
