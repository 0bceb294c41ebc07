shifters_blk: nyaqc_lsup and nyaqc_lsdown alone; delays, static current, 0.5 ns pulse and gap, supply noise
* Both shifters with their loads, each supply pin through its own 0 V ammeter. vss and vssl
* return to the bench ground through 1 nH + 0.5 Ohm each (DR9).
*   0-20 ns     both inputs low: static current, low state (averaged 10-20 ns)
*   20 ns       both inputs rise: rise delays; 30-40 ns static current, high state
*   40 ns       both fall: fall delays
*   50 ns       a 0.5 ns pulse into lsdown; 58-66 ns a high with a 0.5 ns gap at 62 ns
*   80 ns on    100 mV peak-to-peak square on VDDL (100 MHz, 1 ns edges) and a kit buffer
*               toggling 200 fF at 250 MHz on VDDL/VSSL; inputs low to 130 ns, high after:
*               output glitch, each state (85-125 ns and 135-175 ns); the 130 ns edges come
*               at the square's low VDDL
* Widths and delays at 50 % of each side's own supply, measured against its own ground.
* lsdown's input load (cin_lsdown_ff) is the charge into its in pin over the 20 ns rise, over VDDH.
* Inner nodes (R5-1): lsup_hv_node_over_v, lsup_lv_node_over_v, lsdown_inb_over_v, lsdown_y_over_v
* are each group's largest excursion beyond its own rails over the run (figures, no row: vss and
* vssl bounce on their 1 nH returns here; the stress bench judges the devices on the channel).
.param t_up=20n t_down=40n t_pulse=50n t_gap=62n t_noise=80n t_high2=130n t_end=180n
.param w_test=0.5n t_edge_h=0.1n
.param sq_pp=0.1 sq_period=10n sq_edge=1n f_aggr_period=4n c_aggr=200f
.param c_armh=50f c_detl=10f

* ---- supplies and ground returns ----
Vdd vddh 0 {vdd}
Vddl_dc vddl_dc 0 {vddl}
* square: 0 before t_noise, then +-sq_pp/2 (a step of -sq_pp/2 at t_noise under a 0..sq_pp square)
Vsq vddl_sq vddl_dc PULSE(0 {sq_pp} {t_noise} {sq_edge} {sq_edge} {sq_period/2-sq_edge} {sq_period})
Vsq_ofs vddl vddl_sq PULSE(0 {-sq_pp/2} {t_noise} {sq_edge} {sq_edge} 1 2)
Lg_vss vss vss_r 1n
Rg_vss vss_r 0 0.5
Lg_vssl vssl vssl_r 1n
Rg_vssl vssl_r 0 0.5

* ammeters, one a supply pin
Vm_up_h vddh vddh_up 0
Vm_up_l vddl vddl_up 0
Vm_dn_l vddl vddl_dn 0
Vm_dn_h vddh vddh_dn 0

* ---- lsup: arm from a kit cell on VDDL/VSSL -> arm_h into ~50 fF of gates and wire ----
* arm_src is an ideal logic level referred to vssl; the kit buffer gives arm its real edge.
Earm arm_src vssl vl_in 0 1
Xbarm arm arm_src vddl vssl sg13g2_buf_1
XUP arm arm_h vddl_up vssl vddh_up vss nyaqc_lsup
Xcw_armh arm_h vss cparasitic c={c_armh}

* ---- lsdown: ev (3.3 V, 0.1 ns edges, referred to vss) -> det_l into a kit cell ----
* ev's current through its own ammeter: the charge of the 20 ns rise over VDDH is lsdown's input load.
Eev ev_src vss vh_in 0 1
Vm_dn_in ev_src ev 0
XDN ev det_l vddl_dn vssl vddh_dn vss nyaqc_lsdown
Xrx det_rx det_l vddl vssl sg13g2_buf_1
Xcw_detl det_l vssl cparasitic c={c_detl}

