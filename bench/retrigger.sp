* retrigger: avalanches that start during a reset (DR2, R3-1, R3-8). Five cases:
*   arming   the channel arms at 20 ns; a photon when the anode, falling from VDDH in the arming
*            reset, passes 1.5 V (rst still high).
*   pairs    four pairs, one per 200 ns: a photon at t1 = 100 ns + k 200 ns, and a second photon
*            when the anode, falling in that event's end-of-hold-off reset, passes 2.0, 1.5, 1.0
*            and 0.5 V (k = 0..3).
* Each avalanche that starts in a reset must be quenched within the quench delay, carry at most
* 0.8 pC, be counted, and leave the channel re-armed; a pair's second avalanche is held off like
* any other. Prints (bench/retrigger_post.py, per case): charge_pc, quench_ns, miscounted,
* rearmed, and dead2_ns for the pairs.
.param t_arm=20n t1=100n pair=200n t_stop=900n
.param vbd=18 vex=2.5 iref=2u
* second photon: pair k's window, from 5 ns to 45 ns after its first photon (after the quench,
* before the second event's own reset), and in it a photon as the anode falls through the
* pair's level (bench/photon.sp: a latched crossing, which no time step can jump; the 0.4 V band
* this replaced missed pair 2 at ss_hot with 0.2 V once the reset was break-before-make, R5-2).
.param w_on=5n w_off=45n
* arming photon: a window from 1 ns before to 5 ns after arm rises, and a photon as the anode
* falls through 1.5 V in it
.param arm_level=1.5

.include spad.sp
.include photon.sp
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

* arming case: one photon as the anode falls through arm_level in the arming reset
Vwarm warm 0 pwl(0 0 {t_arm - 1n} 0 {t_arm - 0.99n} 1 {t_arm + 5n} 1 {t_arm + 5.01n} 0)
Xph0 warm anode ph0 xing lvl={arm_level}
* first photons of the pairs: 50 ps pulses every 200 ns from t1
Vph1 ph1 0 pulse(0 1 {t1} 10p 10p 50p {pair})
* second photons: pair k's window, and its anode level 2.0 - 0.5 k V
Vwin0 win0 0 pulse(0 1 {t1 + w_on} 10p 10p {w_off - w_on} {t_stop})
Vwin1 win1 0 pulse(0 1 {t1 + pair + w_on} 10p 10p {w_off - w_on} {t_stop})
Vwin2 win2 0 pulse(0 1 {t1 + 2 * pair + w_on} 10p 10p {w_off - w_on} {t_stop})
Vwin3 win3 0 pulse(0 1 {t1 + 3 * pair + w_on} 10p 10p {w_off - w_on} {t_stop})
Xph20 win0 anode ph20 xing lvl=2.0
Xph21 win1 anode ph21 xing lvl=1.5
Xph22 win2 anode ph22 xing lvl=1.0
Xph23 win3 anode ph23 xing lvl=0.5
Bph ph 0 V = max(max(V(ph0), V(ph1)), max(max(V(ph20), V(ph21)), max(V(ph22), V(ph23))))
Xspad k anode ph im spad vbd={vbd}

Xch anode iref arm code1 code0 det_l vddh 0 vddl 0 nyaqc_channel
* power-up state as a start for the operating point
.include powerup.inc

.control
save v(anode) v(im) v(det_l)
* tran's fourth argument caps ngspice's step at 200 ps (the print step, 50 ps, was the cap while
* the photons in the resets were bands on the anode, which a longer step crossed in one; they
* are latched crossings now, bench/photon.sp). 200 ps took 82 s against 135 s at ff_cold with
* figures within 0.011 ns and 0.0007 pC; 500 ps took 61 s, with onsets 0.024 ns off (signoff sim
* -j 1 signoff/nyaqc.toml retrigger --corner ff_cold --samples 0, loaded machine, 2026-12-25).
tran 50p 900n 0 200p
set wr_singlescale
wrdata retrigger.dat v(anode) v(im) v(det_l)
.endc
.end
