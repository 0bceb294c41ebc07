* nyaqc_core: the front-end core, ballast + sense + quench + reset on one anode net.
*   anode  SPAD anode
*   vbn    ballast bias (gate of the hold-off's iref diode unit)
*   ho     hold-off, from nyaqc_holdoff
*   arm_h  arm, VDDH level (0 = gated: anode held at VDDH)
*   ev     event, to nyaqc_holdoff and nyaqc_lsdown
*   vddh   3.3 V supply, vss analog ground
* The leaf blocks (spice/nyaqc_{ballast,sense,quench,reset}.spice) are supplied as cells.
* Wire loads are estimates (kit cparasitic, follows the cap corner); delete them once the core
* is drawn and extracted.
.subckt nyaqc_core anode vbn ho arm_h ev vddh vss
Xbal anode vbn vss nyaqc_ballast
Xsen anode det vddh vss nyaqc_sense
Xqch anode det rst arm_h ev vddh vss nyaqc_quench
Xrst anode ho arm_h rst vddh vss nyaqc_reset
* Anode strap joining the four drains and the SPAD pad: 20 fF (architecture.md budget)
* + 30 fF design allowance (issue 6).
Xcw_anode anode vss cparasitic c=50f
* Short internal nets: first-cut estimate + 3 fF design allowance (issue 6) each.
Xcw_det det vss cparasitic c=5f
Xcw_rst rst vss cparasitic c=8f
Xcw_ev ev vss cparasitic c=6f
.ends nyaqc_core
