* nyaqc_holdoff: current-starved hold-off monostable on cap_cmim
*
*   iref   reference input: 2 uA from the bench reference into the diode unit
*   ev     event (VDDH logic): its rising edge starts the hold-off while arm_h = 1
*   arm_h  1 = armed; 0 clears ho, the ramp and both latches (defined power-up)
*   code1 code0  static VDDH-level hold-off code, changed only while gated
*   vbn    the diode's gate: bias of the ballast's gate filter (3u/10u there for 2 uA)
*   ho     hold-off (VDDH logic): rises on ev's edge, falls when the ramp reaches VDDH/2
*
* T_ho = C_ramp * VDDH/2 / (5 * iref): codes 00/01/10/11 give 16/26/36/46 ns at tt. The ramp
* falls from VDDH to the trip of a CMOS inverter (~VDDH/2), so dV is a fixed fraction of VDDH
* and the corners' VDDH and cap_cmim moves cancel (DR7).
*
* The x5 units are off while idle (drain held at 0 V: no current from VDDH) and switched by their
* cascode. Their gate vbm sits behind a resistor from the diode's gate vbn, so it passes vbn's
* mean and nothing else: the mean of vbm equals the mean of vbn, and any charge that a hold-off
* leaves on vbm for its duration moves vbm's idle level by that offset times the share of time in
* hold-off, which grows with the count rate. So nothing may stay on vbm: XMcmp, a MOS
* capacitor switched in antiphase to the cascode, takes up the channel charge the units give off
* as they saturate, XMpd returns md to 0 V as fast as XMcmp lets go at the end, and XCm makes vbm
* stiff against what is left. Whole channel, 6.5 us of photons at a period just above the dead
* time: the dead time drifts by under 0.5 % (bench/drift.py; figures in the README).
.subckt nyaqc_holdoff iref ev arm_h code1 code0 vbn ho vddh vss

