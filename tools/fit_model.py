#!/usr/bin/env python3
"""Fits the channel model's parameters (model/nyaqc_channel.sv) at each corner from transistor
runs of the block benches, and writes model/nyaqc_channel_params.csv. `make model` runs it.

    python3 tools/fit_model.py [--corners tt,ss_cold,...] [--out FILE]

For each corner of signoff/nyaqc.limits.toml it runs, one at a time and on one core,
`signoff sim CONFIG BENCH --corner C --samples 0 -j 1 --at vdd=V` (V the corner's VDDH) for
three benches, each on an extraction (holdoff_blk in signoff/holdoff.toml on the drawn
hold-off; event and retrigger in signoff/nyaqc.toml on the whole drawn channel), and reads what
each run left in build/signoff/NAME.sim.BENCH/spec/BENCH/C_vdd_V/ (NAME: the configuration's):

  holdoff_blk  run.log: T_ho (ev rising to ho falling) of the first event at each code, 00..11,
               at the corner's VDDH and iref = 2 uA. With K = 0.5 (the ramp falls from VDDH to
               its trip at ~VDDH/2), C(code) = T_ho 5 iref / (K VDDH) is the effective ramp
               capacitance; C_B, C_0, C_1 are its least-squares fit over the four codes.
  event        event.dat (anode, SPAD current, ho): onset (current through 100 uA), T_Q (to the
               anode through V_EX), end of hold-off (ho through VDDH/2), T_EV (onset to end of
               hold-off less the fitted T_ho at code 01), T_HB (end of hold-off to the anode back
               through V_EX), T_RB (to re-arm, tools/deadtime.py's band); and of the arming
               reset T_ABL (arm at 20.05 ns, the bench's arm source at VDDL/2, to the anode
               through V_EX) and T_ARB (to re-arm).
  retrigger    retrigger.dat (anode, SPAD current, det_l): T_DET (onset to det_l rising, the
               pairs' first photons), T_CUT (blind end to det_l falling), T_RT (blind end to
               det_l rising for the avalanche in the reset: the four pairs and the arming case).
               T_DIS (arm falling to det_l falling) is no bench's figure: it is taken as
               T_ABL + T_CUT (arm_h's delay, then ev cut as by rst).

It prints, per corner, the fit's residual at each code and a check the fit did not use: each
retrigger pair's second dead time, onset to re-arm, on transistors and by the model's equations.
Any failed run or missing figure stops it with a non-zero exit.
"""

import argparse
import csv
import io
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
from waves import WaveError, falling, read_columns, rearm_after, rising  # noqa: E402
from sim import NAMES  # noqa: E402

CONFIG = {"holdoff_blk": "holdoff", "event": "nyaqc", "retrigger": "nyaqc"}   # signoff/NAME.toml
LIMITS = ROOT / "signoff" / "nyaqc.limits.toml"
OUT = ROOT / "model" / "nyaqc_channel_params.csv"
VEX = 2.5
IREF = 2e-6
K = 0.5
T_ARM = 20.05e-9            # event's and retrigger's arm source: 0 to VDDL from 20 to 20.1 ns
T_PHOTON = 60e-9            # event's photon
T1, PAIR, PAIRS = 100e-9, 200e-9, 4     # retrigger's first photons
CODES = ("00", "01", "10", "11")


class FitError(Exception):
    """A run failed or a figure is missing."""


def corners():
    spec = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in spec["corner"]}


def sim(bench, corner):
    """Runs one bench at one corner, at that corner's own VDDH (--at vdd=...): a row of the bench
    that asks for another VDDH too (the off-pairing dead-time rows of event) is not run, so that
    its verdict, which the fit does not use, cannot fail the run. Returns the run folder."""
    name = CONFIG[bench]
    vdd = f"{corners()[corner]['vdd']:g}"
    cmd = ["signoff", "sim", f"signoff/{name}.toml", bench, "--corner", corner, "--samples", "0", "-j", "1",
           "--at", f"vdd={vdd}"]
    print(f"  {' '.join(cmd)}", flush=True)
    result = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / f"{corner}_vdd_{vdd}"
    if result.returncode != 0 or not folder.is_dir():
        raise FitError(f"{bench} at {corner} failed: {(result.stdout + result.stderr).strip()[-600:]}")
    return folder


