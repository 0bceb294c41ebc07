* supply_dark: one dark block of the supply bench (rows noise_false_counts, noise_dark_armed).
* The channel under a 100 mV peak-to-peak, 100 MHz square wave (1 ns edges) on the 1.2 V supply,
* with 1 nH + 0.5 Ohm in each ground return and kit cells switching at 250 MHz on VDDL/VSSL
* beside it (DR9). No photon: any det_l edge or count is false.
* Schedule (clock edges every 4 ns from 0, delay 0: arm rises at the trig's edge): one block of
* 324 ns from power-up. One window of 64 cycles (256 ns) opens 20 ns into it; done at 288 ns, the
* count read at 317 ns. bench/supply.py runs eight copies of this deck at once, block b = 0..7
* with the square wave's part of block b (subcircuit supply_sq<b> of bench/supply_noise.inc,
* written by bench/gen_supply_noise.py; this deck as committed is block 0): the wave's phase
* moves 2.75 ns a block, so the eight window starts meet eight phases of the 10 ns period, 1.25 ns
* apart, and 8 x 256 ns = 2.048 us armed in the dark (R3-5; the row asks for 2 us). The eight
* blocks were one 2.59 us deck until 2026-12-25: under the ground returns' ringing ngspice steps
* at ~10 ps throughout, and one run took 2,600-3,100 s a corner in CI (docs/failures.md, CI time).
* The clean copy of the channel, which the dead-time shift needs, is in bench/supply_photon.sp
* only: here it would double each step's work and measure nothing.
.param tclk=4n block=324n t_stop=324n
.param vbd=18 vex=2.5 iref=2u sq_pp=0.1 l_gnd=1n r_gnd=0.5
.param c_tog=200f
* 1 nH ground returns ringing under the switching cells set ngspice's step (~10 ps); ngspice's
* default reltol of 1e-3 in place of the project's 1e-4 halves the run.
.option reltol=1e-3

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

* ---- supplies ----
Vdd vddh 0 {vdd}
* noisy VDDL: the corner's VDDL plus the square wave (generated PWL, block b's part of it)
Vddl vddl_n sq {vddl}
.include supply_noise.inc
Xsq sq supply_sq0
* grounds of the channel: 1 nH + 0.5 Ohm each to the bench ground
Rvss vss_n vss_m {r_gnd}
Lvss vss_m 0 {l_gnd}
Rvssl vssl_n vssl_m {r_gnd}
Lvssl vssl_m 0 {l_gnd}

* ---- SPAD, dark ----
Vk k 0 {vbd + vex}
Vph ph 0 0
Xspad k anode ph im spad vbd={vbd}

* ---- the channel ----
Iref vddh iref {iref}
Vcode1 code1 0 0
Vcode0 code0 0 {vdd}
Xch anode iref arm code1 code0 det_l vddh vss_n vddl_n vssl_n nyaqc_channel
.include powerup.inc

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
* trig at clock edge 5 (20 ns): high from 1 ns before to 1 ns after
Vtrig trig_a 0 pwl(0 0 17n 0 17.05n {vddl} 20.95n {vddl} 21n 0)
Vhi hi_a 0 {vddl}
Vlo lo_a 0 0
* one threshold at VDDL/2: a band between in_low and in_high would pass X, and 0 -> X -> 1 is
* two posedges in Verilog (the clock would count twice)
.model tobit adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
.model toana dac_bridge out_low=0 out_high={vddl} t_rise=10p t_fall=10p
* det_l through a kit buffer on the noisy VDDL
Xdetl det_l_q det_l vddl_n vssl_n sg13g2_buf_1
* delay 0, width 64 = 01000000; each input of d_cosim gets its own digital node
Ain [clk_a rst_a trig_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a hi_a lo_a lo_a lo_a lo_a lo_a lo_a det_l_q]
+ [clk rst_n trig d7 d6 d5 d4 d3 d2 d1 d0 w7 w6 w5 w4 w3 w2 w1 w0 det_q] tobit
Agatectl [clk rst_n trig d7 d6 d5 d4 d3 d2 d1 d0 w7 w6 w5 w4 w3 w2 w1 w0 det_q]
+ [arm_d c7 c6 c5 c4 c3 c2 c1 c0 done] gatectl
.model gatectl d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/rtl/nyaqc_gatectl_cosim.vvp"]
Aout [arm_d c7 c6 c5 c4 c3 c2 c1 c0] [arm_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a] toana
* arm through a kit buffer on the noisy VDDL
Xarm arm arm_a vddl_n vssl_n sg13g2_buf_1
Bcount count 0 V = (V(c7_a)*128 + V(c6_a)*64 + V(c5_a)*32 + V(c4_a)*16 + V(c3_a)*8 + V(c2_a)*4
+ + V(c1_a)*2 + V(c0_a)) / {vddl}

.control
save v(anode) v(det_l) v(vssl_n) v(count)
tran 50p 324n
set wr_singlescale
wrdata supply_dark.dat v(anode) v(det_l) v(vssl_n) v(count)
.endc
.end
