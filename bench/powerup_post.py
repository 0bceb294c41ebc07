#!/usr/bin/env python3
"""Post script of bench/powerup.sp: per copy (VDDH first, then VDDL first), whether the channel
sat gated at the end of the supply ramps, its det_l pulses before arm, and whether it armed.
Reads $SIGNOFF_DIR/powerup.dat."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import WaveError, read_columns, rising, value_at  # noqa: E402

T_RAMPS_END, T_ARM, T_SETTLE, VEX = 20e-6, 20.5e-6, 20e-9, 2.5


def ungated(anode, vddh):
    """Time in the ramps (to T_RAMPS_END) with VDDH above 1 V and the anode below VDDH/2: the
    channel not gated while it should be (trapezoids on the sample grid)."""
    total = 0.0
    for (t0, a0), (t1, a1), (_, h0), (_, h1) in zip(anode, anode[1:], vddh, vddh[1:]):
        if t1 <= T_RAMPS_END and h0 > 1.0 and h1 > 1.0 and a0 < h0 / 2 and a1 < h1 / 2:
            total += t1 - t0
    return total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    try:
        w = read_columns(folder / "powerup.dat",
                         ["anode_a", "det_l_a", "vddh_a", "anode_b", "det_l_b", "vddh_b"])
        for copy, order in (("a", "VDDH first"), ("b", "VDDL first")):
            anode = value_at(w[f"anode_{copy}"], T_RAMPS_END)
            vddh = value_at(w[f"vddh_{copy}"], T_RAMPS_END)
            pulses = len(rising(w[f"det_l_{copy}"], vddl / 2, 0, T_ARM))
            armed_at = value_at(w[f"anode_{copy}"], T_ARM + T_SETTLE)
            print(f"{order}: anode {anode:.4f} V at VDDH {vddh:.4f} V at the end of the ramps, "
                  f"{armed_at:.4f} V {T_SETTLE * 1e9:.0f} ns after arm")
            print(f"pu_gated = {int(abs(anode - vddh) <= 0.2)}")
            print(f"pu_detl_pulses = {pulses}")
            print(f"pu_armed = {int(abs(armed_at) < 0.05 * VEX)}")
            print(f"pu_ungated_us = {ungated(w[f'anode_{copy}'], w[f'vddh_{copy}']) * 1e6:.4f}")
    except WaveError as err:
        print(f"powerup_post: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