* ---- reference and x5 mirror: 3u/10u units (30 um2: sigma(VT) ~1.3 mV, 0.7% of I_ho for
* the 1:5 pair at gm/I = 5/V; the ballast is the same W/L), separate instances so each
* draws its own mismatch. Layout, 3 columns x 4 rows of identical units, centroids on the
* diode: row 3  U D U / row 2  U DI U / row 1  D D D / row 0  D U D  (DI diode, U unit,
* D dummy); units at (0,2) (2,2) (0,3) (2,3) (1,0), diode at (1,2).
* The reference enters at the diode's drain (iref) and vbn leaves from its gate. The strap
* between them is a kit rppd of 1u x 1u (~0.3 kOhm with its heads): vbn draws no DC current
* (it feeds only gates, through the ballast's filter and XRiso to vbm), so it drops
* nothing and the diode is diode-connected as before, and the strap is a device LVS knows.
XRstrap iref vbn vss rppd w=1u l=1u
XMd iref vbn vss vss sg13_hv_nmos w=3u l=10u
XMu1 md vbm vss vss sg13_hv_nmos w=3u l=10u
XMu2 md vbm vss vss sg13_hv_nmos w=3u l=10u
XMu3 md vbm vss vss sg13_hv_nmos w=3u l=10u
XMu4 md vbm vss vss sg13_hv_nmos w=3u l=10u
XMu5 md vbm vss vss sg13_hv_nmos w=3u l=10u
XMdm1 vss vss vss vss sg13_hv_nmos w=3u l=10u
XMdm2 vss vss vss vss sg13_hv_nmos w=3u l=10u
XMdm3 vss vss vss vss sg13_hv_nmos w=3u l=10u
XMdm4 vss vss vss vss sg13_hv_nmos w=3u l=10u
XMdm5 vss vss vss vss sg13_hv_nmos w=3u l=10u
XMdm6 vss vss vss vss sg13_hv_nmos w=3u l=10u
* Gate isolation: rhigh 2 x 56 um (~0.33 MOhm) with vbm's ~1.9 pF is tau ~0.6 us >> 50 ns, so a
* hold-off's kick stays on vbm rather than on vbn (the ballast's bias); no switch, no switch charge.
XRiso vbn vbm vss rhigh w=0.5u l=56u b=1
* vbm to vss: 1.06 pF of cap_cmim over the mirror array doubles vbm's capacitance, halving what
* the antiphase leaves on it (T_ho drift 0.13 -> 0.05 % at tt, 0.80 -> 0.32 % at ss_cold on the
* hold-off's extraction under a 34 ns ev train; docs/failures.md).
XCm vbm vss cap_cmim w=32u l=22u
* Antiphase charge: the units give off ~1/3 of their channel charge (150 um2 / 3 = 50 um2) when
* they saturate; a MOS capacitor whose channel forms at the same moment (c falls to 0) takes it
* up. Same oxide and gate voltage, so it tracks the corners. 5.3 um, not 5, nulls what is left
* on vbm during a hold-off on the drawn block at tt (its wiring from md to vbm adds ~2.6 fF);
* at ss_cold and ff_hot -0.8 and +0.6 mV stay (make drift: the dead time moves -0.15 / +0.49 %).
XMcmp c vbm c vss sg13_hv_nmos w=5.3u l=10u
* Cascode switch: gate at VDDH during hold-off, 0 V idle (mirror off). 1u/1u keeps its gate
* charge small; md sits at ~1.9 V, then follows the ramp below ~2.5 V: the units stay
* saturated (V_DS 1.5-1.9 V against the diode's 0.97 V: +0.5% of I_ho by channel-length
* modulation at L = 10 um, fixed).
XMc ramp cg md vss sg13_hv_nmos w=1u l=1u
* Holds md at 0 V while idle, so the units start every hold-off from the same state; it
* turns off (cgb) before the cascode turns on (cg) and on after it turns off. 2 um: md (5 units'
* drains) falls in ~0.2 ns at the hold-off's end, while XMcmp gives its charge back (0.7 um left
* vbm ~90 mV high for ~1 ns there).
XMpd md cgb vss vss sg13_hv_nmos w=2u l=0.6u
* Ramp precharge to VDDH while ho = 0: 12u recharges 280 fF (code 11) from VDDH/2 to within
* 2 mV in 1.5 ns, so an avalanche at the end of the reset (ev again ~1.5 ns after ho falls,
* DR2) gets a full hold-off. Its gate overlap lifts the ramp 55-85 mV at turn-off, and the
* ramp then gives the units' drain-side channel charge (~0.32 V, ~9.7% of VDDH at every
* corner, so it tracks dV): both are fixed and in the base cap's trim.
* At the rated 0.5 um length the precharge is 15 um (12 um at 0.4 um in the first cut).
XMpre ramp cg vddh vddh sg13_hv_pmos w=15u l=0.5u

* ---- ramp capacitors (cap_cmim 1.5 fF/um2 + 0.04 fF/um): code0 62 fF and code1 122 fF give
* 10 ns a step with the devices' and the wiring's capacitance on the ramp; the base (8 um square,
* ~97 fF) is trimmed on the whole channel's extraction so that the dead time at code 01 is 30 ns
* at tt, its first event (the trims before it: docs/failures.md, Hold-off).
XCb ramp vss cap_cmim w=8u l=8u
XC0 ramp b0 cap_cmim w=6.37u l=6.37u
XC1 ramp b1 cap_cmim w=8.965u l=8.965u
* Code switches, one gate signal each (DR6): code = 1 ties the bottom plate to vss (NMOS,
* 2.7u at the rated 0.6 um: ~1.5 kOhm x 123 fF = 0.2 ns, fast enough for the recharge); code = 0 ties it to the ramp
* (PMOS on, both plates move together, no charge). The off plate stays between VDDH/2 and
* VDDH, so neither the n+ (to p-sub) nor the p+ (to the VDDH well) junction forward-biases.
XMs0n b0 code0 vss vss sg13_hv_nmos w=2.7u l=0.6u
XMs0p b0 code0 ramp vddh sg13_hv_pmos w=0.6u l=0.5u
XMs1n b1 code1 vss vss sg13_hv_nmos w=2.7u l=0.6u
XMs1p b1 code1 ramp vddh sg13_hv_pmos w=0.6u l=0.5u
* The wiring allowances (5 fF on ramp, 10 fF on vbn and vbm) went when the block was drawn
* (issue 11, layout/nyaqc_holdoff.tcl): the extraction carries the wiring, and LVS takes no
* ideal elements.