* ---- input waveforms (0/1 shapes, scaled by the supply below) ----
Vup_shape up_shape 0 PWL(0 0 {t_up} 0 {t_up+t_edge_h} 1 {t_down} 1 {t_down+t_edge_h} 0
+ {t_high2} 0 {t_high2+t_edge_h} 1)
Vdn_shape dn_shape 0 PWL(0 0 {t_up} 0 {t_up+t_edge_h} 1 {t_down} 1 {t_down+t_edge_h} 0
+ {t_pulse} 0 {t_pulse+t_edge_h} 1 {t_pulse+w_test} 1 {t_pulse+w_test+t_edge_h} 0
+ {t_gap-4n} 0 {t_gap-4n+t_edge_h} 1 {t_gap} 1 {t_gap+t_edge_h} 0
+ {t_gap+w_test} 0 {t_gap+w_test+t_edge_h} 1 {t_gap+4n} 1 {t_gap+4n+t_edge_h} 0
+ {t_high2} 0 {t_high2+t_edge_h} 1)
Bvl_in vl_in 0 V = V(up_shape) * {vddl}
Bvh_in vh_in 0 V = V(dn_shape) * {vdd}

* ---- aggressor: a kit buffer toggling 200 fF at 250 MHz on VDDL/VSSL from t_noise ----
Eaggr aggr_in vssl aggr_shape 0 1
Vaggr_shape aggr_shape 0 PULSE(0 {vddl} {t_noise} 50p 50p {f_aggr_period/2-50p} {f_aggr_period})
Xaggr aggr_out aggr_in vddl vssl sg13g2_buf_8
Caggr aggr_out vssl {c_aggr}

