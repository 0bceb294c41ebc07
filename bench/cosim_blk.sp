cosim_blk: the gate controller in ngspice through d_cosim (Icarus), one window, det_l from analog pulses
* nyaqc_gatectl runs as compiled Verilog (make rtl: build/rtl/nyaqc_gatectl_cosim.vvp) inside
* d_cosim. Inputs come from analog sources through an adc_bridge; arm leaves through a
* dac_bridge into a kit buffer on VDDL/VSSL whose output drives the channel's arm pin, here
* nyaqc_lsup with its arm_h load; count and done come back through dac_bridges.
*   clk 250 MHz, rising edges at t_clk0 + k * 4 ns; rst_n high from t_rst
*   trig one cycle, sampled by the edge at t_trig_edge (edge T); delay = 5, width = 10:
*   arm rises at edge T + 5 and falls at edge T + 15 (20 ns and 60 ns after T)
*   det_l pulses: before the window (not counted), 10 ns into it, 3 ns after arm falls (DR4,
*   counted), and 14 ns after arm falls (not counted): count = 2
* Bridges and d_cosim have 1 ps delays; their thresholds are VDDL/2.
.param t_clk0=2n t_clk=4n t_rst=9n t_trig_edge=22n
.param delay_code=5 width_code=10
.param t_arm_on={t_trig_edge + delay_code * t_clk}
.param t_arm_off={t_arm_on + width_code * t_clk}
.param t_det1={t_arm_on - 6n} t_det2={t_arm_on + 10n} t_det3={t_arm_off + 3n} t_det4={t_arm_off + 14n}
.param w_det=2n t_edge=50p c_armh=50f c_arm=5f

Vdd vddh 0 {vdd}
Vddl vddl 0 {vddl}
Vss vss 0 0
Vssl vssl 0 0

* ---- logic inputs, analog ----
Vclk clk_a 0 PULSE(0 {vddl} {t_clk0 - t_edge/2} {t_edge} {t_edge} {t_clk/2 - t_edge} {t_clk})
Vrst rst_a 0 PWL(0 0 {t_rst} 0 {t_rst + t_edge} {vddl})
* trig: high from half a cycle before edge T to half a cycle after it
Vtrig trig_a 0 PWL(0 0 {t_trig_edge - t_clk/2} 0 {t_trig_edge - t_clk/2 + t_edge} {vddl}
+ {t_trig_edge + t_clk/2} {vddl} {t_trig_edge + t_clk/2 + t_edge} 0)
Vdet det_a 0 PWL(0 0
+ {t_det1} 0 {t_det1 + t_edge} {vddl} {t_det1 + w_det} {vddl} {t_det1 + w_det + t_edge} 0
+ {t_det2} 0 {t_det2 + t_edge} {vddl} {t_det2 + w_det} {vddl} {t_det2 + w_det + t_edge} 0
+ {t_det3} 0 {t_det3 + t_edge} {vddl} {t_det3 + w_det} {vddl} {t_det3 + w_det + t_edge} 0
+ {t_det4} 0 {t_det4 + t_edge} {vddl} {t_det4 + w_det} {vddl} {t_det4 + w_det + t_edge} 0)
* constant codes: each bit tied to VDDL (1) or ground (0); delay = 00000101, width = 00001010
Vone one_a 0 {vddl}
Vzero zero_a 0 0

Aadc [clk_a rst_a trig_a
+ zero_a zero_a zero_a zero_a zero_a one_a zero_a one_a
+ zero_a zero_a zero_a zero_a one_a zero_a one_a zero_a
+ det_a]
+ [clk rst_n trig d7 d6 d5 d4 d3 d2 d1 d0 w7 w6 w5 w4 w3 w2 w1 w0 det_l] adc_l
.model adc_l adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)

* ---- the controller: bit order as in rtl/nyaqc_gatectl_cosim.sv (first node = MSB) ----
Agc [clk rst_n trig d7 d6 d5 d4 d3 d2 d1 d0 w7 w6 w5 w4 w3 w2 w1 w0 det_l]
+ [arm c7 c6 c5 c4 c3 c2 c1 c0 done] gatectl
.model gatectl d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/rtl/nyaqc_gatectl_cosim.vvp"]

* ---- outputs ----
Adac_arm [arm] [arm_d] dac_l
Adac_cnt [c7 c6 c5 c4 c3 c2 c1 c0 done] [c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a done_a] dac_l
.model dac_l dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1p t_fall=1p)
* arm through a kit buffer on VDDL/VSSL to the channel's arm pin (nyaqc_lsup here)
Xbarm arm_pin arm_d vddl vssl sg13g2_buf_1
Xcw_arm arm_pin vssl cparasitic c={c_arm}
XUP arm_pin arm_h vddl vssl vddh vss nyaqc_lsup
Xcw_armh arm_h vss cparasitic c={c_armh}

.control
save v(arm_pin) v(arm_h) v(done_a) v(c7_a) v(c6_a) v(c5_a) v(c4_a) v(c3_a) v(c2_a) v(c1_a) v(c0_a)
+ v(vddl) v(vddh)
tran 5p 120n
meas tran vl avg v(vddl) from=1n to=5n
meas tran vh avg v(vddh) from=1n to=5n
let vl_half = vl / 2
let vh_half = vh / 2
meas tran t_on when v(arm_pin)=$&vl_half rise=1
meas tran t_off when v(arm_pin)=$&vl_half fall=1
meas tran t_on_h when v(arm_h)=$&vh_half rise=1
meas tran t_off_h when v(arm_h)=$&vh_half fall=1
meas tran t_done when v(done_a)=$&vl_half rise=1
meas tran b7 find v(c7_a) at=115n
meas tran b6 find v(c6_a) at=115n
meas tran b5 find v(c5_a) at=115n
meas tran b4 find v(c4_a) at=115n
meas tran b3 find v(c3_a) at=115n
meas tran b2 find v(c2_a) at=115n
meas tran b1 find v(c1_a) at=115n
meas tran b0 find v(c0_a) at=115n
meas tran dn find v(done_a) at=115n
* the bridges put out exactly 0 or VDDL, so bit / VDDL is 0 or 1 ('>' would be a redirect)
let count = (128*b7 + 64*b6 + 32*b5 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0) / vl
let done_flag = dn / vl
let window_start_ns = t_on * 1e9
let window_end_ns = t_off * 1e9
let window_ns = (t_off - t_on) * 1e9
let arm_h_start_ns = t_on_h * 1e9
let arm_h_end_ns = t_off_h * 1e9
let done_ns = t_done * 1e9
echo "window_start_ns = $&window_start_ns"
echo "window_end_ns = $&window_end_ns"
echo "window_ns = $&window_ns"
echo "arm_h_start_ns = $&arm_h_start_ns"
echo "arm_h_end_ns = $&arm_h_end_ns"
echo "done_ns = $&done_ns"
echo "done_flag = $&done_flag"
echo "count = $&count"
.endc
.end
