* stress: the channel through the sequence that stresses its devices most (R5-1); bench/stress.py
* runs this deck and adds, before .endc, the measures of every hv device's terminals.
*   20 ns    arm: the arming reset, with an avalanche set off as the anode falls through 2.0 V
*   80 ns    one photon on the armed channel
*   ~110 ns  its end-of-hold-off reset, with an avalanche set off as the anode falls through 1.0 V
*   170 ns   one photon; 173 ns disarm (arm falls 3 ns after the photon)
*   210 ns   re-arm: the arming reset in the dark, armed to the end (245 ns)
* A photon window's level source Blevel is -10 V outside its window (no photon there).
.param t_arm=20n t_ph1=80n t_ph3=170n t_disarm=173n t_rearm=210n t_stop=245n
.param tw_arm=20n tw_arm_end=26n tw_rst=95n tw_rst_end=135n band=0.2
.param vbd=18 vex=2.5 iref=2u

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

* Supplies: VDDH and VDDL of the corner; separate analog and logic grounds tied at the bench.
Vdd vddh 0 {vdd}
Vddl vddl 0 {vddl}
* SPAD: cathode at VBD + 2.5 V. Photons: 50 ps pulses at t_ph1 and t_ph3, and one while the
* falling anode is within band below the window's level (2.0 V in the arming reset, 1.0 V in
* the end-of-hold-off reset after t_ph1).
Vk k 0 {vbd + vex}
Vph php 0 pwl(0 0 {t_ph1} 0 {t_ph1 + 10p} 1 {t_ph1 + 60p} 1 {t_ph1 + 70p} 0
+ {t_ph3} 0 {t_ph3 + 10p} 1 {t_ph3 + 60p} 1 {t_ph3 + 70p} 0)
Blevel level 0 V = (time > tw_arm && time < tw_arm_end) ? 2.0 : (time > tw_rst && time < tw_rst_end) ? 1.0 : -10
Bph ph 0 V = V(php) + ((V(anode) < V(level)) && (V(anode) > V(level) - band) ? 1 : 0)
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
* The step stays capped at the 5 ps print step: with a 50 ps cap the photon of the arming
* reset (a level on the falling anode) fell between two steps at ff_cold (3 of 4 avalanches,
* 2026-12-24).
tran 5p 245n
set wr_singlescale
* the avalanches and the anode, to check that the sequence happened (four onsets, re-armed)
wrdata stress.dat v(anode) v(im)
* bench/stress.py puts its measures here
.endc
.end