.control
save v(arm) v(arm_h) v(ev) v(det_l) v(vddl) v(vddh) v(vss) v(vssl)
+ v(xup.x) v(xup.xb) v(xup.xo) v(xup.nv) v(xup.inb) v(xup.inp) v(xup.m1) v(xup.m2) v(xdn.inb) v(xdn.y)
+ i(Vm_up_h) i(Vm_up_l) i(Vm_dn_l) i(Vm_dn_h) i(Vm_dn_in)
tran 2p 180n
* supply and half levels, read from the nodes
meas tran vh avg v(vddh) from=5n to=15n
meas tran vl avg v(vddl) from=5n to=15n
let vh_half = vh / 2
let vl_half = vl / 2
let v_armh_ref = v(arm_h) - v(vss)
let v_arm_ref = v(arm) - v(vssl)
let v_ev_ref = v(ev) - v(vss)
let v_detl_ref = v(det_l) - v(vssl)
let v_detl_top = v(vddl) - v(det_l)
let v_armh_top = v(vddh) - v(arm_h)
* delays, 50 % to 50 %
meas tran lsup_rise trig v_arm_ref val=$&vl_half rise=1 targ v_armh_ref val=$&vh_half rise=1
meas tran lsup_fall trig v_arm_ref val=$&vl_half fall=1 targ v_armh_ref val=$&vh_half fall=1
meas tran lsdown_rise trig v_ev_ref val=$&vh_half rise=1 targ v_detl_ref val=$&vl_half rise=1
meas tran lsdown_fall trig v_ev_ref val=$&vh_half fall=1 targ v_detl_ref val=$&vl_half fall=1
* both rise again at 130 ns under the square, at its VDDL minimum (1.15 V at tt): delays
meas tran lsup_rise_sq trig v_arm_ref val=$&vl_half rise=2 targ v_armh_ref val=$&vh_half rise=2
meas tran lsdown_rise_sq trig v_ev_ref val=$&vh_half rise=5 targ v_detl_ref val=$&vl_half rise=5
meas tran vl_at_sq_edge find v(vddl) at=130n
* 0.5 ns pulse and 0.5 ns gap through lsdown: input and output widths at 50 %
meas tran pulse_in trig v_ev_ref val=$&vh_half rise=2 targ v_ev_ref val=$&vh_half fall=2
meas tran pulse_out trig v_detl_ref val=$&vl_half rise=2 targ v_detl_ref val=$&vl_half fall=2
meas tran gap_in trig v_ev_ref val=$&vh_half fall=3 targ v_ev_ref val=$&vh_half rise=4
meas tran gap_out trig v_detl_ref val=$&vl_half fall=3 targ v_detl_ref val=$&vl_half rise=4
meas tran gap_min_out min v_detl_ref from=61n to=64n
* static current from each supply pin, low (10-20 ns) and high (30-40 ns) state
meas tran iup_h_lo avg i(Vm_up_h) from=10n to=20n
meas tran iup_l_lo avg i(Vm_up_l) from=10n to=20n
meas tran idn_l_lo avg i(Vm_dn_l) from=10n to=20n
meas tran idn_h_lo avg i(Vm_dn_h) from=10n to=20n
meas tran iup_h_hi avg i(Vm_up_h) from=30n to=40n
meas tran iup_l_hi avg i(Vm_up_l) from=30n to=40n
meas tran idn_l_hi avg i(Vm_dn_l) from=30n to=40n
meas tran idn_h_hi avg i(Vm_dn_h) from=30n to=40n
* lsdown's input load: charge into in over the 20 ns rise (0.1 ns edge, 1 ns window) / VDDH
meas tran q_dn_in integ i(Vm_dn_in) from=19.9n to=21n
* glitch: largest excursion of each output from its rail under the square, each state
meas tran up_lo_max max v_armh_ref from=85n to=125n
meas tran up_hi_max max v_armh_top from=135n to=175n
meas tran dn_lo_max max v_detl_ref from=85n to=125n
meas tran dn_hi_max max v_detl_top from=135n to=175n
meas tran up_lo_min min v_armh_ref from=85n to=125n
meas tran dn_lo_min min v_detl_ref from=85n to=125n
meas tran vssl_pk max v(vssl) from=85n to=175n
meas tran vssl_nk min v(vssl) from=85n to=175n
meas tran vss_pk max v(vss) from=85n to=175n
meas tran vss_nk min v(vss) from=85n to=175n
let lsup_rise_ns = lsup_rise * 1e9
let lsup_fall_ns = lsup_fall * 1e9
let lsdown_rise_ns = lsdown_rise * 1e9
let lsdown_fall_ns = lsdown_fall * 1e9
let lsup_rise_sq_ns = lsup_rise_sq * 1e9
let lsdown_rise_sq_ns = lsdown_rise_sq * 1e9
let lsdown_pulse_in_ns = pulse_in * 1e9
let lsdown_pulse_out_ns = pulse_out * 1e9
let lsdown_gap_in_ns = gap_in * 1e9
let lsdown_gap_out_ns = gap_out * 1e9
let lsdown_gap_min_mv = gap_min_out * 1e3
let iq_lsup_vddh_lo_na = iup_h_lo * 1e9
let iq_lsup_vddl_lo_na = iup_l_lo * 1e9
let iq_lsdown_vddl_lo_na = idn_l_lo * 1e9
let iq_lsup_vddh_hi_na = iup_h_hi * 1e9
let iq_lsup_vddl_hi_na = iup_l_hi * 1e9
let iq_lsdown_vddl_hi_na = idn_l_hi * 1e9
let iq_lsdown_vddh_lo_na = idn_h_lo * 1e9
let iq_lsdown_vddh_hi_na = idn_h_hi * 1e9
let cin_lsdown_ff = q_dn_in / vh * 1e15
let glitch_lsup_lo_mv = max(abs(up_lo_max), abs(up_lo_min)) * 1e3
let glitch_lsup_hi_mv = abs(up_hi_max) * 1e3
let glitch_lsdown_lo_mv = max(abs(dn_lo_max), abs(dn_lo_min)) * 1e3
let glitch_lsdown_hi_mv = abs(dn_hi_max) * 1e3
let bounce_vssl_mv = max(abs(vssl_pk), abs(vssl_nk)) * 1e3
let bounce_vss_mv = max(abs(vss_pk), abs(vss_nk)) * 1e3
echo "lsup_rise_ns = $&lsup_rise_ns"
echo "lsup_fall_ns = $&lsup_fall_ns"
echo "lsdown_rise_ns = $&lsdown_rise_ns"
echo "lsdown_fall_ns = $&lsdown_fall_ns"
echo "lsup_rise_sq_ns = $&lsup_rise_sq_ns"
echo "lsdown_rise_sq_ns = $&lsdown_rise_sq_ns"
echo "vddl_at_sq_edge_v = $&vl_at_sq_edge"
echo "lsdown_pulse_in_ns = $&lsdown_pulse_in_ns"
echo "lsdown_pulse_out_ns = $&lsdown_pulse_out_ns"
echo "lsdown_gap_in_ns = $&lsdown_gap_in_ns"
echo "lsdown_gap_out_ns = $&lsdown_gap_out_ns"
echo "lsdown_gap_min_mv = $&lsdown_gap_min_mv"
echo "iq_lsup_vddh_lo_na = $&iq_lsup_vddh_lo_na"
echo "iq_lsup_vddl_lo_na = $&iq_lsup_vddl_lo_na"
echo "iq_lsdown_vddl_lo_na = $&iq_lsdown_vddl_lo_na"
echo "iq_lsup_vddh_hi_na = $&iq_lsup_vddh_hi_na"
echo "iq_lsup_vddl_hi_na = $&iq_lsup_vddl_hi_na"
echo "iq_lsdown_vddl_hi_na = $&iq_lsdown_vddl_hi_na"
echo "iq_lsdown_vddh_lo_na = $&iq_lsdown_vddh_lo_na"
echo "iq_lsdown_vddh_hi_na = $&iq_lsdown_vddh_hi_na"
echo "cin_lsdown_ff = $&cin_lsdown_ff"
echo "glitch_lsup_lo_mv = $&glitch_lsup_lo_mv"
echo "glitch_lsup_hi_mv = $&glitch_lsup_hi_mv"
echo "glitch_lsdown_lo_mv = $&glitch_lsdown_lo_mv"
echo "glitch_lsdown_hi_mv = $&glitch_lsdown_hi_mv"
echo "bounce_vssl_mv = $&bounce_vssl_mv"
echo "bounce_vss_mv = $&bounce_vss_mv"
* inner nodes beyond their own rails over the whole run (R5-1: an hv node below vss or above
* VDDH puts more than VDDH across the devices on it; an lv node beyond VDDL/VSSL the same on
* the lv devices): the largest excursion of lsup's hv nodes (x, xb, xo, nv, arm_h), of its lv
* nodes (inb, inp), and of lsdown's inb (hv) and y (lv)
let up_hv_over_v = 0
foreach n xup.x xup.xb xup.xo xup.nv arm_h
  let ex = vecmax(v($n) - v(vddh))
  if ex > up_hv_over_v
    let up_hv_over_v = ex
  end
  let ex = vecmax(v(vss) - v($n))
  if ex > up_hv_over_v
    let up_hv_over_v = ex
  end
end
let up_lv_over_v = 0
foreach n xup.inb xup.inp xup.m1 xup.m2
  let ex = vecmax(v($n) - v(vddl))
  if ex > up_lv_over_v
    let up_lv_over_v = ex
  end
  let ex = vecmax(v(vssl) - v($n))
  if ex > up_lv_over_v
    let up_lv_over_v = ex
  end
end
let dn_inb_over_v = vecmax(v(xdn.inb) - v(vddh))
let ex = vecmax(v(vss) - v(xdn.inb))
if ex > dn_inb_over_v
  let dn_inb_over_v = ex
end
let dn_y_over_v = vecmax(v(xdn.y) - v(vddl))
let ex = vecmax(v(vssl) - v(xdn.y))
if ex > dn_y_over_v
  let dn_y_over_v = ex
end
echo "lsup_hv_node_over_v = $&up_hv_over_v"
echo "lsup_lv_node_over_v = $&up_lv_over_v"
echo "lsdown_inb_over_v = $&dn_inb_over_v"
echo "lsdown_y_over_v = $&dn_y_over_v"
.endc
.end
