* nyaqc_reset: active reset, the hv NMOS anode-to-vss switch and its one-shot (DR2).
*   anode  SPAD anode
*   ho     hold-off, high during hold-off; its fall ends the hold-off
*   arm_h  arm, VDDH level
*   rst    reset one-shot (to nyaqc_quench and the switch)
*   vddh   3.3 V supply, vss ground
* s = arm_h . !ho rises when ho falls (armed) or when arm_h rises (ho is clear while gated);
* rst = s . (s delayed is still low) is a fixed-width pulse on that edge. It is never extended by det, and
* it ends at once if arm_h falls. The delay is an RC on rppd and cap_cmim (+-10% each) so the
* width moves less over the corners than a gate chain would.
.subckt nyaqc_reset anode ho arm_h rst vddh vss
* arm_hb = !arm_h
XMabn arm_hb arm_h vss vss sg13_hv_nmos w=0.5u l=0.45u
XMabp arm_hb arm_h vddh vddh sg13_hv_pmos w=1u l=0.4u
* s = NOR(ho, arm_hb)
XMs1n s ho vss vss sg13_hv_nmos w=1u l=0.45u
XMs2n s arm_hb vss vss sg13_hv_nmos w=1u l=0.45u
XMs1p ns1 arm_hb vddh vddh sg13_hv_pmos w=4u l=0.4u
XMs2p s ho ns1 vddh sg13_hv_pmos w=4u l=0.4u
* sb = !s starts the delay: c, charged to VDDH while s is low, discharges through Rd when s
* rises. sb also opens the pulse (NOR below), so its own delay is common to both edges.
XMsbn sb s vss vss sg13_hv_nmos w=4u l=0.45u
XMsbp sb s vddh vddh sg13_hv_pmos w=4u l=0.4u
* Delay RC: rppd 260 Ohm/sq, 0.5u x 40u; cap_cmim 3u x 3u at 1.5 fF/um2.
XRd sb c vss rppd w=0.5u l=40u
XCd c vss cap_cmim w=3u l=3u
* Threshold cx = !c, NMOS-heavy so it trips low on the falling c.
XMcn cx c vss vss sg13_hv_nmos w=1u l=0.45u
XMcp cx c vddh vddh sg13_hv_pmos w=1u l=0.4u
* pulse = NOR(sb, cx): high from s rising until c has fallen below the threshold.
XMp1n pl sb vss vss sg13_hv_nmos w=2u l=0.45u
XMp2n pl cx vss vss sg13_hv_nmos w=2u l=0.45u
XMp1p np1 cx vddh vddh sg13_hv_pmos w=4u l=0.4u
XMp2p pl sb np1 vddh sg13_hv_pmos w=4u l=0.4u
* rstb = !pulse, sized for the rst driver (~40 fF).
XMr1n rstb pl vss vss sg13_hv_nmos w=4u l=0.45u
XMr1p rstb pl vddh vddh sg13_hv_pmos w=8u l=0.4u
* rst driver: the switch gate (~25 fF) and the quench logic.
XMdn rst rstb vss vss sg13_hv_nmos w=8u l=0.45u ng=2
XMdp rst rstb vddh vddh sg13_hv_pmos w=24u l=0.4u ng=4
* Reset switch: R_on = 225 Ohm at ss_hot (<= 0.3 kOhm) keeps the anode at 2.5 V x 0.23/5.2
* = 0.11 V, under V_T-, while an avalanche fights it, and pulls C_A ~ 260 fF to 0.125 V in
* 3.3 R_on C_A ~ 0.2 ns.
XMrst anode rst vss vss sg13_hv_nmos w=20u l=0.45u ng=8
.ends nyaqc_reset
