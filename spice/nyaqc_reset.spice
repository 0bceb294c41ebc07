* nyaqc_reset: active reset, the hv NMOS anode-to-vss switch and its one-shot (DR2), break-
* before-make against the quench PMOS (R5-2).
*   anode  SPAD anode
*   ho     hold-off, high during hold-off; its fall ends the hold-off
*   arm_h  arm, VDDH level
*   qg     the quench PMOS's gate (from nyaqc_quench): high = the PMOS is off
*   rel    release, to nyaqc_quench: high from the reset's start to its end; it turns the quench
*          PMOS off and masks ev (the quench's "reset" input)
*   rst    the reset switch's gate (labelled for the benches)
*   vddh   3.3 V supply, vss ground
* s = arm_h . !ho rises when ho falls (armed) or when arm_h rises (ho is clear while gated).
* Order of a reset: s rises -> rel rises -> the quench PMOS lets go (qg rises) -> the one-shot
* starts (mb falls, c discharges) and rst turns the switch on -> c falls below the threshold (cx
* rises) -> rst and rel fall together. The switch so never closes while the PMOS is on: the
* one-shot is started by qg itself, not by a delay that must outlast the release. The first core
* gave rst and the release at once: qg was still low for 0.73 ns while rst was high, with a
* 10.6 mA VDDH peak a reset at ff_cold (core_blk overlap_ns, ivddh_peak_ho_ma, 2026-12-24).
* mb = !(s . (qg . rel + ck)) latches: once c has discharged (ck high) it holds mb low while s
* is high, so an avalanche in the reset's end (qg falls again) does not restart the one-shot. rst is
* never extended by det, and everything ends at once if arm_h falls. The width is an RC on rppd
* (+-10%) and an hv NMOS gate capacitor (its oxide moves 4% at the corners, where cap_cmim moves
* 10%), read by one gate.
* On the extracted core (run 12, a CI run of b8f8f64: core_blk at the five corners, 2026-12-24):
* overlap 0 ns at every corner; rst 0.522 ns ff_cold .. 0.717 ns ss_hot; det falls >= 0.171 ns
* before rst ends at ss_hot; VDDH peak of an end-of-hold-off reset 3.98 mA tt, 2.26 mA ss_hot,
* 6.36 mA ff_cold (10.6 mA with the crowbar); reset_ns 1.74 ns at ss_hot (2.22 ns with the
* first cut's four-gate release).
.subckt nyaqc_reset anode ho arm_h qg rel rst vddh vss
* The logic is off the quench loop's path (it sets only when a reset starts, and the reset time
* has 2 ns of room at ss_hot): hv devices at the kit's rated lengths (0.6 um NMOS, 0.5 um PMOS),
* widths x1.33 over the first cut's at 0.45/0.4 um to keep their drive.
* arm_hb = !arm_h. The arming path (arm_h -> arm_hb -> s -> relb -> rel -> mb -> pw -> rstb ->
* rst) sets how soon after arm the SPAD is armed: a photon one clock cycle (4 ns) after arm must
* find it so (DR4, channel bench); so s's NOR and its input are sized up with the NAND on s.
XMabn arm_hb arm_h vss vss sg13_hv_nmos w=1u l=0.6u
XMabp arm_hb arm_h vddh vddh sg13_hv_pmos w=2u l=0.5u
* s = NOR(ho, arm_hb)
XMs1n s ho vss vss sg13_hv_nmos w=1.3u l=0.6u
XMs2n s arm_hb vss vss sg13_hv_nmos w=1.3u l=0.6u
* ho's PMOS on VDDH, arm_hb's next to s: ns1 floats only while ho is high, and arm_hb rising
* (disarm in hold-off) then kicks it up from s's level, not from VDDH (with arm_hb on VDDH ns1
* rose to 3.98 V at ff_cold, XMs2p |Vds| 3.98 V; stress bench, 2026-12-24); ns1 also waits at
* VDDH for the arming edge.
XMs1p ns1 ho vddh vddh sg13_hv_pmos w=6u l=0.5u
XMs2p s arm_hb ns1 vddh sg13_hv_pmos w=6u l=0.5u
* Release: relb = NAND(s, ckb), rel = !relb: rel is high from s rising until the one-shot has
* run out (ck rises), and drives the quench's release pair and its mask (~60 fF of gates). The
* first cut took s -> sb -> pl = NOR(sb, ck) -> relb -> rel, four gates where this has two:
* with them the arming reset brought the anode to 2.0 V 3.42 ns after arm at ss_hot, this
* ~0.45 ns sooner (a scratch copy of the channel bench
* at ss_hot, 2026-12-24). ck -> ckb -> relb -> rel ends rel in three gates, as before.
XMkbn ckb ck vss vss sg13_hv_nmos w=1.3u l=0.6u
XMkbp ckb ck vddh vddh sg13_hv_pmos w=2.6u l=0.5u
* s's NMOS on vss: relb's rise at the reset's end (ckb falling) then reaches s through
* XMr1p's overlap only, not through an on channel (s rose to 3.89 V at ff_cold with s's NMOS
* next to relb; stress bench, 2026-12-24).
XMr2n relb ckb nr1 vss sg13_hv_nmos w=5.2u l=0.6u ng=2
XMr1n nr1 s vss vss sg13_hv_nmos w=5.2u l=0.6u ng=2
XMr1p relb s vddh vddh sg13_hv_pmos w=5.3u l=0.5u
XMr2p relb ckb vddh vddh sg13_hv_pmos w=5.3u l=0.5u
XMdn rel relb vss vss sg13_hv_nmos w=4u l=0.45u
XMdp rel relb vddh vddh sg13_hv_pmos w=16u l=0.4u ng=4
* One-shot start, mb = !(s . (qg . rel + ck)): falls once rel is up and the quench PMOS's gate
* has followed it (the qg NMOS trips near mid-rail, and the three gates after it give qg ~0.3 ns
* more to reach VDDH before rst rises), then ck holds it low for the rest of s. rel is in it for
* the arming reset, where arm_h itself lets the PMOS go ~1 ns before rel rises: without it the
* one-shot ran before rel and the quench's armed latch had only 0.66 ns of rel to set in, and did
* not at ss_hot (no event after arming; a scratch copy of core_blk at ss_hot, 2026-12-24). It
* drives the delay RC: the pull-down pair 8u, as its on-resistance adds to Rd. The pull-up
* devices on qg, rel and ck only hold mb up while a reset starts (s's PMOS charges it in
* hold-off), so they are small: at 5.3u their Cgd kicked mb 0.39 V over VDDH as qg rose
* (ff_cold, a scratch copy of core_blk, 2026-12-24).
XMm1n mb s nm vss sg13_hv_nmos w=8u l=0.6u ng=2
* qg's NMOS on vss, rel's above it: qg falls fast (an avalanche in a reset, rel low) and its
* channel's charge then goes to vss and the isolated nq, not into nm and mb (with qg's NMOS
* in the middle nm fell to -0.41 V and mb to -0.40 V at ff_cold, XMm1p |Vds| 4.03 V; stress
* bench, 2026-12-24). rel is the last input of the arming reset, so it sits nearer mb.
XMm4n nm rel nq vss sg13_hv_nmos w=8u l=0.6u ng=2
XMm2n nq qg vss vss sg13_hv_nmos w=8u l=0.6u ng=2
XMm3n nm ck vss vss sg13_hv_nmos w=2u l=0.6u
XMm1p mb s vddh vddh sg13_hv_pmos w=2.6u l=0.5u
XMm2p mb qg nm2 vddh sg13_hv_pmos w=1u l=0.5u
XMm4p mb rel nm2 vddh sg13_hv_pmos w=1u l=0.5u
XMm3p nm2 ck vddh vddh sg13_hv_pmos w=1u l=0.5u
* Delay RC: rppd 260 Ohm/sq, 0.5u x 14u (~7.3 kOhm); an hv NMOS gate 3u x 1u (~14 fF in
* inversion, c > 1 V over the whole discharge), the two threshold gates and the drawn c and mb
* (their risers run ~14 um in Metal4). 17u gave rst 0.80 ns at ss_hot, where the charge of an
* avalanche in the reset (core_blk charge2_pc, 0.82 pC) passed 0.8 pC; 14u: 0.715 ns, 0.778 pC.
XRd mb c vss rppd w=0.5u l=14u
XCd vss c vss vss sg13_hv_nmos w=3u l=1u
* Thresholds on c, NMOS-heavy so they trip low on the falling c: RC ln(VDDH/V_trip) shrinks at
* ss (2.97 V, higher Vtn) and grows at ff, against R x C moving the other way. Two of them, so
* that the one that ends the switch's pulse is lightly loaded: one 4u pair with the latch and
* both pulses on it (~25 fF of gates) spread the width 0.61-0.88 ns over the corners, its slow
* rise at ss_hot most of that (core_blk, signoff sim -j 1 signoff/core.toml core_blk,
* 2026-12-24). cx = !c ends the switch's pulse; ck = !c ends the release and latches mb.
XMcn cx c vss vss sg13_hv_nmos w=2u l=0.6u
XMcp cx c vddh vddh sg13_hv_pmos w=2u l=0.5u
XMkn ck c vss vss sg13_hv_nmos w=2u l=0.6u
XMkp ck c vddh vddh sg13_hv_pmos w=2u l=0.5u
* Switch pulse: pw = NOR(mb, cx), high from mb falling until c has fallen below the threshold;
* rstb = !pw.
XMw1n pw mb vss vss sg13_hv_nmos w=2.6u l=0.6u
XMw2n pw cx vss vss sg13_hv_nmos w=2.6u l=0.6u
XMw1p nw1 cx vddh vddh sg13_hv_pmos w=5.3u l=0.5u
XMw2p pw mb nw1 vddh sg13_hv_pmos w=5.3u l=0.5u
XMwbn rstb pw vss vss sg13_hv_nmos w=2.6u l=0.6u
XMwbp rstb pw vddh vddh sg13_hv_pmos w=5.3u l=0.5u
* rst driver: the switch's gate alone (~35 fF with its wire), rising in ~0.1 ns. The pull-down is
* weak: rst falls in ~0.25 ns, slowly against the switch's R_on C_A (~50 ps), so the switch's
* channel charge drains to vss while it turns off instead of kicking the anode below ground
* (R3-4; with rst also on the quench's gates, 4u gave that fall).
XMrdn rst rstb vss vss sg13_hv_nmos w=2u l=0.45u
XMrdp rst rstb vddh vddh sg13_hv_pmos w=12u l=0.4u ng=2
* Reset switch: R_on ~140 Ohm at ss_hot (2.25 kOhm um) keeps the anode at 2.5 V x 0.14/5.1 =
* 0.07 V while an avalanche fights it, and pulls C_A ~ 350 fF to 0.125 V in ~0.33 ns at ss_hot
* (fall_ns, the PMOS letting go included; rst width >= 2x that). 16u rather than 20u: an
* avalanche in the reset sits higher on the anode (less charge to quench it, R3-1) and the
* smaller channel kicks the anode less when it turns off (R3-4).
XMrst anode rst vss vss sg13_hv_nmos w=16u l=0.45u ng=4
.ends nyaqc_reset
