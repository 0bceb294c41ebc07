* event: one photon on an armed channel at the nominal hold-off code (01).
* Rows: quench_delay (quench_ns), avalanche_charge (charge_pc) from the measures below;
* dead_time (dead_ns, by the product's tools/deadtime.py), reset_time (reset_ns) and
* anode_undershoot (anode_min_v) from bench/event_post.py, which reads anode.dat and event.dat.
.param t_arm=20n t_photon=60n
.param vbd=18 vex=2.5 iref=2u

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

* Supplies: VDDH and VDDL of the corner; separate analog and logic grounds tied at the bench.
Vdd vddh 0 {vdd}
Vddl vddl 0 {vddl}
* SPAD: cathode at VBD + 2.5 V; a 50 ps photon pulse at t_photon.
Vk k 0 {vbd + vex}
Vph ph 0 pulse(0 1 {t_photon} 10p 10p 50p 1)
Xspad k anode ph im spad vbd={vbd}
* Bench reference: 2 uA from VDDH into iref.
Iref vddh iref {iref}
* Nominal hold-off code 01, static VDDH levels.
Vcode1 code1 0 0
Vcode0 code0 0 {vdd}
* arm: gated until t_arm, driven through a kit buffer on VDDL; det_l read through a kit buffer.
Varm arm_src 0 pwl(0 0 {t_arm} 0 {t_arm + 0.1n} {vddl})
Xarm arm arm_src vddl 0 sg13g2_buf_1
Xdetl det_l_q det_l vddl 0 sg13g2_buf_1

Xch anode iref arm code1 code0 det_l vddh 0 vddl 0 nyaqc_channel
* power-up state as a start for the operating point
.include powerup.inc

.control
save v(anode) v(im) v(xch.ho) v(vddh) v(det_l)
* tran's fourth argument caps ngspice's step at 100 ps rather than the 50 ps print step: the
* edges are stepped by the truncation error either way. A 200 ps cap ran the retrigger bench at
* ss_hot in a quarter of the time, its figures within 26 ps and 0.002 pC (2026-12-24); 100 ps
* stays nearer the 50 ps run.
tran 50p 140n 0 100p
set wr_singlescale
* The measures use the deck's numbers: photon at 60 ns, V_EX = 2.5 V, 5% of it 0.125 V.
* onset: SPAD current above 100 uA (V(im) is in mA); below breakdown: anode above V_EX
meas tran t_onset when v(im)=0.1 rise=1
meas tran t_quenched when v(anode)=2.5 rise=1 td=59n
* charge: V(im) is in mA, so its integral in V s times 1e9 is pC
meas tran q_int integ v(im) from=55n to=140n
let quench_ns = (t_quenched - t_onset) * 1e9
let charge_pc = q_int * 1e9
echo "quench_ns = $&quench_ns"
echo "charge_pc = $&charge_pc"
* the waveforms of the post: the anode alone for the product's dead-time code, and the anode,
* the SPAD current, ho and VDDH for the reset time (end of hold-off, ho falling through VDDH/2,
* to where the anode enters -0.125..+0.125 V and stays) and the anode's least value after each
* reset
wrdata anode.dat v(anode)
wrdata event.dat v(anode) v(im) v(xch.ho) v(vddh)
* det_l at the kit buffer's output, for the datasheet's event waveform (tools/plot_datasheet.py)
wrdata event_detl.dat v(det_l)
.endc
.end
