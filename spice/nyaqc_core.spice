* nyaqc_core: the front-end core, ballast + sense + quench + reset on one anode net.
*   anode  SPAD anode
*   vbn    ballast bias (gate of the hold-off's iref diode unit)
*   ho     hold-off, from nyaqc_holdoff
*   arm_h  arm, VDDH level (0 = gated: anode held at VDDH)
*   ev     event, to nyaqc_holdoff and nyaqc_lsdown
*   vddh   3.3 V supply, vss analog ground
* The leaf blocks (spice/nyaqc_{ballast,sense,quench,reset}.spice) are supplied as cells.
* The core is drawn (layout/nyaqc_core.tcl): its wire loads come from the extraction, so this
* file carries no estimated ones; LVS compares the layout against it.
.subckt nyaqc_core anode vbn ho arm_h ev vddh vss
Xbal anode vbn vss nyaqc_ballast
Xsen anode det vddh vss nyaqc_sense
Xqch anode det rel arm_h ev qg vddh vss nyaqc_quench
Xrst anode ho arm_h qg rel rst vddh vss nyaqc_reset
.ends nyaqc_core
