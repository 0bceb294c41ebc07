* nyaqc_lsup: 1.2 V -> 3.3 V level shifter, arm (VDDL/VSSL logic) -> arm_h (VDDH/vss)
*
*   in    logic input, 0 / VDDL referred to vssl
*   out   VDDH-level output, same polarity as in, referred to vss
*   vddl vssl   logic supply and logic ground
*   vddh vss    3.3 V supply and analog ground (a separate ground, DR9)
*
* Cross-coupled shifter. Two lv inverters on VDDL/VSSL make the true and complement drives,
* so the input pin sees one lv inverter. The hv pull-downs get only VDDL on their gates
* (1.08 V at ss: ~30 uA/um at l = 0.45 um), against hv PMOS loads with the full 3.3 V on theirs
* (~150 uA/um), so the loads are made ~5x weaker than the pull-downs at every corner. The
* latch holds each state with one side's NMOS off and the other side's PMOS off: no static
* current. Margin: it still switches (1.34 ns rising, 0.96 ns falling) at VDDL 0.95 V at
* ss_cold, 12% below the corner's 1.08 V (signoff sim -j 1 signoff/nyaqc.toml shifters_blk
* --corner ss_cold --at vddl=0.95, 2026-12-24); the first cut stopped near 0.85 V (not rerun).
* A 100 mV ripple on VDDL moves only the on pull-down's gate (1.15-1.25 V against a
* trip near 0.7 V), and the off pull-down's gate sits on vssl; the latch does not move.
* out follows x through two hv inverters: x falls through its pull-down, so arm_h falls fast
* (the disarm edge, DR4: 0.46 ns at tt, 0.78 ns at ss_hot); x rises through the weak load, so
* arm_h rises later (0.77 ns at tt, 1.28 ns at ss_hot); the arm edge only shifts the window's
* start, which the controller's count window covers (shifters_blk, signoff sim -j 1
* signoff/nyaqc.toml shifters_blk --corner C --samples 0, 2026-12-24).
* arm_h drives the quench predriver's 16 um gates, whose gate-drain capacitance couples qx's
* ~0.15 ns edges back: with a 4 um output PMOS arm_h rose to 4.19 V at ff_cold (VDDH 3.63 V).
* The output PMOS is now 16 um: arm_h stays within 0.17 V of its rails at every corner (oxide,
* figure armh_over_v).
.subckt nyaqc_lsup in out vddl vssl vddh vss

* Input buffer on VDDL/VSSL, lv (1.2 V only). inb = !in, inp = in; each drives one 8 um hv
* gate (~17 fF): 1 um / 2 um keep its edge ~60-80 ps. The first inverter is 1.5 um / 3 um, more
* than inp's load needs: its gate capacitance is the load on arm, and a lighter arm (0.5 / 1 um)
* was kicked 0.12 V below VSSL at ss_cold by the kit buffer that drives it (its internal edge
* through its output stage's gate-drain capacitance, oxide); with 1.5 / 3 um, 0.07 V.
XMi1n inb in vssl vssl sg13_lv_nmos w=1.5u l=0.13u
XMi1p inb in vddl vddl sg13_lv_pmos w=3u l=0.13u
XMi2n inp inb vssl vssl sg13_lv_nmos w=1u l=0.13u
XMi2p inp inb vddl vddl sg13_lv_pmos w=2u l=0.13u

* hv pull-downs, gates at VDDL level: 4 um gives ~120 uA at ss_cold, ~5x the load below.
XMn1 xb inp vss vss sg13_hv_nmos w=8u l=0.45u ng=4
XMn2 x inb vss vss sg13_hv_nmos w=8u l=0.45u ng=4

* Cross-coupled hv PMOS loads: 0.5 um / 1 um (~25-35 uA at 3.3 V) lose to the pull-downs,
* and still lift a ~10 fF node by 1.65 V in ~0.5 ns.
XMp1 xb x vddh vddh sg13_hv_pmos w=0.5u l=0.5u
XMp2 x xb vddh vddh sg13_hv_pmos w=0.5u l=0.5u

* Power-up hold (R3-8): while VDDL is down the lv input buffer and both pull-downs are dead and
* the latch would settle either way; with VDDH first the channel sat armed for ~12 us of the ramp
* (powerup bench, pu_ungated_us, 2026-12-24). nv is high while VDDL is down and holds x (so
* arm_h) low. XMpu is a weak, long pull-up with VDDL on its gate: full drive while VDDL is down,
* and once VDDL is up only VDDH - VDDL of it, the one static current this adds (iq at tt 4.78 ->
* 5.53 uA with its gate on vss; see iq for the figure with VDDL). XMnu, gated by VDDL itself,
* outpulls it by far once VDDL is up (2 um with 1.08 V of gate at ss_cold), so nv rests near vss
* and XMh is off. XMh (1 um, VDDH on its gate) beats the 0.5 um load XMp2 by ~10x while nv is high.
XMpu nv vddl vddh vddh sg13_hv_pmos w=0.3u l=40u
XMnu nv vddl vss vss sg13_hv_nmos w=2u l=0.45u
XMh x nv vss vss sg13_hv_nmos w=1u l=0.45u

* Dummy gate load on xb, equal to the first buffer stage on x, so both latch nodes carry
* the same capacitance and the shifter's two edges see the same fight.
XMdn vss xb vss vss sg13_hv_nmos w=1.2u l=0.45u
XMdp vddh xb vddh vddh sg13_hv_pmos w=2.4u l=0.45u

* Output buffer, hv on VDDH/vss. The second stage holds arm_h (quench, reset and hold-off
* gates, ~50 fF) against the predriver's kicks: those come while arm_h is high, so the PMOS is
* the strong one, 16 um (arm_h 0.17 V above VDDH at ff_cold; 4 um gave 0.56 V, 12 um 0.22 V);
* 4 um NMOS for the disarm edge. The first stage (1.2 / 2.4 um) drives its 20 um of gates at a
* fan-out of ~6 and still keeps the latch node light: the edges came out ~0.1 ns slower at ss_hot
* than with the first cut's 0.6 / 1.2 um into 6 um; a four-stage taper was no faster.
XMb1n xo x vss vss sg13_hv_nmos w=1.2u l=0.45u
XMb1p xo x vddh vddh sg13_hv_pmos w=2.4u l=0.45u
XMb2n out xo vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XMb2p out xo vddh vddh sg13_hv_pmos w=16u l=0.45u ng=8
.ends nyaqc_lsup
