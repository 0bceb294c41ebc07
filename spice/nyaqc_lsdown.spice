* nyaqc_lsdown: 3.3 V -> 1.2 V level shifter, ev (VDDH/vss) -> det_l (VDDL/VSSL)
*
*   in    VDDH-level input, 0 / 3.3 V referred to vss (analog ground)
*   out   logic output, same polarity as in, 0 / VDDL referred to vssl
*   vddl vssl   logic supply and logic ground
*   vddh vss    3.3 V supply and analog ground, for the hv inverter that makes inb = !in
*
* Node y, the gate of the lv output inverter, is driven by two hv NMOS in push-pull, both with
* the full VDDH swing on their gates: a pull-down to vssl gated by in, and a pull-up from vddl
* gated by inb. The pull-up's gate (>= 2.97 V) is far above VDDL + Vt (VDDL <= 1.32 V), so it
* passes the whole VDDL and y rests at exactly VSSL or VDDL; no device of lsdown puts 3.3 V on
* a thin oxide. The order of the edges keeps y inside its rails: when in rises, the pull-down's
* gate-drain kick lands on y while the pull-up still holds it, and inb's fall then kicks y down
* while the pull-down (3.3 V on its gate) holds it at VSSL; when in falls, y is held by the
* pull-down until in is near its threshold, and inb's rise then pulls y up. A 13.5 fF cap_cmim
* on y takes the rest of the kicks and slows y's edges, which also kick det_l through the lv
* inverter's gate-drain capacitance.
* (The first cut had one hv PMOS gated by in with only VDDL of gate drive: it had to be 12 um
* wide, and its gate-drain capacitance kicked y 0.36-0.49 V beyond the rails, R3-2.)
* That is why lsdown takes vddh and vss, which architecture.md's `in out vddl vssl` did not:
* inb must swing the full VDDH to pass the whole VDDL. in and inb are referred to vss, y to vssl:
* the ground bounce between them (tens of mV) is small against the 3.3 V swing. Every stage
* rests with one device off: no static current (pA in shifters_blk).
* Figures at the rated lengths (signoff sim -j 1 signoff/nyaqc.toml shifters_blk --corner C
* --samples 0, 2026-12-24, tt / ss_cold / ss_hot / ff_cold): in to out 0.17 / 0.21 / 0.29 / 0.11 ns
* rising and 0.19 / 0.24 / 0.32 / 0.13 ns falling, a 0.5 ns pulse out 0.52 / 0.53 / 0.53 / 0.51 ns
* and a 0.5 ns gap 0.48 / 0.47 / 0.44 / 0.49 ns (the first cut: 0.51-0.52 and 0.46-0.49 ns).
.subckt nyaqc_lsdown in out vddl vssl vddh vss

* hv inverter on VDDH/vss: inb = !in for the pull-up. Small (0.7 um / 1.3 um at the rated
* 0.6 / 0.5 um lengths; the first cut's 0.5 / 1 um at 0.45 / 0.4 um, widened to keep the drive)
* so that ev's load stays small; it drives one 0.7 um gate, so inb's edge comes soon after in's.
XMin inb in vss vss sg13_hv_nmos w=0.7u l=0.6u
XMip inb in vddh vddh sg13_hv_pmos w=1.3u l=0.5u

* Push-pull on y, both hv NMOS with full-swing gates. Pull-down with in: 3.3 V of gate drive,
* so 0.7 um at the rated 0.6 um (0.5 um at 0.45 um in the first cut) pulls y down fast and
* holds it at VSSL against inb's falling kick. Pull-up with inb: its gate sits >= 1.65 V above
* VDDL at the top of y, so the same 0.7 um lifts y about as fast as the pull-down lowers it.
* Bodies on vssl, the logic ground.
XMdn y in vssl vssl sg13_hv_nmos w=0.7u l=0.6u
XMup vddl inb y vssl sg13_hv_nmos w=0.7u l=0.6u

* Power-up (R3-8): with VDDL up before VDDH, inb and in are both at 0 V, neither NMOS conducts
* and y would float low, so out (det_l) stood high until VDDH came up: one false det_l edge
* (powerup bench, VDDL first, 2026-12-24). A weak lv PMOS, gate on vssl, keeps y at VDDL (out
* low) whenever nothing drives it. It draws current only while ev is high and XMdn holds y low
* (a few uA for the ~30 ns of a dead time), none when gated or idle, and its gate never leaves
* the logic rails.
XMpy y vssl vddl vddl sg13_lv_pmos w=0.15u l=2u

* y's capacitor: 3u x 3u of cap_cmim (1.5 fF/um2, 13.5 fF), linear near the rails where a MOS
* gate would be depleted. y's fast edges reach det_l through the output inverter's Cgd: without
* the capacitor det_l went 0.074 V above VDDL at ff_cold, with 6 fF still 0.095 V at ss_cold;
* with 13.5 fF y stays within 0.04 V and det_l within 0.07 V of their rails at every corner
* (oxide bench, 2026-12-24). It costs ~40 ps of delay at ss_cold.
XCy y vssl cap_cmim w=3u l=3u

* lv output inverter: out = !y = in, drives det_l (a kit cell and ~10 fF of wiring).
* Its trip point is set below mid-rail (N 2 um, P 1.5 um) so that y's rise, which comes after
* inb's inverter delay, reaches it as early as y's fall does: the two delays match.
XMon out y vssl vssl sg13_lv_nmos w=2u l=0.13u
XMop out y vddl vddl sg13_lv_pmos w=1.5u l=0.13u
.ends nyaqc_lsdown
