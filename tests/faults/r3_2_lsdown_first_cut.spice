* This file is a deliberate test bug for signoff's fault check (R3-2), never part of the design.
* The fault r3_2_lsdown_first_cut in signoff/nyaqc.toml copies it over spice/nyaqc_lsdown.spice in
* signoff's scratch copy of the project: it is the first cut's level shifter (commit b7dc86e),
* whose hv PMOS couples each 3.3 V ev edge onto y, the gate of an sg13_lv inverter, beyond its
* rails (review R3-2: 1.84 V and -0.38 V at ff_cold). The row lv_oxide_overshoot must fail.
* It takes the design's ports (in out vddl vssl vddh vss) and keeps the design's node inb (an hv
* inverter of in, here driving nothing) only because the channel and the oxide bench name them;
* the stage on y is the first cut's.
*
* nyaqc_lsdown: 3.3 V -> 1.2 V level shifter, ev (VDDH/vss) -> det_l (VDDL/VSSL)
*
*   in    VDDH-level input, 0 / 3.3 V referred to vss (analog ground)
*   out   logic output, same polarity as in, 0 / VDDL referred to vssl
*   vddl vssl   logic supply and logic ground
*
* The input stage is an hv inverter on VDDL/VSSL: its thick oxide takes the 3.3 V input
* (PMOS gate +2.1 V above its source when in is high), and it switches VDDL only, so nothing
* on the logic side sees 3.3 V. in is referred to vss, this stage to vssl: the ground bounce
* between them (tens of mV) is small against the 3.3 V swing. Then an lv inverter restores
* edges and polarity. Both rest with one device off: no static current.
.subckt nyaqc_lsdown in out vddl vssl vddh vss

* inb as in the design (probed by the oxide bench), loading nothing here.
XMin inb in vss vss sg13_hv_nmos w=0.5u l=0.45u
XMip inb in vddh vddh sg13_hv_pmos w=1u l=0.4u

* hv input stage. The PMOS has only VDDL (1.08 V at ss_cold, ~5.5 uA/um) as gate drive, so
* it is wide: 12 um lifts y (~15 fF with the Miller kick of the 3.3 V input edge) in ~0.2 ns
* at ss_cold. The NMOS gets the full 3.3 V (~450 uA/um): 0.5 um is enough, and a weak
* pull-down balances the two edges, so a 0.5 ns pulse and a 0.5 ns gap both come out
* 0.45-0.55 ns wide at tt, ss_cold and ff_hot. Input load ~26 fF on ev.
XMhn y in vssl vssl sg13_hv_nmos w=0.5u l=0.45u
XMhp y in vddl vddl sg13_hv_pmos w=12u l=0.45u ng=6

* lv output inverter: restores the slow y edges. Its trip point is set low (NMOS 2 um,
* PMOS 1 um) so it sees y's slow rise early; 1 um still drives det_l (a kit cell and ~10 fF
* of wiring) in ~50 ps.
XMon out y vssl vssl sg13_lv_nmos w=2u l=0.13u
XMop out y vddl vddl sg13_lv_pmos w=1u l=0.13u
.ends nyaqc_lsdown
