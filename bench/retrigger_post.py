#!/usr/bin/env python3
"""Post script of bench/retrigger.sp. Reads $SIGNOFF_DIR/retrigger.dat and prints, per case (the
avalanche in the arming reset, then the four pairs), of the avalanche that starts in a reset:

    charge_pc    its charge (the integral of the SPAD current over the case)
    quench_ns    its quench delay: onset (SPAD current above 100 uA) to the anode above V_EX
    miscounted   det_l rising edges in the case less the avalanches (1 arming, 2 a pair)
    rearmed      1 if the anode is in the band -5%..+5% of V_EX at the case's end
    dead2_ns     (pairs only) its dead time, onset to re-arm (tools/deadtime.py's definition)
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import WaveError, dead_from_onset, read_columns, rising, value_at  # noqa: E402

T_ARM, T1, PAIR, PAIRS, VEX = 20e-9, 100e-9, 200e-9, 4, 2.5
LEVELS = (2.0, 1.5, 1.0, 0.5)


def integral(rows, start, stop):
    total = 0.0
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t1 > start and t0 < stop:
            total += 0.5 * (v0 + v1) * (min(t1, stop) - max(t0, start))
    return total


def judge(w, vddl, onset, start, stop, avalanches):
    """Prints the figures of one case, whose avalanche in the reset starts at onset."""
    quenched = rising(w["anode"], VEX, onset, stop)
    if not quenched:
        raise WaveError(f"the avalanche at {onset * 1e9:.3f} ns never takes the anode above {VEX} V")
    # V(im) is the avalanche current in mA: its integral in V s times 1e9 is pC.
    charge = integral(w["im"], onset - 1e-9, stop) * 1e9
    counted = len(rising(w["det_l"], vddl / 2, start, stop))
    rearmed = int(abs(value_at(w["anode"], stop)) < 0.05 * VEX)
    print(f"charge_pc = {charge:.4f}")
    print(f"quench_ns = {(quenched[0] - onset) * 1e9:.4f}")
    print(f"miscounted = {counted - avalanches}")
    print(f"rearmed = {rearmed}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    try:
        w = read_columns(folder / "retrigger.dat", ["anode", "im", "det_l"])
        start, stop = T_ARM - 5e-9, T1 - 10e-9
        onsets = rising(w["im"], 0.1, start, stop)
        if len(onsets) != 1:
            raise WaveError(f"arming: {len(onsets)} avalanches, expected one: the stimulus missed")
        print(f"arming: photon as the anode falls through 1.5 V, onset {onsets[0] * 1e9:.3f} ns")
        judge(w, vddl, onsets[0], start, stop, 1)
        for k in range(PAIRS):
            t1 = T1 + k * PAIR
            start, stop = t1 - 1e-9, t1 + PAIR - 10e-9
            first = rising(w["im"], 0.1, start, t1 + 5e-9)
            second = rising(w["im"], 0.1, t1 + 5e-9, stop)
            if len(first) != 1 or len(second) != 1:
                raise WaveError(f"pair {k + 1}: {len(first)} first and {len(second)} second avalanches, "
                                "expected one each: the stimulus missed")
            onset2 = second[0]
            print(f"pair {k + 1}: second photon at anode {LEVELS[k]:.1f} V, onset {onset2 * 1e9:.3f} ns")
            judge(w, vddl, onset2, start, stop, 2)
            print(f"dead2_ns = {dead_from_onset(w['anode'], onset2, VEX, stop):.4f}")
    except WaveError as err:
        print(f"retrigger_post: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
