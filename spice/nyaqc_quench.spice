* nyaqc_quench: active quench, the hv PMOS from the anode to VDDH, its driver, the armed latch
* and the event gate (DR2, DR3).
*   anode  SPAD anode
*   det    from nyaqc_sense, high while the anode is high
*   rel    release from nyaqc_reset, high for the whole reset (the PMOS off, ev masked)
*   arm_h  arm, VDDH level (0 = gated)
*   ev     the one event signal: ev = det . !rel . armed (to the hold-off and lsdown)
*   qg     the quench PMOS's gate, to nyaqc_reset (its one-shot starts once qg is up: R5-2)
*   vddh   3.3 V supply, vss ground
* Quench PMOS on = ev or not arm_h. Once on it holds itself (PMOS on -> anode high -> det -> ev)
* until rel breaks the loop; an avalanche during the reset shows as ev rising when rel ends (DR2).
* Logic is static CMOS on VDDH: no static current.
.subckt nyaqc_quench anode det rel arm_h ev qg vddh vss
* rstb = !rel: drives the event gate and the latch; its fall is on the path that drops ev.
* The latch and the rstb and ev inverters are off the quench loop's speed path: at the kit's
* rated lengths (0.6/0.5 um, W x4/3 and x5/4), try 3 of docs/failures.md (rated lengths).
XMrbn rstb rel vss vss sg13_hv_nmos w=1.33u l=0.6u
XMrbp rstb rel vddh vddh sg13_hv_pmos w=2.5u l=0.5u
* armed latch (NAND pair): set while rel is high (ev is masked by !rel then, so this is the same
* as set when rel falls), cleared while arm_h = 0 (armedb forced high, armed low once rel is low).
* armed = NAND(rstb, armedb)
XMa1n armed rstb na1 vss sg13_hv_nmos w=0.67u l=0.6u
XMa2n na1 armedb vss vss sg13_hv_nmos w=0.67u l=0.6u
XMa1p armed rstb vddh vddh sg13_hv_pmos w=0.63u l=0.5u
XMa2p armed armedb vddh vddh sg13_hv_pmos w=0.63u l=0.5u
* armedb = NAND(armed, arm_h)
XMb1n armedb armed nb1 vss sg13_hv_nmos w=0.67u l=0.6u
XMb2n nb1 arm_h vss vss sg13_hv_nmos w=0.67u l=0.6u
XMb1p armedb armed vddh vddh sg13_hv_pmos w=0.63u l=0.5u
XMb2p armedb arm_h vddh vddh sg13_hv_pmos w=0.63u l=0.5u
* Event gate evb = NAND3(det, rstb, armed); det on the device next to the output (fastest),
* the series NMOS 3u each for a fast fall into the quench predriver (20u gate on evb).
XMe1n evb det ne1 vss sg13_hv_nmos w=3u l=0.45u
XMe2n ne1 rstb ne2 vss sg13_hv_nmos w=3u l=0.45u
XMe3n ne2 armed vss vss sg13_hv_nmos w=3u l=0.45u
XMe1p evb det vddh vddh sg13_hv_pmos w=1u l=0.4u
XMe2p evb rstb vddh vddh sg13_hv_pmos w=2u l=0.4u
XMe3p evb armed vddh vddh sg13_hv_pmos w=1u l=0.4u
* ev = !evb: drives the hold-off trigger and lsdown (~10 fF).
XMevn ev evb vss vss sg13_hv_nmos w=1.33u l=0.6u
XMevp ev evb vddh vddh sg13_hv_pmos w=2.5u l=0.5u
* Predriver qx = ev or not arm_h, with rel taken directly so that the quench PMOS lets go
* two gates after rel instead of four (the reset's one-shot waits for qg: R5-2):
* qx low when arm_h . (evb + rel); high when !arm_h + (!evb . !rel).
* Release path (qx falling on rel): 16u each, so that the quench PMOS lets go early and the
* switch's one-shot starts soon; det then falls 0.167 ns before rst ends at ss_hot on the extracted core
* (core_blk margin_ns, signoff sim -j 1 signoff/core.toml core_blk --corner ss_hot, R3-3).
XMx1n qx arm_h nx1 vss sg13_hv_nmos w=16u l=0.45u ng=4
XMx2n nx1 evb vss vss sg13_hv_nmos w=4u l=0.45u
XMx3n nx1 rel vss vss sg13_hv_nmos w=16u l=0.45u ng=4
XMx1p qx arm_h vddh vddh sg13_hv_pmos w=4u l=0.4u
* Turn-on path (qx rising): two series PMOS, 20u each (8u took 0.41 ns at ss_hot with the
* design allowances, the slowest step of the quench loop in the first cut). The evb gate sits
* at vddh, the rel gate at qx: with evb's device on qx, its Cgd kicked evb 0.83 V below vss
* when qx fell in the reset (ff_cold); from nx2, which stays at vddh then, 0.07 V, with the
* same quench and charge figures (core_blk evb_under_v, signoff sim -j 1 signoff/core.toml
* core_blk --corner ff_cold --samples 0, 2026-12-24).
XMx3p nx2 evb vddh vddh sg13_hv_pmos w=20u l=0.4u ng=4
XMx2p qx rel nx2 vddh sg13_hv_pmos w=20u l=0.4u ng=4
* Final driver qg = !qx on the quench PMOS gate (~35 fF): NMOS 6u pulls it down (turn-on, the
* critical edge), PMOS 16u turns it off after rel. Both are sized down with the quench PMOS, so
* that qx (their gates) is light.
XMqn qg qx vss vss sg13_hv_nmos w=6u l=0.45u ng=2
XMqp qg qx vddh vddh sg13_hv_pmos w=16u l=0.4u ng=4
* Quench PMOS: ~2 mA into C_A ~ 350 fF once its gate is down; 16u rather than 30u: a lighter
* gate lets go of the anode sooner in the reset and turns on sooner in an event. Onset to anode
* > 2.5 V on the extracted core: 1.88 ns at ss_hot, 1.39 ns at ff_cold (core_blk quench_ns,
* signoff sim -j 1 signoff/core.toml core_blk --corner CORNER --samples 0, 2026-12-24).
XMq anode qg vddh vddh sg13_hv_pmos w=16u l=0.4u ng=4
.ends nyaqc_quench
