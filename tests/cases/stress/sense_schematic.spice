* Test input of tests/test_stress.py: a six-transistor Schmitt sense and output inverter, the
* topology of spice/nyaqc_sense.spice on 2026-12-24 (sizes are not read by the mapping).
.subckt tsense in det vddh vss
XMn1 x in vss vss sg13_hv_nmos w=12u l=0.45u ng=2
XMn2 sb in x vss sg13_hv_nmos w=8u l=0.45u ng=2
XMnf vddh sb x vss sg13_hv_nmos w=0.3u l=2u
XMp1 y in vddh vddh sg13_hv_pmos w=3u l=0.4u
XMp2 sb in y vddh sg13_hv_pmos w=3u l=0.4u
XMpf vss sb y vddh sg13_hv_pmos w=0.3u l=1.2u
XMn3 det sb vss vss sg13_hv_nmos w=2u l=0.45u
XMp3 det sb vddh vddh sg13_hv_pmos w=3u l=0.4u
.ends tsense
.subckt ttop a q vddh vss
Xs a q vddh vss tsense
.ends ttop
