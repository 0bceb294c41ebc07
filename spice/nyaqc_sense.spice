* nyaqc_sense: anode sense, an hv Schmitt inverter followed by an hv inverter (DR1), so that
* det is HIGH while the anode is high.
*   in    anode
*   det   detection, VDDH level
*   vddh  3.3 V supply, vss ground
* Six-transistor Schmitt: V_T+ is set by the pull-down pair against the pull-up pair and the
* feedback NMOS Mnf, V_T- by the pull-up pair against the feedback PMOS Mpf. V_T+ / V_T- =
* 1.081 / 1.038 V tt, 1.051 / 1.005 ss_cold, 1.053 / 0.998 ss_hot, 1.095 / 1.062 ff_cold,
* 1.129 / 1.087 V ff_hot; input capacitance (charge over a 0-to-VDDH ramp / VDDH) 57-65 fF
* (bench/sense.sp: signoff sim -j 1 signoff/nyaqc.toml sense --corner CORNER --samples 0,
* 2026-12-24, Mnf drawing from y; the schematic, no wiring; with Mnf on vddh V_T+ was 6-8 mV
* higher, V_T- within 2 mV). V_T- stays far
* above the ~0.1 V that an avalanche holds against the reset switch (DR2), so det falls in
* every reset. Issue 6 (R3-1, R3-3): both pairs are ~3x the first cut's, so that det rises
* earlier on the slow avalanche ramp (a lower V_T+ and more overdrive) and falls earlier in a
* reset: the reset kicks sb ~0.3 V below ground through the input gates, and the 3u pull-up
* pair recovers it in ~0.3 ns at ss_hot (1u: ~0.45 ns). The price is ~25 fF more on the anode.
.subckt nyaqc_sense in det vddh vss
* Pull-down pair 12u + 8u: ~4x the pull-up pair's strength, so V_T+ ~1.1 V at ss_hot; Mn1 the
* wider, as it first has to pull x down from the ~2 V that Mnf leaves on it.
XMn1 x in vss vss sg13_hv_nmos w=12u l=0.45u ng=2
XMn2 sb in x vss sg13_hv_nmos w=8u l=0.45u ng=2
* Feedback NMOS, long (0.3u/2u): lifts x only a little, so V_T+ stays near 1.2 V. Its drain is
* y, not vddh (R5-1): the anode's fast fall in a reset pulls x ~0.4 V below vss (Mn1/Mn2's
* channel charge, x floating once they are off), which put vddh - x = 4.04 V across it at
* ff_cold; y is near vddh whenever sb is high (the only time Mnf conducts), but is held at ~1.4 V
* by Mpf until the fall, and has risen only to ~2.9 V when x is lowest. Mnf's largest |Vds|
* 3.44 V at ff_cold, 2.81 V at ss_hot (stress bench, 2026-12-24; docs/failures.md, "The sense").
* sb still dips ~0.3 V below vss in that fall (Mp3/Mn3 3.93 V at ff_cold): see that note.
XMnf y sb x vss sg13_hv_nmos w=0.3u l=2u
* Pull-up pair 3u/0.4u: ~250 uA from the kicked sb at in = 0 for a fast det fall (margin over
* the end of rst, R3-3).
XMp1 y in vddh vddh sg13_hv_pmos w=3u l=0.4u
XMp2 sb in y vddh sg13_hv_pmos w=3u l=0.4u
* Feedback PMOS, weak (0.3u/1.2u): holds y low while sb is low, ~0.1 V of hysteresis.
XMpf vss sb y vddh sg13_hv_pmos w=0.3u l=1.2u
* Output inverter (DR1): restores the polarity and drives the event gate in nyaqc_quench
* (~12 fF); 2u/3u: det edges ~0.1 ns at ss_hot.
XMn3 det sb vss vss sg13_hv_nmos w=2u l=0.45u
XMp3 det sb vddh vddh sg13_hv_pmos w=3u l=0.4u
.ends nyaqc_sense
