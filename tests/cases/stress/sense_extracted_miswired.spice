* Test input of tests/test_stress.py: the extraction of tsense with one device wired wrong;
* a gate moved from sb to y on X4 (the feedback NMOS): a device the schematic has not.
.subckt tsense in det vddh vss
X0 vss in x vss sg13_hv_nmos w=6u l=0.45u
X1 x in vss vss sg13_hv_nmos w=6u l=0.45u
X2 x in sb vss sg13_hv_nmos w=4u l=0.45u
X3 sb in x vss sg13_hv_nmos w=4u l=0.45u
X4 x y vddh vss sg13_hv_nmos w=0.3u l=2u
X5 vddh in y vddh sg13_hv_pmos w=3u l=0.4u
X6 sb in y vddh sg13_hv_pmos w=3u l=0.4u
X7 y sb vss vddh sg13_hv_pmos w=0.3u l=1.2u
X8 det sb vss vss sg13_hv_nmos w=2u l=0.45u
X9 vddh sb det vddh sg13_hv_pmos w=3u l=0.4u
C0 x vss 1.2f
C1 sb vss 0.8f
.ends tsense
