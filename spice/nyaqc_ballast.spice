* nyaqc_ballast: passive ballast of the SPAD anode, a 2 uA hv NMOS sink (architecture.md, DR5).
*   anode  SPAD anode (drain)
*   vbn    bias from the hold-off's iref diode unit (hv NMOS W/L = 3u/10u at 2 uA)
*   vss    analog ground
* The ballast starts passive quenching at once: at 2 uA it is far below the SPAD's 100 uA
* self-quench current, so it never holds an avalanche on, and it draws current only while the
* anode is high (armed at 0 V it sits in triode with no current).
.subckt nyaqc_ballast anode vbn vss
* Gate filter (DR5): 200 kOhm x 0.5 pF = 100 ns keeps the ballast's gate charge, moved by each
* 3.3 V anode swing, off vbn, which also biases the hold-off's timing mirror.
* rhigh 1360 Ohm/sq: 0.5u x 72u is 144 squares plus the heads, ~200 kOhm.
XRf vbn vgb vss rhigh w=0.5u l=72u
* cap_cmim 1.5 fF/um2: 18.3u x 18.3u = 0.5 pF, top plate on the filtered gate, bottom on vss.
XCf vgb vss cap_cmim w=18.3u l=18.3u
* Ballast: W/L = 0.3, the ratio of the 3u/10u iref diode (I_B 2.8 uA at tt, 2.3 ss_hot, 3.7
* ff_cold: the shorter channel carries more); 0.6u x 2u is 1/25 of
* the diode's area and puts only ~6 fF of gate-channel capacitance on the anode in triode.
XMb anode vgb vss vss sg13_hv_nmos w=0.6u l=2u
.ends nyaqc_ballast
