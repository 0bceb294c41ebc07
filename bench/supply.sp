* supply: the channel under a 100 mV peak-to-peak, 100 MHz square wave (1 ns edges) on the 1.2 V
* supply, with 1 nH + 0.5 Ohm in each ground return and kit cells switching at 250 MHz on
* VDDL/VSSL beside it (DR9), against a clean copy of the channel in the same deck.
* Rows: noise_false_counts (false_counts), noise_dead_shift (dead_shift_ns).
* Schedule, in blocks of 252 ns (63 clock cycles), each with one window of 38 cycles (152 ns)
* opening 20 ns into the block:
*   blocks 0-7 (0 - 2016 ns): dark. The square wave's phase moves 0.75 ns at each block start
*     (while gated; bench/gen_supply_noise.py), so the eight window starts meet eight phases of
*     the 10 ns period, 1.25 ns apart (second review, case 4).
*   blocks 8-11 (2016 - 3024 ns): two photons a window, at eight phases 1.25 ns apart of the
*     square wave, into both copies; dead time of each against the clean copy's.
* bench/supply_post.py reads supply.dat and prints false_counts, photon_counts, dead_shift_ns.
.param tclk=4n block=252n t_stop=3024n
.param vbd=18 vex=2.5 iref=2u sq_pp=0.1 l_gnd=1n r_gnd=0.5
.param c_tog=200f
* Two channels, 1 nH ground returns ringing under the switching cells, 3 us: at the project's
* reltol of 1e-4 this deck takes ~75 minutes a corner; ngspice's default 1e-3 halves that, and
* the dead times it compares are differences of two copies in one run.
.option reltol=1e-3

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

* ---- supplies ----
Vdd vddh 0 {vdd}
* noisy VDDL: the corner's VDDL plus the square wave (generated PWL, phase stepped by block)
Vddl vddl_n sq {vddl}
.include supply_noise.inc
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
* power-up state of both copies (bench/powerup.inc seeds Xch; the same for Xchc)
.include powerup.inc
.nodeset v(xchc.arm_h)=0 v(xchc.xlsup.x)=0 v(xchc.xlsup.xb)={vdd} v(xchc.ho)=0
+ v(xchc.xholdoff.hob)={vdd} v(xchc.xholdoff.rdy)=0 v(xchc.xholdoff.rdyb)={vdd}

* ---- logic beside the channel: kit cells switching on the noisy VDDL/VSSL ----
Vclk clk_a 0 pulse(0 {vddl} 0 50p 50p {tclk/2 - 50p} {tclk})
Xtog1 t1 clk_a vddl_n vssl_n sg13g2_buf_8
C1 t1 vssl_n {c_tog}
Xtog2 t2 clk_a vddl_n vssl_n sg13g2_buf_8
C2 t2 vssl_n {c_tog}
Xtog3 t3 clk_a vddl_n vssl_n sg13g2_buf_8
C3 t3 vssl_n {c_tog}
Xtog4 t4 clk_a vddl_n vssl_n sg13g2_buf_8
C4 t4 vssl_n {c_tog}

* ---- gate controller (d_cosim) ----
Vrst rst_a 0 pwl(0 0 10n 0 10.05n {vddl})
* trig at edge 63 b + 5 of each block b (20 ns into it): high from 1 ns before to 1 ns after
Vtrig trig_a 0 pulse(0 {vddl} 17n 50p 50p {4n - 50p} {block})
Vhi hi_a 0 {vddl}
Vlo lo_a 0 0
* one threshold at VDDL/2: a band between in_low and in_high would pass X, and 0 -> X -> 1 is
* two posedges in Verilog (the clock would count twice)
.model tobit adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
.model toana dac_bridge out_low=0 out_high={vddl} t_rise=10p t_fall=10p
* det_l of the noisy copy through a kit buffer on the noisy VDDL
Xdetl det_l_q det_l vddl_n vssl_n sg13g2_buf_1
* delay 0, width 38 = 00100110; each input of d_cosim gets its own digital node
Ain [clk_a rst_a trig_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a hi_a lo_a lo_a hi_a hi_a lo_a det_l_q]
+ [clk rst_n trig d7 d6 d5 d4 d3 d2 d1 d0 w7 w6 w5 w4 w3 w2 w1 w0 det_q] tobit
Agatectl [clk rst_n trig d7 d6 d5 d4 d3 d2 d1 d0 w7 w6 w5 w4 w3 w2 w1 w0 det_q]
+ [arm_d c7 c6 c5 c4 c3 c2 c1 c0 done] gatectl
.model gatectl d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/rtl/nyaqc_gatectl_cosim.vvp"]
Aout [arm_d c7 c6 c5 c4 c3 c2 c1 c0] [arm_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a] toana
* arm into each copy through a kit buffer on its own VDDL
Xarm arm arm_a vddl_n vssl_n sg13g2_buf_1
Xarmc arm_c arm_a vddl_c 0 sg13g2_buf_1
Bcount count 0 V = (V(c7_a)*128 + V(c6_a)*64 + V(c5_a)*32 + V(c4_a)*16 + V(c3_a)*8 + V(c2_a)*4
+ + V(c1_a)*2 + V(c0_a)) / {vddl}

.control
save v(anode) v(im) v(det_l) v(vssl_n) v(anode_c) v(im_c) v(count)
tran 50p 3024n
set wr_singlescale
wrdata supply.dat v(anode) v(im) v(det_l) v(vssl_n) v(anode_c) v(im_c) v(count)
.endc
.end
