#!/usr/bin/env python3
"""Post script of bench/supply.sp: false counts in the dark, counts of the eight photons, and the
largest dead-time shift of the noisy copy against the clean one. Reads $SIGNOFF_DIR/supply.dat.

false_counts is the larger of two tallies over the eight dark windows: det_l rising edges of the
noisy copy (measured against its own logic ground), and the controller's counts. dark_armed_us is
the time the noisy copy's anode spends in the band -5%..+5% of V_EX (armed) in the dark blocks."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import WaveError, photon_dead_ns, read_columns, rising, value_at  # noqa: E402

BLOCK, DARK, VEX = 324e-9, 8, 2.5
READ = 317e-9          # count read within each dark block: after done (288 ns), before the next trig (344 ns)
READ_PHOTONS = 3058e-9  # count of the photon window: after done (3056 ns), before the end (3060 ns)
PHOTONS = [2632 + 51.25 * k for k in range(8)]


def armed_time(anode, stop):
    """Time before stop with the anode in the band on both samples of a step."""
    low = 0.05 * VEX
    return sum(t1 - t0 for (t0, v0), (t1, v1) in zip(anode, anode[1:])
               if t1 <= stop and abs(v0) < low and abs(v1) < low)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    try:
        w = read_columns(folder / "supply.dat", ["anode", "im", "det_l", "vssl_n", "anode_c", "im_c", "count"])
        det = [(t, v - g) for (t, v), (_, g) in zip(w["det_l"], w["vssl_n"])]
        edges = len(rising(det, vddl / 2, 0, DARK * BLOCK))
        counts = [round(value_at(w["count"], b * BLOCK + READ)) for b in range(DARK)]
        print(f"dark: {edges} det_l edges; controller counts by window {counts}")
        print(f"false_counts = {max(edges, sum(counts))}")
        print(f"dark_armed_us = {armed_time(w['anode'], DARK * BLOCK) * 1e6:.4f}")
        print(f"photon_counts = {round(value_at(w['count'], READ_PHOTONS))}")
        shifts = []
        for p in PHOTONS:
            noisy = photon_dead_ns(w["anode"], w["im"], p, VEX)
            clean = photon_dead_ns(w["anode_c"], w["im_c"], p, VEX)
            shifts.append(noisy - clean)
            print(f"photon at {p} ns: dead time {noisy:.3f} ns noisy, {clean:.3f} ns clean")
        print(f"dead_shift_ns = {max(abs(s) for s in shifts):.4f}")
    except WaveError as err:
        print(f"supply_post: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
