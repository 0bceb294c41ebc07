* iq: quiescent current of the channel in the dark, 300 ns armed then 300 ns gated.
* Each state is averaged over its last 200 ns (after the arming reset and the disarm have
* settled). The chip's 2 uA reference is fed from the channel's own VDDH pin, so it counts.
* Row: quiescent_current (iq_ua, the larger of the two states, both supplies together).
.param t_arm=20n t_gate=320n
.param vbd=18 vex=2.5 iref=2u

.include spad.sp
.include ../spice/nyaqc_core.spice
.include ../spice/nyaqc_channel.spice

Vdd vddh 0 {vdd}
Vddl vddl 0 {vddl}
* ammeters in the channel's supply pins
Vmh vddh vddh_ch 0
Vml vddl vddl_ch 0
Vk k 0 {vbd + vex}
Vph ph 0 0
Xspad k anode ph im spad vbd={vbd}
Iref vddh_ch iref {iref}
Vcode1 code1 0 0
Vcode0 code0 0 {vdd}
Varm arm_src 0 pwl(0 0 {t_arm} 0 {t_arm + 0.1n} {vddl} {t_gate} {vddl} {t_gate + 0.1n} 0)
Xarm arm arm_src vddl 0 sg13g2_buf_1

Xch anode iref arm code1 code0 det_l vddh_ch 0 vddl_ch 0 nyaqc_channel
* power-up state as a start for the operating point
.include powerup.inc

.control
save i(vmh) i(vml) v(anode)
tran 100p 620n
* averages over the last 200 ns of each state: armed 120-320 ns, gated 420-620 ns
meas tran ih_armed avg i(vmh) from=120n to=320n
meas tran il_armed avg i(vml) from=120n to=320n
meas tran ih_gated avg i(vmh) from=420n to=620n
meas tran il_gated avg i(vml) from=420n to=620n
let iq_armed_ua = (ih_armed + il_armed) * 1e6
let iq_gated_ua = (ih_gated + il_gated) * 1e6
let iq_ua = iq_armed_ua
if iq_gated_ua > iq_armed_ua
  let iq_ua = iq_gated_ua
end
echo "iq_armed_ua = $&iq_armed_ua"
echo "iq_gated_ua = $&iq_gated_ua"
echo "iq_ua = $&iq_ua"
.endc
.end