* ---- threshold: a CMOS inverter trips at VDDH/2 when N and P are balanced (2u/0.5u
* for the hv PMOS's mobility; L = 1 um against short-channel VT shifts): trip/VDDH =
* 0.501 at tt, 0.514 at ss 125 C, 0.489 at ff -40 C (T_ho -2.6%/+2.4%: the largest part of
* the corner spread). Its ~10 fF input is part of the base cap.
XMtn trp ramp vss vss sg13_hv_nmos w=0.5u l=1u
XMtp trp ramp vddh vddh sg13_hv_pmos w=2u l=1u
XMt2n trpn trp vss vss sg13_hv_nmos w=0.7u l=0.6u
XMt2p trpn trp vddh vddh sg13_hv_pmos w=1.3u l=0.5u

* Logic at the rated lengths (issue 10, R5-1): NMOS L = 0.6 um, PMOS L = 0.5 um, widths 1.33x
* and 1.25x the first cut's (0.45 / 0.4 um) to keep each gate's drive; the trip inverter and
* the mirror were already longer.
* ---- ho latch, reset-dominant: hob = !(((ev.rdy) + ho) . arm_h . trpn), ho = !hob.
* ev sets ho only with rdy, which ho itself clears: ho is set by ev's edge, never by its
* level, so ho does not set again when the ramp is reset while ev is still high.
* ev sees 0.7u gates here and a 0.4u/0.8u and 1.3u gate in its inverter.
XMl1 hob ev n0 vss sg13_hv_nmos w=0.7u l=0.6u
* XMl2 (rdy) is 0.7u, not the 2.7u of the stack below it: rdy falls within ~0.1 ns once ho is
* set, while XMl2 is fully on, and the channel charge it gives off kicked n0/n1/hob to -0.29/
* -0.16/-0.21 V with 2.7u (XMl1 |Vgs| 3.92 V at ff_cold). XMl1 (0.7u) limits the set branch
* anyway, so ho's set slows only a little.
XMl2 n0 rdy n1 vss sg13_hv_nmos w=0.7u l=0.6u
XMl3 hob ho n1 vss sg13_hv_nmos w=1.3u l=0.6u
* XMl4 (arm_h) 1.3u, not 2.7u: at a disarm arm_h's fall kicked n1 to -0.18 V (XMl3 |Vgs|
* 3.81 V at ff_cold); the disarm clears ho with no timing hanging on it.
XMl4 n1 arm_h n2 vss sg13_hv_nmos w=1.3u l=0.6u
XMl5 n2 trpn vss vss sg13_hv_nmos w=2.7u l=0.6u
XMl6 p0 ev vddh vddh sg13_hv_pmos w=0.6u l=0.5u
XMl7 p0 rdy vddh vddh sg13_hv_pmos w=1.3u l=0.5u
XMl8 hob ho p0 vddh sg13_hv_pmos w=1.3u l=0.5u
* XMl9 sets hob only on a disarm, where no timing hangs on it: small (0.3u), so that hob rises
* slower and ho is kicked less past VDDH by hob's edge (+0.135 V at ff_cold with 1.3u; stress).
XMl9 hob arm_h vddh vddh sg13_hv_pmos w=0.3u l=0.5u
XMl10 hob trpn vddh vddh sg13_hv_pmos w=1.3u l=0.5u
* ho output: drives the reset block (~10 fF) and this block's three gates
XMon ho hob vss vss sg13_hv_nmos w=1.3u l=0.6u
XMop ho hob vddh vddh sg13_hv_pmos w=2.5u l=0.5u

