* nyaqc_lsup: 1.2 V -> 3.3 V level shifter, arm (VDDL/VSSL logic) -> arm_h (VDDH/vss)
*
*   in    logic input, 0 / VDDL referred to vssl
*   out   VDDH-level output, same polarity as in, referred to vss
*   vddl vssl   logic supply and logic ground
*   vddh vss    3.3 V supply and analog ground (a separate ground, DR9)
*
* Cross-coupled shifter with cascoded pull-downs (issue 10, R5-1). Each side pulls its latch
* node down through an lv NMOS switch (gate inb or inp, on VDDL/VSSL) under an hv NMOS cascode
* whose gate sits at VDDL. The cascode's gate never moves, so no gate edge couples onto x or
* xb; the switch's edge lands on the cascode's source (m1, m2, at most VDDL - VT), and the lv
* switch never sees more than that. (The first cut drove the hv pull-downs' gates from inb and
* inp: inb's 60 ps fall coupled through the 8 um pull-down's gate-drain capacitance onto x,
* which floats until the other side's load turns on, and x fell 0.38 V below vss at the arm
* edge at ff_cold: XMp1/XMp2 |Vgd| 4.02 V; stress, ff_cold, 2026-12-24.) The cascodes have
* only VDDL of gate drive (1.08 V at ss), against hv PMOS loads with the full VDDH on theirs,
* so the loads are made ~5x weaker than the pull-downs. The latch holds each state with one
* side off: no static current. A 100 mV ripple on VDDL moves only the cascodes' gates and the
* on switch's gate; the latch does not move (shifters_blk glitch figures at most 3 mV).
* out follows xb through three hv inverters, so arm_h rises as xb falls through its pull-down
* (the arm edge) and falls as xb rises through the weak load (the disarm edge). The arming
* reset follows the arm edge, and a photon one clock cycle (4 ns) after arm rises must find the
* SPAD armed (DR4, channel bench); after the disarm edge the quench PMOS gates the SPAD, and a
* photon one cycle after arm falls must find it gated. Out of x through two inverters, the
* first cut's polarity, the arm edge took the slow side: 2.30 ns at ss_hot, and the channel's
* photon 4 ns after arm found the anode still at 3.0 V (count 7 of 8, channel bench at ss_hot,
* run 11). From xb (lsup alone into 50 fF from a kit buffer, scratch deck, 2026-12-24): rise
* 0.75 ns tt, 1.08 ns ss_cold, 1.30 ns ss_hot, 0.49 ns ff_cold; fall 1.44 / 1.77 / 2.41 / 0.97 ns.
* Loads of 1u or 0.3u were slower at ss (1u: 2.43 ns rise with x's polarity; the pull-down's
* fight sets the speed), and 1.5x wider pull-downs gave 0.03 ns.
* arm_h drives the quench predriver's 16 um gates, whose gate-drain capacitance couples qx's
* ~0.15 ns edges back onto it while it is high: the output PMOS holds it (below).
.subckt nyaqc_lsup in out vddl vssl vddh vss

* Input buffer on VDDL/VSSL, lv (1.2 V only). inb = !in, inp = in; each drives one 2 um lv
* switch gate. The first inverter is 1.5 um / 3 um, more than its load needs: its gate
* capacitance is the load on arm, and a lighter arm (0.5 / 1 um) was kicked 0.12 V below VSSL
* at ss_cold by the kit buffer that drives it (its internal edge through its output stage's
* gate-drain capacitance, oxide); with 1.5 / 3 um, 0.07 V.
XMi1n inb in vssl vssl sg13_lv_nmos w=1.5u l=0.13u
XMi1p inb in vddl vddl sg13_lv_pmos w=3u l=0.13u
XMi2n inp inb vssl vssl sg13_lv_nmos w=1u l=0.13u
XMi2p inp inb vddl vddl sg13_lv_pmos w=2u l=0.13u
* inb and inp each carry a 2.5u x 2.5u cap_cmim (9.4 fF) in place of the first cut's 8 um hv
* gate (~17 fF): with only the 2 um switch gate on it, inb went 0.093 V above VDDL at ss_cold,
* kicked by arm's edge through XMi1's gate-drain capacitance; with the caps 0.063 V (oxide,
* signoff sim -j 1 signoff/nyaqc.toml oxide --corner ss_cold --samples 0, 2026-12-24).
XCib inb vssl cap_cmim w=2.5u l=2.5u
XCip inp vssl cap_cmim w=2.5u l=2.5u

