* retrigger: an avalanche that starts during the reset (DR2). Four pairs, one per 200 ns: a
* photon at t1 = 60 ns + k 200 ns, and a second photon when the anode, falling in that event's
* reset, passes 2.0, 1.5, 1.0 and 0.5 V (k = 0..3). Each second avalanche must be quenched,
* held off and counted like any other, carry at most 0.8 pC, and leave the channel re-armed.
* Prints (bench/retrigger_post.py, per pair): charge_pc, dead2_ns, counted, rearmed.
.param t_arm=20n t1=60n pair=200n t_stop=860n
.param vbd=18 vex=2.5 iref=2u
* second photon: a window from 5 ns to 45 ns after each first photon (after the quench, before
* the second event's own reset) and a 0.2 V band below each pair's anode level
.param w_on=5n w_off=45n band=0.2

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

Vdd vddh 0 {vdd}
Vddl vddl 0 {vddl}
Vk k 0 {vbd + vex}
Iref vddh iref {iref}
Vcode1 code1 0 0
Vcode0 code0 0 {vdd}
Varm arm_src 0 pwl(0 0 {t_arm} 0 {t_arm + 0.1n} {vddl})
Xarm arm arm_src vddl 0 sg13g2_buf_1
Xdetl det_l_q det_l vddl 0 sg13g2_buf_1

* first photons: 50 ps pulses every 200 ns from t1
Vph1 ph1 0 pulse(0 1 {t1} 10p 10p 50p {pair})
* second photons: pair k's window, and its anode level 2.0 - 0.5 k V
Vwin win 0 pulse(0 1 {t1 + w_on} 10p 10p {w_off - w_on} {pair})
Blevel level 0 V = 2.0 - 0.5 * floor((time - t1 + 10n) / pair)
Bph2 ph2 0 V = (V(win) > 0.5) && (V(anode) < V(level)) && (V(anode) > V(level) - band) ? 1 : 0
Bph ph 0 V = max(V(ph1), V(ph2))
Xspad k anode ph im spad vbd={vbd}

Xch anode iref arm code1 code0 det_l vddh 0 vddl 0 nyaqc_channel
* power-up state as a start for the operating point
.include powerup.inc

.control
save v(anode) v(im) v(det_l)
tran 50p 860n
set wr_singlescale
wrdata retrigger.dat v(anode) v(im) v(det_l)
.endc
.end
