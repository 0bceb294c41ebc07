#!/usr/bin/env python3
"""Post script of bench/event.sp. Reads $SIGNOFF_DIR/anode.dat and $SIGNOFF_DIR/event.dat.

    dead_ns, blind_ns   tools/deadtime.py on anode.dat (the product's code; its whole printout)
    reset_ns            end of hold-off (ho falls through VDDH/2) to re-arm: where the anode
                        enters the band -5%..+5% of V_EX and stays in it to the end (R3-4)
    anode_min_v         the anode's least value after each reset, up to the next onset or the
                        end: the arming reset (from arm at 20 ns to the photon's onset) and the
                        end-of-hold-off reset (from ho's fall to the end); one line each
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import NO_REARM_NS, WaveError, falling, read_columns, rearm_after, rising  # noqa: E402
import deadtime  # noqa: E402  (tools/deadtime.py, on the path through waves)

T_ARM, T_PHOTON, VEX = 20e-9, 60e-9, 2.5


def least(rows, start, stop):
    values = [v for t, v in rows if start <= t <= stop]
    if not values:
        raise WaveError(f"no sample between {start:g} s and {stop:g} s")
    return min(values)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    status = deadtime.main([str(folder / "anode.dat"), "--vex", str(VEX)])
    if status:
        return status
    try:
        w = read_columns(folder / "event.dat", ["anode", "im", "ho", "vddh"])
        onset = rising(w["im"], 0.1, T_PHOTON - 1e-9, T_PHOTON + 2e-9)
        if len(onset) != 1:
            raise WaveError(f"{len(onset)} avalanches at the photon, expected one")
        half = w["vddh"][0][1] / 2
        ho_end = falling(w["ho"], half, T_PHOTON + 1e-9)
        if not ho_end:
            raise WaveError("ho never falls through VDDH/2 after the photon")
        rearm = rearm_after(w["anode"], ho_end[0], VEX)
        reset = (rearm - ho_end[0]) * 1e9 if rearm is not None else NO_REARM_NS
        print(f"end of hold-off {ho_end[0] * 1e9:.4f} ns, re-arm "
              + (f"{rearm * 1e9:.4f} ns" if rearm is not None else "none (printed as 1000 ns)"))
        print(f"reset_ns = {reset:.4f}")
        end = w["anode"][-1][0]
        print(f"anode_min_v = {least(w['anode'], T_ARM, onset[0]):.4f}")
        print(f"anode_min_v = {least(w['anode'], ho_end[0], end):.4f}")
    except WaveError as err:
        print(f"event_post: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
