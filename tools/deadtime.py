#!/usr/bin/env python3
"""Dead time and blind time of a SPAD anode waveform (nyaqc product code).

Reads an ngspice `wrdata` file of two columns, time in seconds and anode volts, and finds every
avalanche event by the definitions of the nyaqc plan, with V_EX the excess bias (default 2.5 V):

    armed        the anode is below 5% of V_EX (0.125 V): full excess bias
    onset        the anode rises through 5% of V_EX from the armed state
    breakdown    the anode rises through V_EX: the SPAD is below breakdown (quenched)
    blind end    the anode first falls back through V_EX: the SPAD can fire again
    re-arm       the anode falls back through 5% of V_EX: excess bias within 5%

    dead time  T_D   = re-arm - onset
    blind time T_B   = blind end - onset   (the T_D of the rate correction, DR8)

Crossings are interpolated linearly between samples. The waveform may start at any level (a
gated channel sits at VDDH); events are counted only after the first time the anode is armed.

Prints `events = N`, `dead_ns = X` and `blind_ns = X` (means over the events), then one line
per event. A missing, empty, unreadable, truncated (onset without re-arm, or without breakdown),
non-monotonic or NaN file, or one with other than two columns, is rejected with a one-line error
on stderr and exit status 2. A file with no event is no error: it prints `events = 0` only.
Lines that start with '#' are comments (ngspice writes none; generated test cases carry one).
"""

import argparse
import math
import sys


class WaveError(Exception):
    """The waveform can't be measured."""


def read_wave(path):
    """[(t, v)] from a two-column wrdata file; raises WaveError on anything else."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as err:
        raise WaveError(f"{path}: unreadable ({err.__class__.__name__})")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise WaveError(f"{path}:{number}: {len(fields)} columns, expected 2 (time, anode volts)")
        try:
            t, v = float(fields[0]), float(fields[1])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number: {line.strip()[:60]!r}")
        if math.isnan(t) or math.isnan(v) or math.isinf(t) or math.isinf(v):
            raise WaveError(f"{path}:{number}: NaN or infinite value")
        if rows and t <= rows[-1][0]:
            raise WaveError(f"{path}:{number}: time does not increase ({t:g} after {rows[-1][0]:g})")
        rows.append((t, v))
    if len(rows) < 2:
        raise WaveError(f"{path}: empty waveform ({len(rows)} samples)")
    return rows


def crossings(rows, level):
    """[(time, +1 rising or -1 falling)] where the waveform crosses level."""
    found = []
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if (v0 < level) != (v1 < level):
            t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            found.append((t, 1 if v1 > v0 else -1))
    return found


def events(rows, vex):
    """[(onset, breakdown, blind_end, rearm)] in seconds, by the definitions above."""
    low, high = 0.05 * vex, vex
    marks = sorted([(t, d, "low") for t, d in crossings(rows, low)]
                   + [(t, d, "high") for t, d in crossings(rows, high)])
    armed = rows[0][1] < low
    found, current = [], None
    for t, direction, which in marks:
        if current is None:
            if which == "low" and direction < 0:
                armed = True
            elif which == "low" and direction > 0 and armed:
                current = {"onset": t}
            continue
        if which == "high" and direction > 0 and "breakdown" not in current:
            current["breakdown"] = t
        elif which == "high" and direction < 0 and "breakdown" in current and "blind" not in current:
            current["blind"] = t
        elif which == "low" and direction < 0:
            if "breakdown" not in current:
                raise WaveError(f"event at {current['onset'] * 1e9:.3f} ns re-arms without reaching "
                                f"breakdown ({high:g} V)")
            if "blind" not in current:
                current["blind"] = t
            found.append((current["onset"], current["breakdown"], current["blind"], t))
            current = None
    if current is not None:
        raise WaveError(f"truncated: the event at {current['onset'] * 1e9:.3f} ns has no re-arm")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("wave", help="ngspice wrdata file: time (s), anode (V)")
    parser.add_argument("--vex", type=float, default=2.5, help="excess bias in volts (default 2.5)")
    args = parser.parse_args(argv)
    try:
        if not args.vex > 0:
            raise WaveError(f"--vex must be positive, not {args.vex:g}")
        found = events(read_wave(args.wave), args.vex)
    except WaveError as err:
        print(f"deadtime: {err}", file=sys.stderr)
        return 2
    print(f"events = {len(found)}")
    if found:
        dead = [rearm - onset for onset, _, _, rearm in found]
        blind = [blind - onset for onset, _, blind, _ in found]
        print(f"dead_ns = {sum(dead) / len(dead) * 1e9:.4f}")
        print(f"blind_ns = {sum(blind) / len(blind) * 1e9:.4f}")
    for number, (onset, breakdown, blind, rearm) in enumerate(found, 1):
        print(f"event {number}: onset {onset * 1e9:.4f} ns, quench {(breakdown - onset) * 1e9:.4f} ns, "
              f"blind {(blind - onset) * 1e9:.4f} ns, dead {(rearm - onset) * 1e9:.4f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
