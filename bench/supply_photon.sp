* supply_photon: the photon part of the supply bench (rows noise_dead_shift, noise_photon_counts).
* The channel under the same supply noise as bench/supply_dark.sp (100 mV peak-to-peak, 100 MHz
* square wave with 1 ns edges on the 1.2 V supply, 1 nH + 0.5 Ohm in each ground return, kit cells
* switching at 250 MHz on VDDL/VSSL beside it; DR9). The clean copy of the channel, on ideal
* supplies, with the same photons, is bench/supply_clean.sp (a run of its own since 2026-12-25:
* in this deck it was stepped at the noisy copy's ~10 ps and doubled each step's work; see
* docs/failures.md, CI time); each dead time here is taken against the clean copy's there.
* Schedule (clock edges every 4 ns from 0, delay 0: arm rises at the trig's edge): one window of
* 108 cycles, 20 - 452 ns, with eight photons 51.25 ns apart from 40 ns. 51.25 ns is five periods
* of the square wave and 1.25 ns, so the photons meet eight phases of its 10 ns period, 1.25 ns
* apart (0, 1.25, ... 8.75 ns after a rising edge starts). The controller's count is read at
* 466 ns, after done.
.param tclk=4n t_stop=468n
.param vbd=18 vex=2.5 iref=2u sq_pp=0.1 l_gnd=1n r_gnd=0.5
.param c_tog=200f
* 1 nH ground returns ringing under the switching cells set ngspice's step (~10 ps); ngspice's
* default reltol of 1e-3 in place of the project's 1e-4 halves the run (bench/supply_clean.sp
* runs at the same tolerance).
.option reltol=1e-3

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

* ---- supplies ----
Vdd vddh 0 {vdd}
* noisy VDDL: the corner's VDDL plus the square wave; a period starts low and rises at 0, 10 ns ...
Vddl vddl_n sq {vddl}
Vsq sq 0 pulse({-sq_pp/2} {sq_pp/2} 0 1n 1n 4n 10n)
* grounds of the channel: 1 nH + 0.5 Ohm each to the bench ground
Rvss vss_n vss_m {r_gnd}
Lvss vss_m 0 {l_gnd}
Rvssl vssl_n vssl_m {r_gnd}
Lvssl vssl_m 0 {l_gnd}

* ---- SPAD: the photons (bench/supply_clean.sp has the same) ----
Vk k 0 {vbd + vex}
Vph ph 0 pwl(0 0
+ 40n 0 40.01n 1 40.06n 1 40.07n 0   91.25n 0 91.26n 1 91.31n 1 91.32n 0
+ 142.5n 0 142.51n 1 142.56n 1 142.57n 0   193.75n 0 193.76n 1 193.81n 1 193.82n 0
+ 245n 0 245.01n 1 245.06n 1 245.07n 0   296.25n 0 296.26n 1 296.31n 1 296.32n 0
+ 347.5n 0 347.51n 1 347.56n 1 347.57n 0   398.75n 0 398.76n 1 398.81n 1 398.82n 0)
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
* delay 0, width 108 = 01101100; each input of d_cosim gets its own digital node
Ain [clk_a rst_a trig_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a hi_a hi_a lo_a hi_a hi_a lo_a lo_a det_l_q]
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
save v(anode) v(im) v(count)
tran 50p 468n
set wr_singlescale
wrdata supply_photon.dat v(anode) v(im) v(count)
.endc
.end
