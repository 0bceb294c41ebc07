* nyaqc_quench: active quench, the hv PMOS from the anode to VDDH, its driver, the armed latch
* and the event gate (DR2, DR3).
*   anode  SPAD anode
*   det    from nyaqc_sense, high while the anode is high
*   rst    reset one-shot from nyaqc_reset
*   arm_h  arm, VDDH level (0 = gated)
*   ev     the one event signal: ev = det . !rst . armed (to the hold-off and lsdown)
*   vddh   3.3 V supply, vss ground
* Quench PMOS on = ev or not arm_h. Once on it holds itself (PMOS on -> anode high -> det -> ev)
* until rst breaks the loop; an avalanche during the reset shows as ev rising when rst ends (DR2).
* Logic is static CMOS on VDDH: no static current.
.subckt nyaqc_quench anode det rst arm_h ev vddh vss
* rstb = !rst: drives the event gate and the latch; its fall is on the path that drops ev.
XMrbn rstb rst vss vss sg13_hv_nmos w=1u l=0.45u
XMrbp rstb rst vddh vddh sg13_hv_pmos w=2u l=0.4u
* armed latch (NAND pair): set while rst is high (ev is masked by !rst then, so this is the same
* as set when rst falls), cleared while arm_h = 0 (armedb forced high, armed low once rst is low).
* armed = NAND(rstb, armedb)
XMa1n armed rstb na1 vss sg13_hv_nmos w=0.5u l=0.45u
XMa2n na1 armedb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMa1p armed rstb vddh vddh sg13_hv_pmos w=0.5u l=0.4u
XMa2p armed armedb vddh vddh sg13_hv_pmos w=0.5u l=0.4u
* armedb = NAND(armed, arm_h)
XMb1n armedb armed nb1 vss sg13_hv_nmos w=0.5u l=0.45u
XMb2n nb1 arm_h vss vss sg13_hv_nmos w=0.5u l=0.45u
XMb1p armedb armed vddh vddh sg13_hv_pmos w=0.5u l=0.4u
XMb2p armedb arm_h vddh vddh sg13_hv_pmos w=0.5u l=0.4u
* Event gate evb = NAND3(det, rstb, armed); det on the device next to the output (fastest),
* the series NMOS 2u each for a fast fall into the quench predriver.
XMe1n evb det ne1 vss sg13_hv_nmos w=2u l=0.45u
XMe2n ne1 rstb ne2 vss sg13_hv_nmos w=2u l=0.45u
XMe3n ne2 armed vss vss sg13_hv_nmos w=2u l=0.45u
XMe1p evb det vddh vddh sg13_hv_pmos w=1u l=0.4u
XMe2p evb rstb vddh vddh sg13_hv_pmos w=2u l=0.4u
XMe3p evb armed vddh vddh sg13_hv_pmos w=1u l=0.4u
* ev = !evb: drives the hold-off trigger and lsdown (~10 fF).
XMevn ev evb vss vss sg13_hv_nmos w=1u l=0.45u
XMevp ev evb vddh vddh sg13_hv_pmos w=2u l=0.4u
* Predriver qx = ev or not arm_h, with rst taken directly so that the quench PMOS lets go
* two gates after rst instead of four (it otherwise fights the reset switch for ~0.5 ns):
* qx low when arm_h . (evb + rst); high when !arm_h + (!evb . !rst).
XMx1n qx arm_h nx1 vss sg13_hv_nmos w=6u l=0.45u
XMx2n nx1 evb vss vss sg13_hv_nmos w=4u l=0.45u
XMx3n nx1 rst vss vss sg13_hv_nmos w=6u l=0.45u
XMx1p qx arm_h vddh vddh sg13_hv_pmos w=4u l=0.4u
* Turn-on path (qx rising): two series PMOS, 8u each, ~0.1 ns into the final driver.
XMx2p nx2 rst vddh vddh sg13_hv_pmos w=8u l=0.4u
XMx3p qx evb nx2 vddh sg13_hv_pmos w=8u l=0.4u
* Final driver qg = !qx on the quench PMOS gate (~60 fF): NMOS 12u pulls it down in ~0.1 ns
* (turn-on, the critical edge); PMOS 20u turns it off ~0.2 ns after rst.
XMqn qg qx vss vss sg13_hv_nmos w=12u l=0.45u ng=4
XMqp qg qx vddh vddh sg13_hv_pmos w=20u l=0.4u ng=4
* Quench PMOS: ~3 mA into C_A ~ 280 fF once its gate is down (0.35 ns for 1.0 -> 2.5 V from
* qg falling); 30u in 6 fingers keeps its drain at ~9 fF on the anode.
XMq anode qg vddh vddh sg13_hv_pmos w=30u l=0.4u ng=6
.ends nyaqc_quench
