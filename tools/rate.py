#!/usr/bin/env python3
"""Photon rate from the counted rate of a SPAD channel (nyaqc product code).

With T_D the channel's blind time (avalanche onset to the SPAD back above breakdown: from there a
photon fires it again, DR8), a counted rate n_c comes from a photon rate

    n_p = n_c / (1 - n_c T_D)

Two modes, each printing `counts = N`, `counted_rate_mhz = X` and `photon_rate_mhz = X`:

  Waveform mode   python3 tools/rate.py WAVE --dead-ns T [--vddl V]
      WAVE is a det_l waveform as ngspice's wrdata writes it: two columns, time in s and volts.
      Counts are rising crossings of VDDL/2 with hysteresis: after a count, det_l must fall
      below 0.4 VDDL before the next rise through VDDL/2 counts (noise on an edge counts once).
      A record that starts high counts its first rise only after it has fallen.
      n_c = counts / (last time - first time).

  Count mode      python3 tools/rate.py --counts FILE --width W --dead-ns T [--arm-ns A]
      FILE holds the gate controller's output, one window's count a line (R4-5, DR4). Each
      window is W clock cycles of 4 ns; its live time is W x 4 ns less the arming reset A (arm
      rising to the SPAD above breakdown; default ARM_NS_DEFAULT, the datasheet's figure).
      n_c = sum of counts / (windows x live time).

Lines that start with '#' are comments in either file. Rejected with a one-line error on stderr
and exit status 2: a missing, unreadable or empty file; in a waveform, a line of other than two
numbers, a NaN or infinite value, or time that does not rise; in a count file, a line that is
not one whole number 0..255, or a count of 255 (the controller's counter saturates there, so the
true count is unknown); W < 2 (or above the controller's 255); A < 0 or A >= W x 4 ns;
T_D <= 0; and n_c T_D >= 1 (no photon rate gives it).
"""

import argparse
import re
import sys

import deadtime   # tools/deadtime.py, beside this file: the waveform reader

CLOCK_NS = 4.0          # the gate controller's clock: 250 MHz
# arm rising to the arming reset's blind end (the SPAD above breakdown again) at tt, from the
# fitted model (model/nyaqc_channel_params.csv: T_ABL at tt, 1.951 ns, fit on 0d55a3d, the whole
# channel extracted, 2026-12-25)
ARM_NS_DEFAULT = 1.95
COUNT_MAX = 255         # the controller's 8-bit count saturates here


class RateError(Exception):
    """The input can't be corrected."""


class Parser(argparse.ArgumentParser):
    """argparse, but a usage error is one line and exit status 2."""

    def error(self, message):
        raise RateError(message)


def read_lines(path):
    try:
        return deadtime.read_lines(path)
    except deadtime.WaveError as err:
        raise RateError(str(err))


def read_wave(path):
    """[(t, v)] from a two-column wrdata file (tools/deadtime.py's reader)."""
    try:
        return deadtime.read_wave(path, "time, det_l volts")
    except deadtime.WaveError as err:
        raise RateError(str(err))


def count_rises(rows, vddl):
    """Rising crossings of vddl/2, each after a fall below 0.4 vddl (hysteresis)."""
    high_level, low_level = 0.5 * vddl, 0.4 * vddl
    high = rows[0][1] >= high_level
    counts = 0
    for _, v in rows[1:]:
        if not high and v >= high_level:
            counts += 1
            high = True
        elif high and v < low_level:
            high = False
    return counts


def read_counts(path):
    """[count] from a file of one window's count a line."""
    counts = []
    for number, line in enumerate(read_lines(path), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if not re.fullmatch(r"[0-9]+", text) or int(text) > COUNT_MAX:
            raise RateError(f"{path}:{number}: not a count 0..{COUNT_MAX}: {text[:60]!r}")
        if int(text) == COUNT_MAX:
            raise RateError(f"{path}:{number}: count {COUNT_MAX} is saturated (the true count is unknown)")
        counts.append(int(text))
    if not counts:
        raise RateError(f"{path}: no counts")
    return counts


def correct(counts, seconds, dead_ns):
    """(n_c, n_p) in 1/s."""
    n_c = counts / seconds
    load = n_c * dead_ns * 1e-9
    if load >= 1:
        raise RateError(f"n_c T_D = {load:.4f} >= 1: no photon rate gives this counted rate")
    return n_c, n_c / (1 - load)


def main(argv=None):
    parser = Parser(description=__doc__.split("\n\n")[0])
    parser.add_argument("wave", nargs="?", help="det_l waveform (wrdata: time s, volts)")
    parser.add_argument("--dead-ns", type=float, required=True, help="T_D, the blind time in ns")
    parser.add_argument("--vddl", type=float, default=1.2, help="det_l's high level in V (default 1.2)")
    parser.add_argument("--counts", help="count mode: one window's count a line")
    parser.add_argument("--width", type=int, help="count mode: window width in clock cycles")
    parser.add_argument("--arm-ns", type=float, default=ARM_NS_DEFAULT,
                        help=f"count mode: arming reset in ns (default {ARM_NS_DEFAULT})")
    try:
        args = parser.parse_args(argv)
        if not args.dead_ns > 0:
            raise RateError(f"--dead-ns must be positive, not {args.dead_ns:g}")
        if args.counts is not None:
            if args.wave is not None:
                raise RateError("give a waveform or --counts, not both")
            if args.width is None:
                raise RateError("--counts needs --width")
            if not 2 <= args.width <= COUNT_MAX:
                raise RateError(f"--width must be 2..{COUNT_MAX} clock cycles, not {args.width}")
            if not 0 <= args.arm_ns < args.width * CLOCK_NS:
                raise RateError(f"--arm-ns must be 0 or more and below the window's "
                                f"{args.width * CLOCK_NS:g} ns, not {args.arm_ns:g}")
            windows = read_counts(args.counts)
            counts = sum(windows)
            seconds = len(windows) * (args.width * CLOCK_NS - args.arm_ns) * 1e-9
        else:
            if args.wave is None:
                raise RateError("give a det_l waveform, or --counts FILE --width W")
            if args.width is not None:
                raise RateError("--width is for --counts")
            if not args.vddl > 0:
                raise RateError(f"--vddl must be positive, not {args.vddl:g}")
            rows = read_wave(args.wave)
            counts = count_rises(rows, args.vddl)
            seconds = rows[-1][0] - rows[0][0]
        n_c, n_p = correct(counts, seconds, args.dead_ns)
    except RateError as err:
        print(f"rate: {err}", file=sys.stderr)
        return 2
    print(f"counts = {counts}")
    print(f"counted_rate_mhz = {n_c * 1e-6:.6f}")
    print(f"photon_rate_mhz = {n_p * 1e-6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
