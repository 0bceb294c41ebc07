#!/usr/bin/env python3
"""Post script of bench/channel.sp: counts against the expected, dead times by event spacing,
and the re-arm after an avalanche just before a disarm. Reads $SIGNOFF_DIR/channel.dat.

Expected counts follow from the schedule by two rules, independent of the circuit: a photon is
counted if it arrives while arm is high, at least ARMING after arm rises (the arming reset), and
at least DEAD_MAX after the last counted photon (the longest dead time the specification allows).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import WaveError, photon_dead_ns, read_columns, value_at  # noqa: E402

NS = 1e-9
PHOTONS = [196, 204, 250, 286, 350, 385, 450, 550, 597, 604, 650, 750, 850, 950, 1004, 1950]
WINDOWS = [(200, 600, 640), (660, 1000, 1090), (1100, 2120, 2190)]   # arm rise, fall, count read (ns)
ARMING, DEAD_MAX = 2.0, 34.5
SPACING = {"35 ns": 385, "100 ns": 550, "1 us": 1950}                 # photon whose dead time is printed
DISARM = 597                                                          # photon 3 ns before arm falls
VEX = 2.5


def expected():
    counts, last = [], None
    for rise, fall, _ in WINDOWS:
        n = 0
        for p in PHOTONS:
            if rise + ARMING <= p < fall and (last is None or p - last >= DEAD_MAX):
                n, last = n + 1, p
        counts.append(n)
    return counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        w = read_columns(folder / "channel.dat", ["anode", "im", "det_l", "arm", "count"])
        got = [round(value_at(w["count"], read * NS)) for _, _, read in WINDOWS]
        want = expected()
        for k, (g, e) in enumerate(zip(got, want), 1):
            print(f"window {k}: counted {g}, expected {e}")
        print(f"counted = {sum(got)}")
        print(f"expected = {sum(want)}")
        print(f"count_error = {sum(abs(g - e) for g, e in zip(got, want))}")
        for label, photon in SPACING.items():
            dead = photon_dead_ns(w["anode"], w["im"], photon, VEX)
            print(f"event at {photon} ns, {label} after the one before: dead time {dead:.3f} ns")
            print(f"dead_ns = {dead:.4f}")
        print(f"disarm_rearm_ns = {photon_dead_ns(w['anode'], w['im'], DISARM, VEX):.4f}")
    except WaveError as err:
        print(f"channel_post: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
