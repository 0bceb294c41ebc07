* stress: the channel through the sequence that stresses its devices most (R5-1); bench/stress.py
* runs this deck and adds, before .endc, the measures of every hv device's terminals.
*   20 ns    arm: the arming reset, with an avalanche set off as the anode falls through 2.0 V
*   80 ns    one photon on the armed channel
*   ~110 ns  its end-of-hold-off reset, with an avalanche set off as the anode falls through 1.0 V
*   170 ns   one photon; 173 ns disarm (arm falls 3 ns after the photon)
*   210 ns   re-arm: the arming reset in the dark, armed to the end (245 ns)
* Each avalanche in a reset is a photon on the anode's falling crossing of a level inside a
* window (bench/photon.sp), which no time step can jump.
.param t_arm=20n t_ph1=80n t_ph3=170n t_disarm=173n t_rearm=210n t_stop=245n
.param tw_arm=20n tw_arm_end=26n tw_rst=95n tw_rst_end=135n
.param vbd=18 vex=2.5 iref=2u

.include spad.sp
.include photon.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

* Supplies: VDDH and VDDL of the corner; separate analog and logic grounds tied at the bench.
Vdd vddh 0 {vdd}
Vddl vddl 0 {vddl}
* SPAD: cathode at VBD + 2.5 V. Photons: 50 ps pulses at t_ph1 and t_ph3, and one as the
* falling anode passes the window's level (2.0 V in the arming reset, 1.0 V in the
* end-of-hold-off reset after t_ph1).
Vk k 0 {vbd + vex}
Vph php 0 pwl(0 0 {t_ph1} 0 {t_ph1 + 10p} 1 {t_ph1 + 60p} 1 {t_ph1 + 70p} 0
+ {t_ph3} 0 {t_ph3 + 10p} 1 {t_ph3 + 60p} 1 {t_ph3 + 70p} 0)
Vwa wa 0 pwl(0 0 {tw_arm} 0 {tw_arm + 10p} 1 {tw_arm_end} 1 {tw_arm_end + 10p} 0)
Vwr wr 0 pwl(0 0 {tw_rst} 0 {tw_rst + 10p} 1 {tw_rst_end} 1 {tw_rst_end + 10p} 0)
Xpha wa anode pha xing lvl=2.0
Xphr wr anode phr xing lvl=1.0
Bph ph 0 V = V(php) + V(pha) + V(phr)
Xspad k anode ph im spad vbd={vbd}
* Bench reference: 2 uA from VDDH into iref.
Iref vddh iref {iref}
* Nominal hold-off code 01, static VDDH levels.
Vcode1 code1 0 0
Vcode0 code0 0 {vdd}
* arm: armed at t_arm, disarmed at t_disarm, re-armed at t_rearm, driven through a kit buffer
* on VDDL; det_l read through a kit buffer.
Varm arm_src 0 pwl(0 0 {t_arm} 0 {t_arm + 0.1n} {vddl} {t_disarm} {vddl} {t_disarm + 0.1n} 0
+ {t_rearm} 0 {t_rearm + 0.1n} {vddl})
Xarm arm arm_src vddl 0 sg13g2_buf_1
Xdetl det_l_q det_l vddl 0 sg13g2_buf_1

Xch anode iref arm code1 code0 det_l vddh 0 vddl 0 nyaqc_channel
* power-up state as a start for the operating point
.include powerup.inc

.control
* bench/stress.py puts its save line here
* tran's fourth argument caps ngspice's step at 200 ps (the 5 ps print step was the cap while
* the photons in the resets were bands on the anode, which a 50 ps step crossed at ff_cold; they
* are latched crossings now, bench/photon.sp). At ff_cold 200 ps took 36 s against 264 s,
* hv_stress_v 3.9304 V against 3.9297 V (signoff sim -j 1 signoff/nyaqc.toml stress --corner
* ff_cold --samples 0, loaded machine, 2026-12-25).
tran 5p 245n 0 200p
set wr_singlescale
* the avalanches and the anode, to check that the sequence happened (four onsets, re-armed)
wrdata stress.dat v(anode) v(im)
* bench/stress.py puts its measures here
.endc
.end
