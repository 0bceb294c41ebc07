* nyaqc_channel: one pixel's gated SPAD quench channel (architecture.md, block diagram).
*   anode   SPAD anode (the SPAD's cathode is held at VBD + 2.5 V off chip)
*   iref    2 uA in from the bench (chip) reference
*   arm     gate from the controller, VDDL level
*   code1 code0  hold-off code, static VDDH level, nominal 01, changed only while gated
*   det_l   one pulse per counted avalanche, VDDL level
*   vddh vss    3.3 V supply and analog ground of the sg13_hv devices
*   vddl vssl   1.2 V supply and logic ground (separate return, DR9)
.subckt nyaqc_channel anode iref arm code1 code0 det_l vddh vss vddl vssl
* Front-end core: ballast, sense, quench, reset on one anode strap (drawn as one cell).
Xcore anode vbn ho arm_h ev vddh vss nyaqc_core
* Hold-off monostable: iref mirror, cap_cmim ramp, code caps, ho latch; its vbn biases the ballast.
Xholdoff iref ev arm_h code1 code0 vbn ho vddh vss nyaqc_holdoff
* arm (1.2 V) up to arm_h (3.3 V) for the quench, reset and hold-off.
Xlsup arm arm_h vddl vssl vddh vss nyaqc_lsup
* ev (3.3 V), the one event signal (DR3), down to det_l (1.2 V) for the controller; lsdown
* takes vddh and vss for the hv inverter that makes its full-swing !ev (R3-2).
Xlsdown ev det_l vddl vssl vddh vss nyaqc_lsdown
.ends nyaqc_channel
