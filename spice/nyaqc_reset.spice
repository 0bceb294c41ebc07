* nyaqc_reset: active reset, the hv NMOS anode-to-vss switch and its one-shot (DR2).
*   anode  SPAD anode
*   ho     hold-off, high during hold-off; its fall ends the hold-off
*   arm_h  arm, VDDH level
*   rst    reset one-shot (to nyaqc_quench and the switch)
*   vddh   3.3 V supply, vss ground
* s = arm_h . !ho rises when ho falls (armed) or when arm_h rises (ho is clear while gated);
* rst = s . (c not yet discharged) is a fixed-width pulse on that edge. It is never extended
* by det, and it ends at once if arm_h falls. The width is an RC on rppd and cap_cmim (+-10%
* each) read by one gate only: 0.62 ns at tt, 0.75 ns ss_hot, 0.52 ns ff_cold (0.70 ss_cold,
* 0.58 ff_hot in the block test); a gate chain alone moves +45%/-25% over the same corners.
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
* Delay RC: rppd 260 Ohm/sq, 0.5u x 40u (~21 kOhm); cap_cmim 3u x 3u (13.5 fF) plus the
* threshold gate (~5 fF): tau ~0.4 ns, tripped at ~1/3 of VDDH.
XRd sb c vss rppd w=0.5u l=40u
XCd c vss cap_cmim w=3u l=3u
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
* rst driver: the switch gate (~50 fF) and the quench logic (~30 fF), rising in ~0.1 ns.
XMdn rst rstb vss vss sg13_hv_nmos w=8u l=0.45u ng=2
XMdp rst rstb vddh vddh sg13_hv_pmos w=24u l=0.4u ng=4
* Reset switch: R_on ~115 Ohm at ss_hot (<= 0.3 kOhm; 1.4 kOhm um at tt, 2.25 kOhm um ss_hot)
* keeps the anode at 2.5 V x 0.12/5.1 = 0.06 V while an avalanche fights it, and pulls
* C_A ~ 280 fF to 0.125 V in 3.3 R_on C_A ~ 0.1 ns. 20u rather than 10u: it wins the ~0.25 ns
* in which the quench PMOS is still letting go, so det falls well inside the pulse at ss_hot.
XMrst anode rst vss vss sg13_hv_nmos w=20u l=0.45u ng=8
.ends nyaqc_reset
