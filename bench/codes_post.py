#!/usr/bin/env python3
"""Post script of bench/codes.sp: the dead time of the first and the second event at each
hold-off code, by the product's dead-time code (tools/deadtime.py), from
$SIGNOFF_DIR/codes_c00.dat .. codes_c11.dat. Prints dead_cXX_first_ns and dead_cXX_second_ns."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from deadtime import WaveError, events, read_wave  # noqa: E402

VEX = 2.5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for code in ("00", "01", "10", "11"):
            found = events(read_wave(folder / f"codes_c{code}.dat"), VEX)
            if len(found) != 2:
                raise WaveError(f"code {code}: {len(found)} events, expected 2 (two photons)")
            (on1, _, _, re1), (on2, _, _, re2) = found
            print(f"code {code}: onsets {on1 * 1e9:.3f} and {on2 * 1e9:.3f} ns")
            print(f"dead_c{code}_first_ns = {(re1 - on1) * 1e9:.4f}")
            print(f"dead_c{code}_second_ns = {(re2 - on2) * 1e9:.4f}")
    except WaveError as err:
        print(f"codes_post: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
