* supply: the channel under a 100 mV peak-to-peak, 100 MHz square wave (1 ns edges) on the 1.2 V
* supply, with 1 nH + 0.5 Ohm in each ground return and kit cells switching at 250 MHz on
* VDDL/VSSL beside it (DR9), against a clean copy of the channel in the same deck.
* Rows: noise_false_counts (false_counts), noise_dead_shift (dead_shift_ns).
* Schedule, in blocks of 252 ns (63 clock cycles), each with one window of 38 cycles (152 ns)
* opening 20 ns into the block:
*   blocks 0-7 (0 - 2016 ns): dark. The square wave's phase slides 0.75 ns at each block start
*     (within 10 ns, while gated), so the eight window starts meet eight phases of the 10 ns
*     period, 1.25 ns apart (second review, case 4).
*   blocks 8-11 (2016 - 3024 ns): two photons a window, at eight phases 1.25 ns apart of the
*     square wave, into both copies; dead time of each against the clean copy's.
* bench/supply_post.py reads supply.dat and prints false_counts, photon_counts, dead_shift_ns.
.param tclk=4n block=252n t_stop=3024n
.param vbd=18 vex=2.5 iref=2u sq_pp=0.1 l_gnd=1n r_gnd=0.5
.param n_tog=16 c_tog=50f

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

* ---- supplies ----
Vdd vddh 0 {vdd}
* noisy VDDL: the corner's VDDL plus the square wave; its phase shift is 0.75 ns x the block
* number up to block 8, gliding over the first 10 ns of each block
Vddl vddl_n sq {vddl}
Bsq sq 0 V = {sq_pp/2} * (V(xq) < 0.1 ? -1 + 20*V(xq) : (V(xq) < 0.5 ? 1 : (V(xq) < 0.6 ? 1 - 20*(V(xq) - 0.5) : -1)))
Bshift shift 0 V = 0.75 * min(8, max(0, floor(time/{block}) - 1 + min(1, (time - {block}*floor(time/{block}))/10n)))
* xq: the position within the 10 ns period, 0 to 1
Bx xq 0 V = (time*1e9 - V(shift))/10 - floor((time*1e9 - V(shift))/10)
* grounds of the noisy copy: 1 nH + 0.5 Ohm each to the bench ground
Rvss vss_n vss_m {r_gnd}
Lvss vss_m 0 {l_gnd}
Rvssl vssl_n vssl_m {r_gnd}
Lvssl vssl_m 0 {l_gnd}
* clean copy's VDDL
Vddlc vddl_c 0 {vddl}

* ---- SPADs: the same photons into both copies ----
Vk k 0 {vbd + vex}
Vph ph 0 pwl(0 0
+ 2056n 0 2056.01n 1 2056.06n 1 2056.07n 0   2117.25n 0 2117.26n 1 2117.31n 1 2117.32n 0
+ 2308.5n 0 2308.51n 1 2308.56n 1 2308.57n 0   2369.75n 0 2369.76n 1 2369.81n 1 2369.82n 0
+ 2561n 0 2561.01n 1 2561.06n 1 2561.07n 0   2622.25n 0 2622.26n 1 2622.31n 1 2622.32n 0
+ 2813.5n 0 2813.51n 1 2813.56n 1 2813.57n 0   2874.75n 0 2874.76n 1 2874.81n 1 2874.82n 0)
Xspad k anode ph im spad vbd={vbd}
Xspadc k anode_c ph im_c spad vbd={vbd}

* ---- the two channels ----
Iref vddh iref {iref}
Irefc vddh iref_c {iref}
Vcode1 code1 0 0
Vcode0 code0 0 {vdd}
Xch anode iref arm code1 code0 det_l vddh vss_n vddl_n vssl_n nyaqc_channel
Xchc anode_c iref_c arm_c code1 code0 det_lc vddh 0 vddl_c 0 nyaqc_channel

* ---- logic beside the channel: kit cells switching on the noisy VDDL/VSSL ----
Vclk clk_a 0 pulse(0 {vddl} 0 50p 50p {tclk/2 - 50p} {tclk})
Xtog1 t1 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog2 t2 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog3 t3 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog4 t4 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog5 t5 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog6 t6 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog7 t7 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog8 t8 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog9 t9 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog10 t10 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog11 t11 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog12 t12 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog13 t13 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog14 t14 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog15 t15 clk_a vddl_n vssl_n sg13g2_buf_2
Xtog16 t16 clk_a vddl_n vssl_n sg13g2_buf_2
C1 t1 vssl_n {c_tog}
C2 t2 vssl_n {c_tog}
C3 t3 vssl_n {c_tog}
C4 t4 vssl_n {c_tog}
C5 t5 vssl_n {c_tog}
C6 t6 vssl_n {c_tog}
C7 t7 vssl_n {c_tog}
C8 t8 vssl_n {c_tog}
C9 t9 vssl_n {c_tog}
C10 t10 vssl_n {c_tog}
C11 t11 vssl_n {c_tog}
C12 t12 vssl_n {c_tog}
C13 t13 vssl_n {c_tog}
C14 t14 vssl_n {c_tog}
C15 t15 vssl_n {c_tog}
C16 t16 vssl_n {c_tog}

* ---- gate controller (d_cosim) ----
Vrst rst_a 0 pwl(0 0 10n 0 10.05n {vddl})
* trig at edge 63 b + 5 of each block b (20 ns into it): high from 1 ns before to 1 ns after
Vtrig trig_a 0 pulse(0 {vddl} 17n 50p 50p {4n - 50p} {block})
Vhi hi_a 0 {vddl}
Vlo lo_a 0 0
.model tobit adc_bridge in_low={0.3*vddl} in_high={0.7*vddl} rise_delay=1p fall_delay=1p
.model toana dac_bridge out_low=0 out_high={vddl} t_rise=10p t_fall=10p
* det_l of the noisy copy through a kit buffer on the noisy VDDL
Xdetl det_l_q det_l vddl_n vssl_n sg13g2_buf_1
Ain [clk_a rst_a trig_a det_l_q hi_a lo_a] [clk rst_n trig det_q hi lo] tobit
* delay 0, width 38 = 00100110
Agatectl [clk rst_n trig lo lo lo lo lo lo lo lo lo lo hi lo lo hi hi lo det_q]
+ [arm_d c7 c6 c5 c4 c3 c2 c1 c0 done] gatectl
.model gatectl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nyaqc_gatectl_cosim.vvp"]
Aout [arm_d c7 c6 c5 c4 c3 c2 c1 c0] [arm_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a] toana
* arm into each copy through a kit buffer on its own VDDL
Xarm arm arm_a vddl_n vssl_n sg13g2_buf_1
Xarmc arm_c arm_a vddl_c 0 sg13g2_buf_1
Bcount count 0 V = (V(c7_a)*128 + V(c6_a)*64 + V(c5_a)*32 + V(c4_a)*16 + V(c3_a)*8 + V(c2_a)*4
+ + V(c1_a)*2 + V(c0_a)) / {vddl}

.control
save v(anode) v(im) v(det_l) v(vssl_n) v(anode_c) v(im_c) v(count)
tran 5p 3024n
set wr_singlescale
wrdata supply.dat v(anode) v(im) v(det_l) v(vssl_n) v(anode_c) v(im_c) v(count)
.endc
.end
