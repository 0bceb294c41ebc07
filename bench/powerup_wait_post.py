#!/usr/bin/env python3
"""Post script of bench/powerup_wait.sp: the dead time of its one photon, armed at the
datasheet's wait after power-up. Reads $SIGNOFF_DIR/powerup_wait.dat (anode, SPAD current).

    pw_onset_us   the avalanche's onset (SPAD current through 100 uA), from the start of the ramps
    pw_dead_ns    onset to re-arm (bench/waves.py: the product's dead-time band, to the end)

Exactly one avalanche must start in the record; anything else is an error, not a figure."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import WaveError, dead_from_onset, read_columns, rising  # noqa: E402

VEX = 2.5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        w = read_columns(folder / "powerup_wait.dat", ["anode", "im"])
        onsets = rising(w["im"], 0.1)
        if len(onsets) != 1:
            raise WaveError(f"{len(onsets)} avalanches in the record, expected one")
        dead = dead_from_onset(w["anode"], onsets[0], VEX)
    except WaveError as err:
        print(f"powerup_wait_post: {err}", file=sys.stderr)
        return 2
    print(f"pw_onset_us = {onsets[0] * 1e6:.4f}")
    print(f"pw_dead_ns = {dead:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
