* powerup: the supplies come up in each order with arm low, then the channel is armed (R3-8).
* Two copies of the channel in one deck, each with its own supplies and SPAD, no photon:
*   copy a  VDDH first: VDDH ramps 0 -> vdd over 0-10 us, then VDDL 0 -> vddl over 10-20 us
*   copy b  VDDL first: VDDL ramps over 0-10 us, then VDDH over 10-20 us
* arm (through a kit buffer on the copy's VDDL) is low to t_arm = 20.5 us, then high.
* Start: the operating point with every supply at 0 V (the ramps' first value); no .nodeset
* (bench/powerup.inc is not included: the latches must find their state as the supplies rise).
* The SPAD's cathode is at VBD + 2.5 V from the start; iref follows its copy's VDDH.
* bench/powerup_post.py reads powerup.dat and prints per copy (VDDH first, then VDDL first):
*   pu_gated        1 if the anode is at VDDH (within 0.2 V) at the end of the ramps (20 us)
*   pu_detl_pulses  det_l rising edges through VDDL/2 before arm
*   pu_armed        1 if the anode is in -0.125..+0.125 V 20 ns after arm rises
*   pu_ungated_us   (no row) time during the ramps with VDDH above 1 V and the anode below VDDH/2
.param t_ramp=10u t_arm=20.5u t_stop=20.6u
.param vbd=18 vex=2.5 iref=2u
* Nodes of latches whose supply is still down float: 1 TOhm from every node to ground gives them
* a DC path. Without it the transient stopped at ff_cold ("timestep too small" at 14.77 us, as
* the lsup latch of copy a flips with VDDL at 0.63 V; signoff sim powerup, 2026-12-24).
.option rshunt=1e12

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

* ---- supplies ----
Vdda vddh_a 0 pwl(0 0 {t_ramp} {vdd})
Vddla vddl_a 0 pwl(0 0 {t_ramp} 0 {2 * t_ramp} {vddl})
Vddb vddh_b 0 pwl(0 0 {t_ramp} 0 {2 * t_ramp} {vdd})
Vddlb vddl_b 0 pwl(0 0 {t_ramp} {vddl})

* ---- SPADs, dark ----
Vk k 0 {vbd + vex}
Vph ph 0 0
Xspada k anode_a ph im_a spad vbd={vbd}
Xspadb k anode_b ph im_b spad vbd={vbd}

* ---- the two channels: code 01 (code0 at the copy's VDDH), 2 uA scaled by VDDH/vdd ----
Birefa vddh_a iref_a I = {iref} * min(max(V(vddh_a) / {vdd}, 0), 1)
Birefb vddh_b iref_b I = {iref} * min(max(V(vddh_b) / {vdd}, 0), 1)
Vcode1 code1 0 0
Varm arm_src 0 pwl(0 0 {t_arm} 0 {t_arm + 0.1n} 1)
Barma arm_in_a 0 V = V(arm_src) * V(vddl_a)
Barmb arm_in_b 0 V = V(arm_src) * V(vddl_b)
Xarma arm_a arm_in_a vddl_a 0 sg13g2_buf_1
Xarmb arm_b arm_in_b vddl_b 0 sg13g2_buf_1
Xcha anode_a iref_a arm_a code1 vddh_a det_l_a vddh_a 0 vddl_a 0 nyaqc_channel
Xchb anode_b iref_b arm_b code1 vddh_b det_l_b vddh_b 0 vddl_b 0 nyaqc_channel
Xdetla det_l_qa det_l_a vddl_a 0 sg13g2_buf_1
Xdetlb det_l_qb det_l_b vddl_b 0 sg13g2_buf_1

.control
save v(anode_a) v(det_l_a) v(vddh_a) v(anode_b) v(det_l_b) v(vddh_b)
* steps of at most 5 ns: a det_l pulse of a few ns is not stepped over
tran 1n 20.6u 0 5n
set wr_singlescale
wrdata powerup.dat v(anode_a) v(det_l_a) v(vddh_a) v(anode_b) v(det_l_b) v(vddh_b)
.endc
.end
