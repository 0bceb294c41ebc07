#!/usr/bin/env python3
"""Post script of bench/supply.sp: false counts in the dark, counts of the eight photons, and the
largest dead-time shift of the noisy copy against the clean one. Reads $SIGNOFF_DIR/supply.dat.

false_counts is the larger of two tallies over the eight dark windows: det_l rising edges of the
noisy copy (measured against its own logic ground), and the controller's counts."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import WaveError, photon_dead_ns, read_columns, rising, value_at  # noqa: E402

BLOCK, DARK, BLOCKS, VEX = 252e-9, 8, 12, 2.5
READ = 245e-9          # count read within each block: after done, before the next trig
PHOTONS = [2056, 2117.25, 2308.5, 2369.75, 2561, 2622.25, 2813.5, 2874.75]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    try:
        w = read_columns(folder / "supply.dat", ["anode", "im", "det_l", "vssl_n", "anode_c", "im_c", "count"])
        det = [(t, v - g) for (t, v), (_, g) in zip(w["det_l"], w["vssl_n"])]
        edges = len(rising(det, vddl / 2, 0, DARK * BLOCK))
        counts = [round(value_at(w["count"], b * BLOCK + READ)) for b in range(BLOCKS)]
        print(f"dark: {edges} det_l edges; controller counts by window {counts[:DARK]}")
        print(f"false_counts = {max(edges, sum(counts[:DARK]))}")
        print(f"photon_counts = {sum(counts[DARK:])}")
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