* ---- edge latch, reset-dominant: rdyb = !((evn + rdy) . cgb . arm_h), rdy = !rdyb.
* rdy is set while ev = 0 and ho = 0 (within ~0.35 ns at ss 125 C, inside the 0.5 ns ev gap
* of an avalanche during reset), and cleared once ho is set (three stages after ho rises,
* while ho's own feedback holds from the moment it rises) or while gated.
* evn's fall (ev rising) is the edge no timing hangs on: XMen is weak (0.4u/0.8u) so evn falls
* in ~0.15 ns, not ~0.08 ns, and its kick through XMr1 onto rdyb at a photon went from -0.27 V
* to -0.09 V at ff_cold (stress); its rise (the ev gap) stays fast through XMep.
XMen evn ev vss vss sg13_hv_nmos w=0.4u l=0.8u
XMep evn ev vddh vddh sg13_hv_pmos w=1.3u l=0.5u
* NMOS stack, the arm_h device next to rdyb and the evn/rdy pair next to vss: a disarm during
* a hold-off (cgb low) left n4, between XMr4 and XMr3, floating at vss, and arm_h's fall kicked
* it 0.35-0.40 V below vss (XMr4 |Vgd| 3.87 V at the re-arm; stress, ff_cold). Next to rdyb the
* floating node sits near VDDH - VT, where a kick down stays inside the rails.
XMr1 n3 evn vss vss sg13_hv_nmos w=1.3u l=0.6u
XMr2 n3 rdy vss vss sg13_hv_nmos w=0.7u l=0.6u
XMr3 n4 cgb n3 vss sg13_hv_nmos w=1.3u l=0.6u
XMr4 rdyb arm_h n4 vss sg13_hv_nmos w=1.3u l=0.6u
* XMr5 (evn) 0.3u: it only holds rdyb high while ev is high after a hold-off (with XMr6), no
* edge hangs on it; with 0.6u evn's rise in the ev gap kicked p2 to VDDH + 0.15 V (XMr6 |Vgs|
* 3.79 V at ff_cold).
XMr5 p2 evn vddh vddh sg13_hv_pmos w=0.3u l=0.5u
XMr6 rdyb rdy p2 vddh sg13_hv_pmos w=0.6u l=0.5u
XMr7 rdyb cgb vddh vddh sg13_hv_pmos w=0.6u l=0.5u
XMr8 rdyb arm_h vddh vddh sg13_hv_pmos w=0.6u l=0.5u
XMrn rdy rdyb vss vss sg13_hv_nmos w=1.3u l=0.6u
XMrp rdy rdyb vddh vddh sg13_hv_pmos w=2.5u l=0.5u

* ---- switch drivers: ho -> cgb (md clamp off) -> cg (cascode on, precharge off) -> c
* (compensation channel formed). cg drives the 12u precharge gate and the cascode; c drives
* the 50 um2 MOS capacitor (~250 fF).
XMgbn cgb ho vss vss sg13_hv_nmos w=0.7u l=0.6u
XMgbp cgb ho vddh vddh sg13_hv_pmos w=1.3u l=0.5u
XMgn cg cgb vss vss sg13_hv_nmos w=2.7u l=0.6u
XMgp cg cgb vddh vddh sg13_hv_pmos w=5u l=0.5u
XMcn c cg vss vss sg13_hv_nmos w=1.3u l=0.6u
XMcp c cg vddh vddh sg13_hv_pmos w=2.5u l=0.5u
.ends nyaqc_holdoff
