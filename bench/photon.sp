* photon.sp: a photon on a falling node's crossing of a level, for the benches that start an
* avalanche in a reset (retrigger, stress, core_blk)
*
*   win  window: the trigger is live while V(win) > 0.5 and cleared while it is low
*   a    the watched node (the anode)
*   ph   photon output: one ~50 ps pulse of 1 V, for spad.sp's ph input
*   lvl  the level (V)
*
* A window on the node's value (a photon while the anode is inside a band) is lost when one
* time step jumps across the band; so the trigger is two latches, each set on the first time
* point at which its condition holds, whatever the step:
*   up   set once the node is above lvl inside the window (the fall has not started yet)
*   dn   set once, after up, the node is below lvl: the falling crossing
* and the photon is a one-shot on dn's rise (dn and its 70 ps RC copy dl), so spad.sp's latch st
* is set exactly once. Each latch is a B-source whose hold term reads its own RC-delayed output
* (1k, 1f: 1 ps, as spad.sp's Rst/Cst), which breaks the B-source loop; dn's jump at a long step
* fails that step's truncation-error check, so ngspice retakes it shorter and the photon lands
* within a short step of the crossing.
.subckt xing win a ph lvl=1.0
Bup sup 0 V = (V(win) > 0.5) && ((V(a) > lvl) || (V(up) > 0.5)) ? 1 : 0
Rup sup up 1k
Cup up 0 1f
Bdn sdn 0 V = (V(win) > 0.5) && (V(up) > 0.5) && ((V(a) < lvl) || (V(dn) > 0.5)) ? 1 : 0
Rdn sdn dn 1k
Cdn dn 0 1f
* one-shot: dl follows dn with 70 ps (0 to 0.5 V in ~50 ps), buffered so dn is not loaded
Bdx dx 0 V = V(dn)
Rdl dx dl 70k
Cdl dl 0 1f
Bph ph 0 V = (V(dn) > 0.5) && (V(dl) < 0.5) ? 1 : 0
.ends xing
