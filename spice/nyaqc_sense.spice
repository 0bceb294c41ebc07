* nyaqc_sense: anode sense, an hv Schmitt inverter followed by an hv inverter (DR1), so that
* det is HIGH while the anode is high.
*   in    anode
*   det   detection, VDDH level
*   vddh  3.3 V supply, vss ground
* Six-transistor Schmitt: V_T+ is set by the pull-down pair against the feedback NMOS Mnf,
* V_T- by the pull-up pair against the feedback PMOS Mpf. At tt V_T+ = 1.23 V, V_T- = 1.04 V
* (slow triangle; over the corners V_T+ 1.16-1.32 V, V_T- 0.97-1.13 V). V_T- stays far above
* the ~0.06 V that an avalanche holds against the reset switch (DR2), so det falls in every reset.
* The pull-up pair is sized for the falling edge: the reset pulls the anode down in ~0.1 ns,
* which kicks sb ~0.3 V below ground through the input gates, and det must fall within the
* 0.5-0.8 ns reset pulse (det falls 0.35 ns after the anode passes 1.65 V at tt, 0.52 ns at
* ss_hot). A V_T- in 0.3-0.6 V would need a pull-up too weak for that (>1 ns at ss_hot).
.subckt nyaqc_sense in det vddh vss
* Pull-down pair 2u/0.45u: trips against the weak feedback Mnf at ~1.2 V.
XMn1 x in vss vss sg13_hv_nmos w=2u l=0.45u
XMn2 sb in x vss sg13_hv_nmos w=2u l=0.45u
* Feedback NMOS, long (0.3u/2u): lifts x only a little, so V_T+ stays near 1.2 V.
XMnf vddh sb x vss sg13_hv_nmos w=0.3u l=2u
* Pull-up pair 1u/0.4u: ~100 uA from the kicked sb at in = 0 for a fast det fall.
XMp1 y in vddh vddh sg13_hv_pmos w=1u l=0.4u
XMp2 sb in y vddh sg13_hv_pmos w=1u l=0.4u
* Feedback PMOS, minimum: holds y low while sb is low, ~0.2 V of hysteresis.
XMpf vss sb y vddh sg13_hv_pmos w=0.3u l=0.4u
* Output inverter (DR1): restores the polarity and drives the event gate in nyaqc_quench (~8 fF).
XMn3 det sb vss vss sg13_hv_nmos w=0.6u l=0.45u
XMp3 det sb vddh vddh sg13_hv_pmos w=1.2u l=0.4u
.ends nyaqc_sense
