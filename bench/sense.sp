sense: the anode sense nyaqc_sense alone, a slow triangle on its input (R5-6)
* Prints the Schmitt trigger's thresholds and its input capacitance for the README's budget
* table (plan: V_T+ 0.9-1.2 V, V_T- 0.3-0.6 V, C_in <= 5 fF):
*   vtp_v    input on the rising ramp when det rises through VDDH/2 (V_T+)
*   vtm_v    input on the falling ramp when det falls through VDDH/2 (V_T-)
*   cin_ff   charge drawn from the input source over the rising ramp, 0 to VDDH, divided by
*            VDDH: the gates' capacitance with its Miller part at the switching point, as the
*            anode charges it (the sense is drawn inside the core; this is its schematic, with
*            the kit's junctions and no wiring)
* The ramps take t_ramp each (VDDH / 200 ns, ~16 mV/ns): det's ~0.3 ns delay moves a threshold by
* ~5 mV. det carries the event gate's inputs in nyaqc_quench (~12 fF).
.param t_ramp=200n t_start=5n

Vdd vddh 0 {vdd}
* input: a triangle 0 -> VDDH -> 0
Vin in 0 pwl(0 0 {t_start} 0 {t_start+t_ramp} {vdd} {t_start+2*t_ramp} 0)
.include ../spice/nyaqc_sense.spice
Xsen in det vddh 0 nyaqc_sense
Cdet det 0 12f

.control
save v(in) v(det) i(vin) v(vddh)
* tran's fourth argument caps ngspice's step at 100 ps rather than the 50 ps print step: the
* edges are stepped by the truncation error either way. A 200 ps cap ran the retrigger bench at
* ss_hot in a quarter of the time, its figures within 26 ps and 0.002 pC (2026-12-24); 100 ps
* stays nearer the 50 ps run.
tran 50p 410n 0 100p
let vd = v(vddh)[0]
let half = vd/2
meas tran t_up when v(det)=$&half rise=1
meas tran t_dn when v(det)=$&half fall=1
meas tran vtp_v find v(in) at=$&t_up
meas tran vtm_v find v(in) at=$&t_dn
* charge into the input over the rising ramp (i(vin) flows from + through the source: negative)
meas tran qin integ i(vin) from=5n to=205n
let cin_ff = -qin/vd*1e15
echo "vtp_v = $&vtp_v"
echo "vtm_v = $&vtm_v"
echo "cin_ff = $&cin_ff"
.endc
.end
