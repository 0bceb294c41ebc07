* powerup_wait: the dead time of the first photon after power-up, armed at the datasheet's wait.
* The supplies ramp from 0 V in 10 ns and iref rises with VDDH, as an on-chip reference would;
* arm stays low for t_wait = 10 us after VDDH and iref are up (the datasheet's least wait after
* power-up: Operation table, iref pin), then rises; one photon follows the arming reset. The
* hold-off mirror's gate vbm starts at 0 V: iref's 2 uA charges it and its capacitor (~2 pF)
* through XRiso, so a photon armed sooner has a longer dead time (outside the specification's
* band at 4 us and less, at ss_cold).
* Row powerup_wait_dead_time: that photon's dead time, bench/powerup_wait_post.py (onset where the
* SPAD current rises through 100 uA, re-arm by the product's dead-time code's band).
.param t_ramp=10n t_wait=10u
.param t_arm={t_ramp + t_wait} t_photon={t_ramp + t_wait + 40n} t_stop={t_ramp + t_wait + 110n}
.param vbd=18 vex=2.5 iref=2u

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

* ---- supplies from 0 V, iref with VDDH ----
Vdd vddh 0 pwl(0 0 {t_ramp} {vdd})
Vddl vddl 0 pwl(0 0 {t_ramp} {vddl})
* iref rises with VDDH over the same 10 ns (a current source from VDDH, like the other benches')
Iref vddh iref pwl(0 0 {t_ramp} {iref})

* ---- SPAD: one 50 ps photon after the arming reset ----
Vk k 0 {vbd + vex}
Vph ph 0 pwl(0 0 {t_photon} 0 {t_photon + 10p} 1 {t_photon + 60p} 1 {t_photon + 70p} 0)
Xspad k anode ph im spad vbd={vbd}

* ---- the channel at code 01, arm through a kit buffer on VDDL, det_l into one ----
Vcode1 code1 0 0
Varm arm_src 0 pwl(0 0 {t_arm} 0 {t_arm + 0.1n} 1)
Barm arm_in 0 V = V(arm_src) * V(vddl)
Xarm arm arm_in vddl 0 sg13g2_buf_1
Xch anode iref arm code1 vddh det_l vddh 0 vddl 0 nyaqc_channel
Xdetl det_l_q det_l vddl 0 sg13g2_buf_1

* steps of at most 1 ns while the channel waits gated; the truncation error takes the photon's
* edges. With 5 ns steps ngspice stopped ("timestep too small", node iref) in the hold-off at
* some waits; 1 ns ran every corner (~35 s of one core a corner, 2026-12-25).
.tran 1n {t_stop} 0 1n

.control
save v(anode) v(im)
run
set wr_singlescale
wrdata powerup_wait.dat v(anode) v(im)
.endc
.end
