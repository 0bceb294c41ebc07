* spad.sp: SPAD bench model for nyaqc (the specification's SPAD, 2.5 V excess bias)
*
*   k   cathode, held by the bench at VBD + vex
*   a   anode, the pixel's front-end node
*   ph  photon input: a pulse above 0.5 V starts an avalanche if the SPAD is above breakdown
*   im  monitor: V(im) is the avalanche current in mA (1 V per mA), for onset and charge
*
* The avalanche path is the breakdown source VBD, the 5 kOhm series resistance and an ideal
* diode: I = max(V(k,a) - VBD, 0) / RS, so it never conducts below breakdown. A state node st
* (0 or 1) is set by a photon and held while I > IS = 100 uA; below that the avalanche
* self-quenches (Progress in Quenching Circuits for SPADs, Sec. II) and st returns to 0.
* st moves with a 1 ps time constant, so the current starts and stops within ~5 ps: fast
* against the 1.3 ns anode time constant, and smooth enough for the integrator.
* CJ = 200 fF is the junction capacitance across the terminals.
.subckt spad k a ph im vbd=18 rs=5k cj=200f is=100u
Cj k a {cj}
Bav k a I = V(st) * max(V(k,a) - vbd, 0) / rs
Bset sts 0 V = (V(ph) > 0.5) || ((V(st) > 0.5) && (max(V(k,a) - vbd, 0) / rs > is)) ? 1 : 0
Rst sts st 1k
Cst st 0 1f
Bim im 0 V = 1e3 * V(st) * max(V(k,a) - vbd, 0) / rs
.ends spad
