#!/usr/bin/env python3
"""Dead time and blind time of a SPAD anode waveform (nyaqc product code).

Reads an ngspice `wrdata` file of two columns, time in seconds and anode volts, and finds every
avalanche event by the definitions of the nyaqc plan, with V_EX the excess bias (default 2.5 V)
and the band the anode voltages -5%..+5% of V_EX (-0.125..+0.125 V): excess bias within 5%.

    armed        the anode is in the band
    onset        the anode rises through +5% of V_EX from the band, and goes on to breakdown;
                 a rise through +5% that falls back below it without reaching breakdown is no
                 event (hysteresis: noise on an edge, a runt)
    breakdown    the anode rises through V_EX: the SPAD is below breakdown (quenched)
    blind end    the anode first falls back through V_EX: the SPAD can fire again
    re-arm       the anode enters the band after the event and stays inside it until the next
                 onset (or the end of the record). An undershoot below -5% after a reset delays
                 re-arm to where the anode comes back above -5%. A runt above +5% (no event, by
                 the hysteresis above) leaves re-arm where it was: noise on the edge of a reset
                 or of the next onset moves no dead time.

    dead time  T_D   = re-arm - onset
    blind time T_B   = blind end - onset   (the T_D of the rate correction, DR8)

Crossings are interpolated linearly between samples. The waveform may start at any level (a
gated channel sits at VDDH); events are counted only after the first time the anode is armed.

Prints `events = N`, `dead_ns = X` and `blind_ns = X` (means over the events), then one line
per event. A missing, empty, unreadable, truncated (an event with no re-arm, or a rise through
+5% still without breakdown at the end), non-monotonic or NaN file, or one with other than two
columns, is rejected with a one-line error on stderr and exit status 2. A file with no event is
no error: it prints `events = 0` only. Lines that start with '#' are comments (ngspice writes
none; generated test cases carry one).
"""

import argparse
import math
import sys


class WaveError(Exception):
    """The waveform can't be measured."""


def read_lines(path):
    """The lines of a text file; raises WaveError if it is missing or unreadable."""
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as err:
        raise WaveError(f"{path}: unreadable ({err.__class__.__name__})")


def read_rows(path, columns, what):
    """[(t, v1, ...)] from a wrdata file of `columns` columns (time first; `what` names them in
    an error); raises WaveError on a line of another width, a non-number, NaN or infinity, time
    that does not rise, or fewer than two samples. Lines that start with '#' are comments."""
    rows = []
    for number, line in enumerate(read_lines(path), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != columns:
            raise WaveError(f"{path}:{number}: {len(fields)} columns, expected {columns} ({what})")
        try:
            values = tuple(float(f) for f in fields)
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number: {line.strip()[:60]!r}")
        if not all(math.isfinite(v) for v in values):
            raise WaveError(f"{path}:{number}: NaN or infinite value")
        if rows and values[0] <= rows[-1][0]:
            raise WaveError(f"{path}:{number}: time does not increase ({values[0]:g} after {rows[-1][0]:g})")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: empty waveform ({len(rows)} samples)")
    return rows


def read_wave(path, what="time, anode volts"):
    """[(t, v)] from a two-column wrdata file; raises WaveError on anything else."""
    return read_rows(path, 2, what)


def crossings(rows, level):
    """[(time, +1 rising or -1 falling)] where the waveform crosses level."""
    found = []
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if (v0 < level) != (v1 < level):
            t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            found.append((t, 1 if v1 > v0 else -1))
    return found


def band_marks(rows, vex):
    """Crossings of the three levels, in time order: [(time, +1/-1, 'under' | 'low' | 'high')]
    for -5% of V_EX, +5% of V_EX and V_EX."""
    low = 0.05 * vex
    return sorted([(t, d, "under") for t, d in crossings(rows, -low)]
                  + [(t, d, "low") for t, d in crossings(rows, low)]
                  + [(t, d, "high") for t, d in crossings(rows, vex)])


def events(rows, vex):
    """[(onset, breakdown, blind_end, rearm)] in seconds, by the definitions above."""
    low = 0.05 * vex
    v0 = rows[0][1]
    inside = -low <= v0 < low   # in the band now
    armed = inside              # has been in the band (events count only after that)
    found = []
    current = None              # a rise from the band: {"onset", "breakdown"?, "blind"?}
    pending = None              # a quenched event back at the band: {"rearm": entry or None}
    for t, direction, which in band_marks(rows, vex):
        if which == "under":
            inside = direction > 0
            armed = armed or inside
            if pending is not None:
                pending["rearm"] = t if inside else None
        elif which == "low" and direction > 0:
            inside = False
            if armed:
                current = {"onset": t}
        elif which == "low":        # falls through +5%: into the band (or on through it)
            inside = armed = True
            if current is not None and "breakdown" in current:
                current["rearm"] = t
                pending, current = current, None
            else:
                current = None      # a runt (no event), or the first fall from the gated level
        elif which == "high" and direction > 0:
            if current is not None and "breakdown" not in current:
                current["breakdown"] = t
                if pending is not None:     # this onset ends the previous event's band
                    found.append(pending)
                    pending = None
        elif current is not None and "breakdown" in current and "blind" not in current:
            current["blind"] = t
    if current is not None:
        what = "no re-arm" if "breakdown" in current else f"no breakdown ({vex:g} V)"
        raise WaveError(f"truncated: the event at {current['onset'] * 1e9:.3f} ns has {what}")
    if pending is not None:
        if pending["rearm"] is None:
            raise WaveError(f"truncated: the event at {pending['onset'] * 1e9:.3f} ns ends below "
                            f"the band (no re-arm)")
        found.append(pending)
    return [(e["onset"], e["breakdown"], e.get("blind", e["rearm"]), e["rearm"]) for e in found]


def rearm_after(rows, start, vex, stop=math.inf):
    """Re-arm at or after start, by the definition above, for an event in progress at start:
    where the anode enters the band and stays in it (runts aside) until the next onset (a rise
    from the band through +5% that reaches V_EX) or stop. None if it is not in the band then."""
    low = 0.05 * vex
    level = None
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 <= start <= t1:
            level = v0 + (v1 - v0) * (start - t0) / (t1 - t0) if t1 > t0 else v0
            break
    if level is None:
        raise WaveError(f"time {start:g} s is outside the waveform")
    rearm = start if -low <= level < low else None
    from_band = False       # above +5% in a rise that started in the band (a runt or an onset)
    for t, direction, which in band_marks(rows, vex):
        if t < start:
            continue
        if t >= stop:
            break
        if which == "under":
            rearm = t if direction > 0 else None
        elif which == "low" and direction > 0:
            from_band = rearm is not None
        elif which == "low":
            if rearm is None:
                rearm = t
            from_band = False
        elif which == "high" and direction > 0 and from_band:
            return rearm    # the next onset
    return rearm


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
