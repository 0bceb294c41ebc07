#!/usr/bin/env python3
"""Post script of bench/retrigger.sp: per pair, the second avalanche's charge, its dead time,
the counts it gave and whether the channel re-armed. Reads $SIGNOFF_DIR/retrigger.dat."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import WaveError, dead_from_onset, read_columns, rising, value_at  # noqa: E402

T1, PAIR, PAIRS, VEX = 60e-9, 200e-9, 4, 2.5
LEVELS = (2.0, 1.5, 1.0, 0.5)


def integral(rows, start, stop):
    total = 0.0
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t1 > start and t0 < stop:
            total += 0.5 * (v0 + v1) * (min(t1, stop) - max(t0, start))
    return total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    try:
        w = read_columns(folder / "retrigger.dat", ["anode", "im", "det_l"])
        for k in range(PAIRS):
            t1 = T1 + k * PAIR
            first = rising(w["im"], 0.1, t1 - 1e-9, t1 + 5e-9)
            second = rising(w["im"], 0.1, t1 + 5e-9, t1 + PAIR - 10e-9)
            if len(first) != 1 or len(second) != 1:
                raise WaveError(f"pair {k + 1}: {len(first)} first and {len(second)} second avalanches, "
                                "expected one each: the stimulus missed")
            onset2 = second[0]
            dead2 = dead_from_onset(w["anode"], onset2, VEX, t1 + PAIR - 10e-9)
            # V(im) is the avalanche current in mA: its integral in V s times 1e9 is pC.
            charge = integral(w["im"], t1 + 5e-9, t1 + PAIR - 10e-9) * 1e9
            counted = len(rising(w["det_l"], vddl / 2, t1 - 1e-9, t1 + PAIR - 10e-9))
            rearmed = int(value_at(w["anode"], t1 + PAIR - 10e-9) < 0.05 * VEX)
            print(f"pair {k + 1}: second photon at anode {LEVELS[k]:.1f} V, onset {onset2 * 1e9:.3f} ns")
            print(f"charge_pc = {charge:.4f}")
            print(f"dead2_ns = {dead2:.4f}")
            print(f"counted = {counted}")
            print(f"rearmed = {rearmed}")
    except WaveError as err:
        print(f"retrigger_post: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
