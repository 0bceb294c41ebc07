* supply: the channel under a 100 mV peak-to-peak, 100 MHz square wave (1 ns edges) on the 1.2 V
* supply, with 1 nH + 0.5 Ohm in each ground return and kit cells switching at 250 MHz on
* VDDL/VSSL beside it (DR9), against a clean copy of the channel in the same deck.
* Rows: noise_false_counts (false_counts), noise_dead_shift (dead_shift_ns), noise_photon_counts.
* Schedule (clock edges every 4 ns from 0, delay 0: arm rises at the trig's edge):
*   blocks 0-7 (324 ns each, 0 - 2592 ns): dark. One window of 64 cycles (256 ns) opens 20 ns
*     into each block: 8 x 256 ns = 2.048 us armed in the dark (R3-5; the row asks for 2 us).
*     The square wave's phase moves 2.75 ns at each block start (while gated;
*     bench/gen_supply_noise.py), so the eight window starts meet eight phases of the 10 ns
*     period, 1.25 ns apart. The next trig comes 68 ns after arm falls (the guard is 60 ns).
*   block 8 (from 2592 ns): one window of 108 cycles, 2612 - 3044 ns, with eight photons 51.25 ns
*     apart from 2632 ns, at eight phases 1.25 ns apart of the square wave, into both copies;
*     dead time of each against the clean copy's. The width bits change at 2580 ns, while idle.
* bench/supply_post.py reads supply.dat and prints false_counts, photon_counts, dead_shift_ns.
.param tclk=4n block=324n t_stop=3060n
.param vbd=18 vex=2.5 iref=2u sq_pp=0.1 l_gnd=1n r_gnd=0.5
.param c_tog=200f
* Two channels, 1 nH ground returns ringing under the switching cells, 3 us: at the project's
* reltol of 1e-4 the first cut's 3.0 us deck took ~75 minutes a corner; ngspice's default 1e-3
* halves that, and the dead times it compares are differences of two copies in one run. This
* 3.06 us deck took 19.4 minutes at tt and 18.8 at ss_hot (signoff sim signoff/nyaqc.toml supply
* --corner tt / ss_hot --samples 0, 2026-12-24).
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
+ 2632n 0 2632.01n 1 2632.06n 1 2632.07n 0   2683.25n 0 2683.26n 1 2683.31n 1 2683.32n 0
+ 2734.5n 0 2734.51n 1 2734.56n 1 2734.57n 0   2785.75n 0 2785.76n 1 2785.81n 1 2785.82n 0
+ 2837n 0 2837.01n 1 2837.06n 1 2837.07n 0   2888.25n 0 2888.26n 1 2888.31n 1 2888.32n 0
+ 2939.5n 0 2939.51n 1 2939.56n 1 2939.57n 0   2990.75n 0 2990.76n 1 2990.81n 1 2990.82n 0)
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
* trig at edge 81 b + 5 of each block b = 0..8 (20 ns into it): high from 1 ns before to 1 ns after
Vtrig trig_a 0 pwl(0 0
+ 17n 0 17.05n {vddl} 20.95n {vddl} 21n 0
+ 341n 0 341.05n {vddl} 344.95n {vddl} 345n 0
+ 665n 0 665.05n {vddl} 668.95n {vddl} 669n 0
+ 989n 0 989.05n {vddl} 992.95n {vddl} 993n 0
+ 1313n 0 1313.05n {vddl} 1316.95n {vddl} 1317n 0
+ 1637n 0 1637.05n {vddl} 1640.95n {vddl} 1641n 0
+ 1961n 0 1961.05n {vddl} 1964.95n {vddl} 1965n 0
+ 2285n 0 2285.05n {vddl} 2288.95n {vddl} 2289n 0
+ 2609n 0 2609.05n {vddl} 2612.95n {vddl} 2613n 0)
* width bits 5, 3, 2: low for the dark windows (width 64), high from 2580 ns (width 108)
Vwide wide_a 0 pwl(0 0 2580n 0 2580.1n {vddl})
Vhi hi_a 0 {vddl}
Vlo lo_a 0 0
* one threshold at VDDL/2: a band between in_low and in_high would pass X, and 0 -> X -> 1 is
* two posedges in Verilog (the clock would count twice)
.model tobit adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
.model toana dac_bridge out_low=0 out_high={vddl} t_rise=10p t_fall=10p
* det_l of the noisy copy through a kit buffer on the noisy VDDL
Xdetl det_l_q det_l vddl_n vssl_n sg13g2_buf_1
* delay 0; width 64 = 01000000 in the dark, 108 = 01101100 for the photons (w5 w3 w2 from
* wide_a); each input of d_cosim gets its own digital node
Ain [clk_a rst_a trig_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a hi_a wide_a lo_a wide_a wide_a lo_a lo_a det_l_q]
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
tran 50p 3060n
set wr_singlescale
wrdata supply.dat v(anode) v(im) v(det_l) v(vssl_n) v(anode_c) v(im_c) v(count)
.endc
.end