* Pull-downs: hv cascode (gate at VDDL) over an lv switch. The cascode is 10 um at the rated
* L = 0.6 um (the first cut's 8 um at 0.45 um, widened to keep the drive); the 2 um lv switch
* has ~10x the cascode's drive at the same gate voltage, so m stays near vss while it
* conducts. The cascode's source m rises to ~VDDL - VT when its side is high (0.87 V at
* ff_cold), which bounds the lv switch's drain.
XMn1 xb vddl m1 vss sg13_hv_nmos w=10u l=0.6u ng=4
XMs1 m1 inp vss vss sg13_lv_nmos w=2u l=0.13u
XMn2 x vddl m2 vss sg13_hv_nmos w=10u l=0.6u ng=4
XMs2 m2 inb vss vss sg13_lv_nmos w=2u l=0.13u

* Cross-coupled hv PMOS loads, 0.5 um at the rated 0.5 um length: they lose to the
* pull-downs and still lift the latch node in ~0.5-1 ns.
XMp1 xb x vddh vddh sg13_hv_pmos w=0.5u l=0.5u
XMp2 x xb vddh vddh sg13_hv_pmos w=0.5u l=0.5u

* Power-up hold (R3-8): while VDDL is down the lv input buffer and both pull-downs are dead and
* the latch would settle either way; with VDDH first the channel sat armed for ~12 us of the ramp
* (powerup bench, pu_ungated_us, 2026-12-24). nv is high while VDDL is down and holds x (so
* arm_h) low. XMpu is a weak, long pull-up with VDDL on its gate: full drive while VDDL is down,
* and once VDDL is up only VDDH - VDDL of it, the one static current this adds (iq at tt 4.78 ->
* 5.53 uA with its gate on vss; see iq for the figure with VDDL). XMnu, gated by VDDL itself,
* outpulls it by far once VDDL is up (2.5 um at the rated 0.6 um with 1.08 V of gate at ss_cold),
* so nv rests near vss and XMh is off. XMh (1.3 um at 0.6 um, VDDH on its gate) beats the 0.5 um
* load XMp2 by ~10x while nv is high.
XMpu nv vddl vddh vddh sg13_hv_pmos w=0.3u l=40u
XMnu nv vddl vss vss sg13_hv_nmos w=2.5u l=0.6u
XMh x nv vss vss sg13_hv_nmos w=1.3u l=0.6u

* Dummy gate load on x, equal to the first buffer stage on xb, so both latch nodes carry
* the same capacitance and the shifter's two edges see the same fight (rated lengths).
XMdn vss x vss vss sg13_hv_nmos w=2u l=0.6u
XMdp vddh x vddh vddh sg13_hv_pmos w=4u l=0.5u

* Output buffer, hv on VDDH/vss. The second stage holds arm_h (quench, reset and hold-off
* gates, ~50 fF) against the predriver's kicks: those come while arm_h is high, so the PMOS is
* the strong one. arm_h went 0.18 V above VDDH at ff_cold with 16 um at 0.45 um (stress,
* 2026-12-24: XMb2n |Vds| 3.81 V and the hold-off's arm_h-gated devices over VDDH + 0.1 V);
* 36 um at the rated 0.5 um gave 0.096 V, 40 um 0.088 V (XMb2n |Vds| 3.718 V; stress, ff_cold,
* 2026-12-24). 6 um NMOS for the disarm edge. The first stage (2 / 4 um) keeps xb as heavy as
* before: a four-stage taper (0.6/1.2, 1.5/3, 4/10 um before the 6/40 um stage) was 0.1-0.3 ns
* faster but left x and xb lighter: XMp1/XMp2 |Vgd| 3.76 V at ff_cold (stress); and 1 / 2 um
* took x and xb 0.065 V over VDDH at ff_cold (scratch deck). The middle stage 2 / 6 um: 4 / 8 um
* gave arm_h a sharper edge and 0.08 V over VDDH on the 50 fF alone at ff_cold, 2 / 6 um 0.074 V.
XMb0n xa xb vss vss sg13_hv_nmos w=2u l=0.6u
XMb0p xa xb vddh vddh sg13_hv_pmos w=4u l=0.5u
XMb1n xo xa vss vss sg13_hv_nmos w=2u l=0.6u
XMb1p xo xa vddh vddh sg13_hv_pmos w=6u l=0.5u
XMb2n out xo vss vss sg13_hv_nmos w=6u l=0.6u ng=2
XMb2p out xo vddh vddh sg13_hv_pmos w=40u l=0.5u ng=10
.ends nyaqc_lsup
