* channel: the whole channel on transistors with the gate controller (rtl/nyaqc_gatectl.sv in
* ngspice through d_cosim), a 10 MHz photon train and photons placed on the window edges.
* Row: sim_count_error (count_error); also the dead time at event spacings of 35 ns, 100 ns and
* 1 us (DR5) and the re-arm after an avalanche 3 ns before a disarm (second review, case 1).
* Schedule (clock edges every 4 ns from 0; delay = 0, so arm rises at the trig's edge):
*   W1  trig at edge 50: arm 200 - 600 ns (width 100). Photons 196 (gated), 204 (one cycle
*       inside), the 10 MHz train 250 350 450 550, 286 (right after re-arm), 385 (35 ns after
*       350), 597 (3 ns before disarm), 604 (one cycle outside). A trig at edge 100 (window
*       open) and one at edge 155 (guard after the disarm) are ignored.
*   W2  trig at edge 165, the first the guard accepts: arm 660 - 1000 ns (width 85),
*       back to back with W1. Photons 650 (guard, gated), 750 850 950, 1004 (outside).
*   W3  trig at edge 275: arm 1100 - 2120 ns (width 255). One photon at 1950 ns, 1 us after the
*       last one (950 ns, in W2): the idle spacing of DR5.
* bench/channel_post.py reads channel.dat and prints counted, expected, count_error and the
* dead times.
.param tclk=4n t_stop=2200n
.param vbd=18 vex=2.5 iref=2u

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

Vdd vddh 0 {vdd}
Vddl vddl 0 {vddl}
Vk k 0 {vbd + vex}
Iref vddh iref {iref}
Vcode1 code1 0 0
Vcode0 code0 0 {vdd}

* photons: 50 ps pulses
Vph ph 0 pwl(0 0
+ 196n 0 196.01n 1 196.06n 1 196.07n 0   204n 0 204.01n 1 204.06n 1 204.07n 0
+ 250n 0 250.01n 1 250.06n 1 250.07n 0   286n 0 286.01n 1 286.06n 1 286.07n 0
+ 350n 0 350.01n 1 350.06n 1 350.07n 0   385n 0 385.01n 1 385.06n 1 385.07n 0
+ 450n 0 450.01n 1 450.06n 1 450.07n 0   550n 0 550.01n 1 550.06n 1 550.07n 0
+ 597n 0 597.01n 1 597.06n 1 597.07n 0   604n 0 604.01n 1 604.06n 1 604.07n 0
+ 650n 0 650.01n 1 650.06n 1 650.07n 0   750n 0 750.01n 1 750.06n 1 750.07n 0
+ 850n 0 850.01n 1 850.06n 1 850.07n 0   950n 0 950.01n 1 950.06n 1 950.07n 0
+ 1004n 0 1004.01n 1 1004.06n 1 1004.07n 0   1950n 0 1950.01n 1 1950.06n 1 1950.07n 0)
Xspad k anode ph im spad vbd={vbd}

Xch anode iref arm code1 code0 det_l vddh 0 vddl 0 nyaqc_channel
* power-up state as a start for the operating point
.include powerup.inc

* ---- gate controller and its kit-cell interface on VDDL ----
* 250 MHz bench clock, rising at every multiple of 4 ns
Vclk clk_a 0 pulse(0 {vddl} 0 50p 50p {tclk/2 - 50p} {tclk})
Vrst rst_a 0 pwl(0 0 10n 0 10.05n {vddl})
* trig: one cycle, changing 1 ns after an edge, so the next edge samples it once
Vtrig trig_a 0 pwl(0 0
+ 197n 0 197.05n {vddl} 201n {vddl} 201.05n 0
+ 397n 0 397.05n {vddl} 401n {vddl} 401.05n 0
+ 617n 0 617.05n {vddl} 621n {vddl} 621.05n 0
+ 657n 0 657.05n {vddl} 661n {vddl} 661.05n 0
+ 1097n 0 1097.05n {vddl} 1101n {vddl} 1101.05n 0)
* width, changed while gated: 100 cycles for W1, 85 for W2, 255 for W3
Vw6 w6_a 0 pwl(0 {vddl} 1050n {vddl} 1050.05n {vddl})
Vw5 w5_a 0 pwl(0 {vddl} 630n {vddl} 630.05n 0 1050n 0 1050.05n {vddl})
Vw4 w4_a 0 pwl(0 0 630n 0 630.05n {vddl})
Vw2 w2_a 0 pwl(0 {vddl} 630n {vddl} 630.05n {vddl})
Vw0 w0_a 0 pwl(0 0 630n 0 630.05n {vddl})
Vw731 w7_a 0 pwl(0 0 1050n 0 1050.05n {vddl})
Vw3 w3_a 0 pwl(0 0 1050n 0 1050.05n {vddl})
Vw1 w1_a 0 pwl(0 0 1050n 0 1050.05n {vddl})
Vlo lo_a 0 0
* det_l read through a kit buffer
Xdetl det_l_q det_l vddl 0 sg13g2_buf_1
* one threshold at VDDL/2: a band between in_low and in_high would pass X, and 0 -> X -> 1 is
* two posedges in Verilog (the clock would count twice)
.model tobit adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
.model toana dac_bridge out_low=0 out_high={vddl} t_rise=10p t_fall=10p
* (each input of d_cosim gets its own digital node: delay = 0 from eight bridges of lo_a)
Ain [clk_a rst_a trig_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a w7_a w6_a w5_a w4_a w3_a w2_a w1_a w0_a det_l_q]
+ [clk rst_n trig d7 d6 d5 d4 d3 d2 d1 d0 w7 w6 w5 w4 w3 w2 w1 w0 det_q] tobit
Agatectl [clk rst_n trig d7 d6 d5 d4 d3 d2 d1 d0 w7 w6 w5 w4 w3 w2 w1 w0 det_q]
+ [arm_d c7 c6 c5 c4 c3 c2 c1 c0 done] gatectl
.model gatectl d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/rtl/nyaqc_gatectl_cosim.vvp"]
Aout [arm_d c7 c6 c5 c4 c3 c2 c1 c0 done] [arm_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a done_a] toana
* arm drives the channel through a kit buffer on VDDL
Xarm arm arm_a vddl 0 sg13g2_buf_1
Bcount count 0 V = (V(c7_a)*128 + V(c6_a)*64 + V(c5_a)*32 + V(c4_a)*16 + V(c3_a)*8 + V(c2_a)*4
+ + V(c1_a)*2 + V(c0_a)) / {vddl}

.control
save v(anode) v(im) v(det_l) v(arm) v(count) v(done_a)
* tran's fourth argument caps ngspice's step at 100 ps rather than the 50 ps print step: the
* edges are stepped by the truncation error either way. A 200 ps cap ran the retrigger bench at
* ss_hot in a quarter of the time, its figures within 26 ps and 0.002 pC (2026-12-24); 100 ps
* stays nearer the 50 ps run.
tran 50p 2200n 0 100p
set wr_singlescale
wrdata channel.dat v(anode) v(im) v(det_l) v(arm) v(count)
.endc
.end
