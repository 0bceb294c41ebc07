* codes: the channel at each hold-off code (DR6, R4-3), apart from `event` (which stays code 01).
* One transient run per code (00, 01, 10, 11); the code is set before the run, so it never
* changes while armed. Each run: gated to t_arm, armed, a first photon at t_ph1 (the first event
* after arming) and a second at t_ph2 (after the first has re-armed at every code: code 11 is
* ~50 ns, +15% 57.5 ns). bench/codes_post.py takes each run's dead times with the product's
* tools/deadtime.py and prints dead_cXX_first_ns and dead_cXX_second_ns.
.param t_arm=20n t_ph1=60n t_ph2=150n t_stop=220n
.param vbd=18 vex=2.5 iref=2u
* the code of a run, 0 or 1 a bit (set by alterparam in .control)
.param c1=0 c0=1

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

Vdd vddh 0 {vdd}
Vddl vddl 0 {vddl}
Vk k 0 {vbd + vex}
Vph ph 0 pwl(0 0 {t_ph1} 0 {t_ph1 + 10p} 1 {t_ph1 + 60p} 1 {t_ph1 + 70p} 0
+ {t_ph2} 0 {t_ph2 + 10p} 1 {t_ph2 + 60p} 1 {t_ph2 + 70p} 0)
Xspad k anode ph im spad vbd={vbd}
Iref vddh iref {iref}
* the hold-off code, static VDDH levels
Vcode1 code1 0 {c1 * vdd}
Vcode0 code0 0 {c0 * vdd}
Varm arm_src 0 pwl(0 0 {t_arm} 0 {t_arm + 0.1n} {vddl})
Xarm arm arm_src vddl 0 sg13g2_buf_1
Xdetl det_l_q det_l vddl 0 sg13g2_buf_1

Xch anode iref arm code1 code0 det_l vddh 0 vddl 0 nyaqc_channel
* power-up state as a start for the operating point
.include powerup.inc

.control
save v(anode)
* tran's fourth argument caps ngspice's step at 100 ps rather than the 50 ps print step: the
* edges are stepped by the truncation error either way. A 200 ps cap ran the retrigger bench at
* ss_hot in a quarter of the time, its figures within 26 ps and 0.002 pC (2026-12-24); 100 ps
* stays nearer the 50 ps run.
alterparam c1=0
alterparam c0=0
reset
tran 50p 220n 0 100p
wrdata codes_c00.dat v(anode)
alterparam c1=0
alterparam c0=1
reset
tran 50p 220n 0 100p
wrdata codes_c01.dat v(anode)
alterparam c1=1
alterparam c0=0
reset
tran 50p 220n 0 100p
wrdata codes_c10.dat v(anode)
alterparam c1=1
alterparam c0=1
reset
tran 50p 220n 0 100p
wrdata codes_c11.dat v(anode)
.endc
.end
