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
* second photon: a window from 5 ns to 45 ns after each first photon (after the quench, before
* the second event's own reset) and a 0.4 V band below each pair's anode level. 0.2 V missed
* pair 2 at ss_hot once the reset was break-before-make (R5-2): with the quench PMOS off, the
* switch pulls the anode down faster than one step crossed the band (signoff sim -j 1
* signoff/nyaqc.toml retrigger --corner ss_hot --samples 0, 2026-12-24).
.param w_on=5n w_off=45n band=0.4
* arming photon: a window from 1 ns before to 5 ns after arm rises, and the anode below 1.5 V
* (no lower edge: at the fast corners the anode falls through a 0.2 V band within one step)
.param arm_level=1.5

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

* arming case: one photon as the anode falls through arm_level in the arming reset
Vwarm warm 0 pwl(0 0 {t_arm - 1n} 0 {t_arm - 0.99n} 1 {t_arm + 5n} 1 {t_arm + 5.01n} 0)
Bph0 ph0 0 V = (V(warm) > 0.5) && (V(anode) < {arm_level}) ? 1 : 0
* first photons of the pairs: 50 ps pulses every 200 ns from t1
Vph1 ph1 0 pulse(0 1 {t1} 10p 10p 50p {pair})
* second photons: pair k's window, and its anode level 2.0 - 0.5 k V
Vwin win 0 pulse(0 1 {t1 + w_on} 10p 10p {w_off - w_on} {pair})
Blevel level 0 V = 2.0 - 0.5 * floor((time - t1 + 10n) / pair)
Bph2 ph2 0 V = (V(win) > 0.5) && (V(anode) < V(level)) && (V(anode) > V(level) - band) ? 1 : 0
Bph ph 0 V = max(max(V(ph0), V(ph1)), V(ph2))
Xspad k anode ph im spad vbd={vbd}

Xch anode iref arm code1 code0 det_l vddh 0 vddl 0 nyaqc_channel
* power-up state as a start for the operating point
.include powerup.inc

.control
save v(anode) v(im) v(det_l)
* The step stays capped at the 50 ps print step: the second photons are windows on the falling
* anode, which a larger step can cross in one (core_blk lost one so with a 50 ps cap, 2026-12-24).
tran 50p 900n
set wr_singlescale
wrdata retrigger.dat v(anode) v(im) v(det_l)
.endc
.end