def figures(path):
    """{name: value} of the `name = number` lines of a run log."""
    out = {}
    try:
        text = Path(path).read_text()
    except OSError:
        raise FitError(f"{path}: missing")
    for line in text.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            try:
                out[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return out


def first(times, what):
    if not times:
        raise FitError(f"no {what}")
    return times[0]


def fit_caps(t_ho, vddh):
    """Least-squares C_B, C_0, C_1 (fF) over the four codes; returns them and C per code."""
    c = {code: t_ho[code] * 1e-9 * 5 * IREF / (K * vddh) * 1e15 for code in CODES}
    c_b = (3 * c["00"] + c["01"] + c["10"] - c["11"]) / 4
    c_0 = (c["01"] - c["00"] + c["11"] - c["10"]) / 2
    c_1 = (c["10"] - c["00"] + c["11"] - c["01"]) / 2
    return c_b, c_0, c_1, c


def t_ho_of(p, code, vddh):
    c = p["C_B"] + (p["C_0"] if code[1] == "1" else 0) + (p["C_1"] if code[0] == "1" else 0)
    return c * 1e-15 * p["K"] * vddh / (5 * IREF) * 1e9


def fit_corner(name, corner):
    vddh, vddl = corner["vdd"], corner["params"]["vddl"]
    p = {"K": K}

    # ---- hold-off block: T_ho per code ----
    run = figures(sim("holdoff_blk", name) / "run.log")
    try:
        t_ho = {code: run[f"t_ho_c{code}_first_ns"] for code in CODES}
    except KeyError as err:
        raise FitError(f"holdoff_blk at {name}: no {err.args[0]}")
    p["C_B"], p["C_0"], p["C_1"], c = fit_caps(t_ho, vddh)
    for code in CODES:
        fitted = t_ho_of(p, code, vddh)
        print(f"  T_ho code {code}: holdoff_blk {t_ho[code]:.4f} ns, fit {fitted:.4f} ns "
              f"({100 * (fitted - t_ho[code]) / t_ho[code]:+.3f} %)")

    # ---- event: quench, end of hold-off, reset, arming ----
    w = read_columns(sim("event", name) / "event.dat", ["anode", "im", "ho", "vddh"])
    onset = first(rising(w["im"], 0.1, T_PHOTON - 1e-9, T_PHOTON + 2e-9), "avalanche at the photon")
    quenched = first(rising(w["anode"], VEX, onset), "quench")
    t_end = first(falling(w["ho"], vddh / 2, onset + 1e-9), "end of hold-off")
    blind = first(falling(w["anode"], VEX, t_end - 1e-9), "blind end")
    rearm = rearm_after(w["anode"], blind, VEX)
    if rearm is None:
        raise FitError(f"event at {name}: no re-arm")
    arm_blind = first(falling(w["anode"], VEX, T_ARM - 1e-9, onset), "arming reset")
    arm_rearm = rearm_after(w["anode"], arm_blind, VEX, onset - 1e-9)
    if arm_rearm is None:
        raise FitError(f"event at {name}: no re-arm after arming")
    ns = 1e9
    p["T_Q"] = (quenched - onset) * ns
    p["T_EV"] = (t_end - onset) * ns - t_ho_of(p, "01", vddh)
    p["T_HB"] = (blind - t_end) * ns
    p["T_RB"] = (rearm - blind) * ns
    p["T_ABL"] = (arm_blind - T_ARM) * ns
    p["T_ARB"] = (arm_rearm - arm_blind) * ns
    print(f"  event: onset {onset * ns:.4f} ns, dead {(rearm - onset) * ns:.4f} ns, "
          f"blind {(blind - onset) * ns:.4f} ns")

    # ---- retrigger: det_l timing, the reset window ----
    w = read_columns(sim("retrigger", name) / "retrigger.dat", ["anode", "im", "det_l"])
    half = vddl / 2
    det, cut, rt, checks = [], [], [], []
    arm_onset = first(rising(w["im"], 0.1, T_ARM - 5e-9, T1 - 10e-9), "arming case's avalanche")
    arm_b = first(falling(w["anode"], VEX, T_ARM - 1e-9, arm_onset + 1e-9), "arming case's blind end")
    rt.append(first(rising(w["det_l"], half, arm_onset), "arming case's det_l") - arm_b)
    for k in range(PAIRS):
        t1 = T1 + k * PAIR
        on1 = first(rising(w["im"], 0.1, t1 - 1e-9, t1 + 2e-9), f"pair {k + 1}'s first avalanche")
        on2 = first(rising(w["im"], 0.1, t1 + 5e-9, t1 + PAIR - 10e-9), f"pair {k + 1}'s second avalanche")
        det.append(first(rising(w["det_l"], half, on1), "det_l of a first photon") - on1)
        b1 = first(falling(w["anode"], VEX, on1 + 5e-9), "first event's blind end")
        cut.append(first(falling(w["det_l"], half, on1 + 5e-9), "det_l's fall") - b1)
        rt.append(first(rising(w["det_l"], half, b1), "det_l of the avalanche in the reset") - b1)
        b2 = first(falling(w["anode"], VEX, on2 + 5e-9), "second event's blind end")
        re2 = rearm_after(w["anode"], b2, VEX, t1 + PAIR - 10e-9)
        if re2 is None:
            raise FitError(f"retrigger at {name}: pair {k + 1}'s second event does not re-arm")
        checks.append((on2, b1, re2))
    p["T_DET"] = sum(det) / len(det) * ns
    p["T_CUT"] = sum(cut) / len(cut) * ns
    p["T_RT"] = sum(rt) / len(rt) * ns
    p["T_DIS"] = p["T_ABL"] + p["T_CUT"]
    print(f"  retrigger: T_DET {min(det) * ns:.4f}..{max(det) * ns:.4f}, T_CUT {min(cut) * ns:.4f}.."
          f"{max(cut) * ns:.4f}, T_RT {min(rt) * ns:.4f}..{max(rt) * ns:.4f} ns (arming case first)")
    for k, (on2, b1, re2) in enumerate(checks, 1):
        # the model: the avalanche in the reset starts its hold-off when the reset ends
        t_rst = b1 * ns + p["T_RT"] - p["T_DET"]
        model = t_rst + p["T_EV"] + t_ho_of(p, "01", vddh) + p["T_HB"] + p["T_RB"] - on2 * ns
        spice = (re2 - on2) * ns
        print(f"  check, pair {k}: dead time of the avalanche in the reset {spice:.4f} ns on "
              f"transistors, {model:.4f} ns by the model ({100 * (model - spice) / spice:+.3f} %)")
    bad = [n for n in NAMES if not (math.isfinite(p[n]) and p[n] > 0)]
    if bad:
        raise FitError(f"at {name}: parameters not positive: {', '.join(bad)}")
    return p


def describe():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corners", help="comma-separated corners (default: all of the limits file)")
    parser.add_argument("--out", default=str(OUT), help=f"parameter file (default {OUT.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    table = corners()
    names = args.corners.split(",") if args.corners else list(table)
    fitted = {}
    try:
        for name in names:
            if name not in table:
                raise FitError(f"no corner {name} in {LIMITS.name}")
            print(f"{name}:", flush=True)
            fitted[name] = fit_corner(name, table[name])
    except (FitError, WaveError) as err:
        print(f"fit_model: {err}", file=sys.stderr)
        return 1
    text = io.StringIO()
    text.write(f"# generated by `make model` (python3 tools/fit_model.py) from signoff sim runs of holdoff_blk, "
               f"event and retrigger on {describe()}; do not edit\n")
    text.write("# times in ns, C_B C_0 C_1 in fF (effective, with K); the equations are in model/nyaqc_channel.sv\n")
    out = csv.writer(text, lineterminator="\n")
    out.writerow(["corner", *NAMES])
    for name, p in fitted.items():
        out.writerow([name, *(f"{p[n]:.5f}" for n in NAMES)])
    Path(args.out).write_text(text.getvalue())
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
