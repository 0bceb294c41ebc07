* supply_clean: the clean copy of the supply bench's photon deck (row noise_dead_shift).
* The channel on ideal supplies and grounds (no square wave, no ground returns, no switching
* cells) with the same photons, controller inputs, trig and window as bench/supply_photon.sp;
* bench/supply.py takes each photon's dead time in bench/supply_photon.sp less its dead time here.
* The controller's arm is a function of clk, rst, trig, delay and width only (rtl/nyaqc_gatectl.sv),
* so this run's arm is the photon deck's. Until 2026-12-25 this copy ran inside
* bench/supply_photon.sp, stepped at the noisy copy's ~10 ps for all 468 ns (docs/failures.md,
* CI time).
* Schedule as bench/supply_photon.sp: one window of 108 cycles, 20 - 452 ns, with eight photons
* 51.25 ns apart from 40 ns.
.param tclk=4n t_stop=468n
.param vbd=18 vex=2.5 iref=2u
* the photon deck's tolerance, so the two runs' dead times are taken alike
.option reltol=1e-3

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

* ---- ideal supplies ----
Vdd vddh 0 {vdd}
Vddlc vddl_c 0 {vddl}

* ---- SPAD: the photons of bench/supply_photon.sp ----
Vk k 0 {vbd + vex}
Vph ph 0 pwl(0 0
+ 40n 0 40.01n 1 40.06n 1 40.07n 0   91.25n 0 91.26n 1 91.31n 1 91.32n 0
+ 142.5n 0 142.51n 1 142.56n 1 142.57n 0   193.75n 0 193.76n 1 193.81n 1 193.82n 0
+ 245n 0 245.01n 1 245.06n 1 245.07n 0   296.25n 0 296.26n 1 296.31n 1 296.32n 0
+ 347.5n 0 347.51n 1 347.56n 1 347.57n 0   398.75n 0 398.76n 1 398.81n 1 398.82n 0)
Xspadc k anode_c ph im_c spad vbd={vbd}

* ---- the channel (the photon deck's clean copy) ----
Irefc vddh iref_c {iref}
Vcode1 code1 0 0
Vcode0 code0 0 {vdd}
Xchc anode_c iref_c arm_c code1 code0 det_lc vddh 0 vddl_c 0 nyaqc_channel
.nodeset v(xchc.arm_h)=0 v(xchc.xlsup.x)=0 v(xchc.xlsup.xb)={vdd} v(xchc.ho)=0
+ v(xchc.xholdoff.hob)={vdd} v(xchc.xholdoff.rdy)=0 v(xchc.xholdoff.rdyb)={vdd}

* ---- gate controller (d_cosim), as in bench/supply_photon.sp ----
Vclk clk_a 0 pulse(0 {vddl} 0 50p 50p {tclk/2 - 50p} {tclk})
Vrst rst_a 0 pwl(0 0 10n 0 10.05n {vddl})
Vtrig trig_a 0 pwl(0 0 17n 0 17.05n {vddl} 20.95n {vddl} 21n 0)
Vhi hi_a 0 {vddl}
Vlo lo_a 0 0
.model tobit adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
.model toana dac_bridge out_low=0 out_high={vddl} t_rise=10p t_fall=10p
Xdetlc det_lc_q det_lc vddl_c 0 sg13g2_buf_1
* delay 0, width 108 = 01101100
Ain [clk_a rst_a trig_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a lo_a hi_a hi_a lo_a hi_a hi_a lo_a lo_a det_lc_q]
+ [clk rst_n trig d7 d6 d5 d4 d3 d2 d1 d0 w7 w6 w5 w4 w3 w2 w1 w0 det_q] tobit
Agatectl [clk rst_n trig d7 d6 d5 d4 d3 d2 d1 d0 w7 w6 w5 w4 w3 w2 w1 w0 det_q]
+ [arm_d c7 c6 c5 c4 c3 c2 c1 c0 done] gatectl
.model gatectl d_cosim simulation="ivlng" delay=1p sim_args=["$ROOT/build/rtl/nyaqc_gatectl_cosim.vvp"]
Aout [arm_d c7 c6 c5 c4 c3 c2 c1 c0] [arm_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a] toana
Xarmc arm_c arm_a vddl_c 0 sg13g2_buf_1

.control
save v(anode_c) v(im_c)
* a 10 ps step cap, the photon deck's own step under the ringing. Two runs share no time points:
* against the clean copy inside the old two-copy photon deck, this run's dead times moved
* -22..+2 ps with the cap (48,464 points, 223 s) and -4..+12 ps on the free step (12,122 points,
* 94 s) (ss_hot, 2026-12-25; docs/failures.md, CI time); the row's limit is 1 ns
tran 50p 468n 0 10p
set wr_singlescale
wrdata supply_clean.dat v(anode_c) v(im_c)
.endc
.end
