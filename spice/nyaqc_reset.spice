* nyaqc_reset: active reset, the hv NMOS anode-to-vss switch and its one-shot (DR2).
*   anode  SPAD anode
*   ho     hold-off, high during hold-off; its fall ends the hold-off
*   arm_h  arm, VDDH level
*   rst    reset one-shot (to nyaqc_quench and the switch)
*   vddh   3.3 V supply, vss ground
* s = arm_h . !ho rises when ho falls (armed) or when arm_h rises (ho is clear while gated);
* rst = s . (c not yet discharged) is a fixed-width pulse on that edge. It is never extended
* by det, and it ends at once if arm_h falls. The width is an RC on rppd (+-10%) and an hv
* NMOS gate capacitor (its oxide moves 4% at the corners, where cap_cmim moves 10%: the
* cmim's RC spread 1.55x from ff_cold to ss_hot, the MOS gate's 1.35x), read by one gate.
* rst width on the extracted core (rppd 28u): 0.612 ns tt, 0.714 ss_hot, 0.548 ff_cold
* (signoff sim -j 1 signoff/core.toml core_blk --corner CORNER --samples 0), 0.643 ss_cold,
* 0.598 ff_hot (the same through signoff/nyaqc.toml), 2026-12-24.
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
* Delay RC: rppd 260 Ohm/sq, 0.5u x 28u (~14.5 kOhm; on the extracted core 27u gave rst
* 0.533 ns at ff_cold, 28u 0.548 ns: margin on the 0.5 ns floor, R3-8); an hv NMOS gate
* 3u x 1u (~14 fF in inversion, c > 1 V over the whole discharge) plus the threshold gate and
* the drawn c (~5 fF each): tau ~0.3 ns.
XRd sb c vss rppd w=0.5u l=28u
XCd vss c vss vss sg13_hv_nmos w=3u l=1u
* Threshold cx = !c, NMOS-heavy so it trips low on the falling c: RC ln(VDDH/V_trip) shrinks
* at ss (2.97 V, higher Vtn) and grows at ff, against R x C moving the other way.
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
* rst driver: the switch gate (~40 fF) and the quench logic (~50 fF), rising in ~0.1 ns. The
* pull-down is only 4u: rst falls in ~0.25 ns, slowly against the switch's R_on C_A (~50 ps),
* so the switch's channel charge drains to vss while it turns off instead of kicking the anode
* below ground (R3-4; 8u: -0.10 V at ss_hot).
XMdn rst rstb vss vss sg13_hv_nmos w=4u l=0.45u
XMdp rst rstb vddh vddh sg13_hv_pmos w=24u l=0.4u ng=4
* Reset switch: R_on ~140 Ohm at ss_hot (2.25 kOhm um) keeps the anode at 2.5 V x 0.14/5.1 =
* 0.07 V while an avalanche fights it, and pulls C_A ~ 350 fF to 0.125 V in ~0.33 ns at ss_hot
* (fall_ns, the PMOS letting go included; rst width >= 2x that). 16u rather than 20u: an
* avalanche in the reset sits higher on the anode (less charge to quench it, R3-1) and the
* smaller channel kicks the anode less when it turns off (R3-4).
XMrst anode rst vss vss sg13_hv_nmos w=16u l=0.45u ng=4
.ends nyaqc_reset
