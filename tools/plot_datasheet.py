#!/usr/bin/env python3
"""Draws the datasheet's curves (docs/datasheet.md) from a sign-off run. It simulates nothing.

    python3 tools/plot_datasheet.py SIGNOFF_DIR OUTDIR "RUN TEXT" [--rate CURVE.csv] [--gds GDS] [--only NAME ...]

SIGNOFF_DIR is the folder that `signoff run signoff/nyaqc.toml` leaves (build/signoff/nyaqc). The
script reads its spec/values.csv, the waveform files and post logs that the benches wrote into
spec/BENCH/CORNER/ (mismatch samples in spec/BENCH/CORNER_sample_N/, the off-pairings of VDDH
in spec/event/CORNER_vdd_V/), and the channel's GDS as that run extracted it
(cells/nyaqc_channel/flat.gds). RUN TEXT names the run ("CI run 5, commit 13642cf"); every plot
carries it in a footnote with the files it was drawn from. `make datasheet` runs it into docs/.

    nyaqc_event.png      bench event at tt: anode, ho and det_l over the whole record (gated,
                         armed at 20 ns, the photon at 60 ns, hold-off, reset, re-armed), and
                         the quench around the onset
    nyaqc_dead_code.png  dead time against the hold-off code at the five corners, first and
                         second event after arming (bench codes)
    nyaqc_dead_temp.png  dead time at code 01 against temperature at the five corners and at the
                         two off-pairings of VDDH (DR7) (bench event)
    nyaqc_retrigger.png  charge and quench delay of an avalanche against the anode's voltage when
                         its photon arrives: armed (bench event, 0 V) and in a reset (bench
                         retrigger: the arming reset at 1.5 V, the end-of-hold-off reset at 2.0,
                         1.5, 1.0, 0.5 V); mismatch samples of retrigger in grey where the run has them
    nyaqc_mismatch.png   histogram of the dead time over the fixed-seed mismatch samples of bench
                         event, a colour a corner
    nyaqc_rate.png       counted and corrected rate against photon rate, and the correction's
                         error against n_c T_D, from the curve of make rate (--rate, default
                         build/rate/curve.csv); if that file does not exist the plot says
                         'not built' and the script goes on
    nyaqc_layout.png     the drawn channel as the run extracted it, to scale in um (--gds names
                         another GDS of the channel, e.g. build/layout/nyaqc_channel.gds)

Every other figure comes from a file of the run: a missing, empty or garbled input stops the
script with a one-line error and exit status 2, as does a PNG of 150 kB or more.
"""

import argparse
import csv
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from waves import WaveError, read_columns, rising, value_at  # noqa: E402  (the benches' reader)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

MAX_BYTES = 150_000
DPI = 100
VEX = 2.5                         # excess bias of the benches' SPAD (bench/spad.sp), V
EVENT_ARM_NS, EVENT_PHOTON_NS = 20, 60          # bench/event.sp: t_arm, t_photon
DEAD_MIN, DEAD_MAX = 25.5, 34.5   # locked row dead_time, ns
CHARGE_MAX, QUENCH_MAX = 0.8, 3.0               # locked rows avalanche_charge, quench_delay
RATE_ERR_MAX = 1.0                # stretch row rate_recovery, %
CODE_DESIGN_NS = {"00": 20, "01": 30, "10": 40, "11": 50}   # design dead time per code (codes_* rows)
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
          "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
RATE_COLUMNS = ("photon_rate_mhz", "counted_rate_mhz", "corrected_rate_mhz", "nctd")
PLOTS = ("event", "dead_code", "dead_temp", "retrigger", "mismatch", "rate", "layout")


class InputError(Exception):
    """An input of the run is missing or can't be read."""


def corners():
    """[(name, temp, vdd, vddl)] of the locked corners, in their file's order."""
    limits = tomllib.loads((ROOT / "signoff" / "nyaqc.limits.toml").read_text())
    return [(c["name"], c["temp"], c["vdd"], c["params"]["vddl"]) for c in limits["corner"]]


def need(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise InputError(f"{path}: missing or empty")
    return path


def waves(path, names):
    try:
        return read_columns(need(path), names)
    except WaveError as err:
        raise InputError(str(err))


def post_figure(path, name):
    """The one value printed as `name = number` in a post log."""
    values = []
    for line in need(path).read_text(errors="replace").splitlines():
        m = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
        if m:
            try:
                values.append(float(m.group(1)))
            except ValueError:
                raise InputError(f"{path}: not a number in {line.strip()!r}")
    if len(values) != 1:
        raise InputError(f"{path}: {len(values)} lines '{name} = ...', expected one")
    return values[0]


def sample_folders(bench_dir):
    """{corner: [folder of each mismatch sample, by sample number]} of one bench."""
    out = {}
    for folder in bench_dir.glob("*_sample_*"):
        corner, _, number = folder.name.rpartition("_sample_")
        if not number.isdigit():
            raise InputError(f"{folder}: not a sample folder CORNER_sample_N")
        out.setdefault(corner, []).append((int(number), folder))
    return {c: [f for _, f in sorted(v)] for c, v in out.items()}


class Values:
    """spec/values.csv of the run: row, where, value, unit, netlist."""

    def __init__(self, path):
        try:
            with open(need(path), newline="") as stream:
                self.rows = list(csv.DictReader(stream))
            for rec in self.rows:
                rec["value"] = float(rec["value"])
        except (KeyError, TypeError, ValueError, csv.Error) as err:
            raise InputError(f"{path}: garbled ({err.__class__.__name__}: {err})")
        self.path = path

    def get(self, row, where):
        """The one value of row at where (a corner, 'ss_cold vdd=3.63')."""
        got = [r["value"] for r in self.rows if r["row"] == row and r["where"] == where]
        if len(got) != 1:
            raise InputError(f"{self.path}: {len(got)} values of row {row} at '{where}', expected one")
        return got[0]

    def find(self, row, where_start):
        """[(where, value)] of row whose where begins with where_start."""
        return [(r["where"], r["value"]) for r in self.rows
                if r["row"] == row and r["where"].startswith(where_start)]


def footnote(fig, run, source):
    fig.text(0.01, 0.008, f"Run: {run}.\n{source}", fontsize=6.5, color="0.3", ha="left", va="bottom")


def save(fig, path, palette=False):
    """Writes the figure; palette=True stores it with 128 colours (the layout's hatching)."""
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    if palette:
        from PIL import Image   # Pillow comes with matplotlib
        with Image.open(path) as image:
            image.convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        raise InputError(f"{path}: {size} bytes, over the datasheet's {MAX_BYTES} bytes a plot")
    print(f"wrote {path} ({size} bytes)")


def window(rows, start, stop, t0=0.0):
    """(times in ns from t0, values) of rows within [start, stop] s."""
    pts = [(t, v) for t, v in rows if start <= t <= stop]
    return [(t - t0) * 1e9 for t, _ in pts], [v for _, v in pts]


def onset_near(im, photon_s, what):
    """The avalanche onset (SPAD current above 100 uA; V(im) is in mA) within 2 ns of a photon."""
    found = rising(im, 0.1, photon_s, photon_s + 2e-9)
    if len(found) != 1:
        raise InputError(f"{what}: {len(found)} avalanches at the {photon_s * 1e9:g} ns photon, expected one")
    return found[0]


# ---- plots ----------------------------------------------------------------------------------

def plot_event(spec, out, run, values):
    folder = spec / "event" / "tt"
    ev = waves(folder / "event.dat", ["anode", "im", "ho", "vddh"])
    det = waves(folder / "event_detl.dat", ["det_l"])["det_l"]
    onset = onset_near(ev["im"], EVENT_PHOTON_NS * 1e-9, folder / "event.dat")
    quench, dead = values.get("quench_delay", "tt"), values.get("dead_time", "tt")
    reset, charge = values.get("reset_time", "tt"), values.get("avalanche_charge", "tt")
    vddh, vddl = ev["vddh"][0][1], max(v for _, v in det)
    end = ev["anode"][-1][0]
    t_on = onset * 1e9
    lo, hi = onset - 1e-9, onset + 4e-9

    fig = plt.figure(figsize=(8.2, 6.0))
    grid = fig.add_gridspec(3, 2, width_ratios=(3, 1), height_ratios=(2, 1, 1))
    a = fig.add_subplot(grid[0, 0])
    h = fig.add_subplot(grid[1, 0], sharex=a)
    d = fig.add_subplot(grid[2, 0], sharex=a)
    za = fig.add_subplot(grid[0, 1])
    zh = fig.add_subplot(grid[1, 1], sharex=za)
    zd = fig.add_subplot(grid[2, 1], sharex=za)
    a.plot(*window(ev["anode"], 0, end), color="tab:blue", lw=1.2)
    h.plot(*window(ev["ho"], 0, end), color="tab:red", lw=1.2)
    d.plot(*window(det, 0, end), color="tab:green", lw=1.2)
    za.plot(*window(ev["anode"], lo, hi, onset), color="tab:blue", lw=1.2, label="anode (V)")
    za.plot(*window(ev["im"], lo, hi, onset), color="tab:purple", lw=1, label="SPAD current (mA)")
    zh.plot(*window(ev["ho"], lo, hi, onset), color="tab:red", lw=1.2)
    zd.plot(*window(det, lo, hi, onset), color="tab:green", lw=1.2)
    for ax in (a, za):
        ax.axhline(VEX, color="0.6", lw=0.8, ls=":")
        ax.set_ylim(-0.4, vddh + 0.4)
    a.text(1, VEX + 0.06, "V_EX 2.5 V: the SPAD is below breakdown above it", fontsize=6.5, color="0.4")
    for t, text in ((EVENT_ARM_NS, "arm rises"), (t_on, "onset"), (t_on + dead, "re-arm")):
        for ax in (a, h, d):
            ax.axvline(t, color="0.5", lw=0.7, ls="--")
        a.text(t + 0.8, vddh + 0.12, text, fontsize=7, color="0.3")
    a.annotate("", xy=(t_on + dead, 1.2), xytext=(t_on, 1.2), arrowprops=dict(arrowstyle="<->", lw=0.8, color="0.2"))
    a.text(t_on + dead / 2, 1.3, f"dead time {dead:.2f} ns", fontsize=7, ha="center", va="bottom")
    for ax in (za, zh, zd):
        ax.axvline(0, color="0.5", lw=0.7, ls="--")
    za.axvline(quench, color="0.5", lw=0.7, ls="--")
    za.legend(fontsize=6, loc="center right")
    za.set_title("the quench, from the onset", fontsize=8)
    a.set_ylabel("anode (V)")
    h.set_ylabel("ho (V)")
    d.set_ylabel("det_l (V)")
    for ax in (h, zh):
        ax.set_ylim(-0.4, vddh + 0.4)
    for ax in (d, zd):
        ax.set_ylim(-0.15, vddl + 0.2)
    d.set_xlabel("time (ns)")
    d.set_xlim(0, end * 1e9)
    zd.set_xlabel("ns from onset")
    for ax in (a, h, d, za, zh, zd):
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    fig.suptitle(f"One photon on the armed channel at tt, code 01: quench delay {quench:.2f} ns, reset "
                 f"{reset:.2f} ns, charge {charge:.3f} pC, dead time {dead:.2f} ns", fontsize=9)
    footnote(fig, run, "Bench event at tt, the whole channel extracted: spec/event/tt/event.dat (anode, SPAD current, ho) and "
             "event_detl.dat (det_l at a kit buffer on VDDL);\nthe figures in the title from spec/values.csv. "
             "Onset: the SPAD current above 100 uA.")
    fig.tight_layout(rect=(0, 0.06, 1, 0.96))
    save(fig, out / "nyaqc_event.png")


def plot_dead_code(spec, out, run, values):
    fig, (a, b) = plt.subplots(1, 2, figsize=(8.2, 4.4))
    codes = list(CODE_DESIGN_NS)
    for i, code in enumerate(codes):
        design = CODE_DESIGN_NS[code]
        a.fill_between([i - 0.3, i + 0.3], 0.85 * design, 1.15 * design, color="0.9", lw=0)
    b.axhspan(-15, 15, color="0.92", lw=0)
    for name, temp, vdd, _ in corners():
        first = [values.get(f"codes_c{c}", name) for c in codes]
        second = [values.get(f"codes_c{c}_second", name) for c in codes]
        a.plot(range(4), first, "o-", color=COLORS[name], ms=4, lw=1,
               label=f"{name} ({temp} C, VDDH {vdd:g} V)")
        a.plot(range(4), second, "x", color=COLORS[name], ms=6)
        for got, style in ((first, "o-"), (second, "x")):
            b.plot(range(4), [100 * (v / CODE_DESIGN_NS[c] - 1) for v, c in zip(got, codes)], style,
                   color=COLORS[name], ms=4 if style == "o-" else 6, lw=1)
    for ax in (a, b):
        ax.set_xticks(range(4), codes)
        ax.set_xlabel("hold-off code (code1 code0)")
        ax.grid(alpha=0.3)
    a.set_ylabel("dead time, onset to re-arm (ns)")
    b.set_ylabel("dead time against its design value (%)")
    b.set_ylim(-20, 20)
    a.legend(fontsize=7, loc="upper left")
    fig.suptitle("Dead time against hold-off code: o first event after arming, x second event; "
                 "grey: design value 20/30/40/50 ns +-15%", fontsize=8.5)
    footnote(fig, run, "Bench codes at the five corners, the whole channel extracted: rows codes_c00 .. codes_c11_second "
             "of spec/values.csv.")
    fig.tight_layout(rect=(0, 0.06, 1, 0.95))
    save(fig, out / "nyaqc_dead_code.png")


def plot_dead_temp(spec, out, run, values):
    table = corners()
    fig, ax = plt.subplots(figsize=(8.2, 4.4))
    ax.axhspan(DEAD_MIN, DEAD_MAX, color="0.92", lw=0)
    for process, marker in (("tt", "s"), ("ss", "o"), ("ff", "^")):
        pts = [(temp, values.get("dead_time", name), vdd) for name, temp, vdd, _ in table
               if name.split("_")[0] == process]
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker + "-", color="black", ms=5, lw=1,
                label=f"{process}, VDDH {pts[0][2]:g} V (the specification's pairing)")
    offpairs = (("dead_time_offpair_ss", "ss", 3.63, "o"), ("dead_time_offpair_ff", "ff", 2.97, "^"))
    for row, process, vdd, marker in offpairs:
        pts = [(temp, values.get(row, f"{name} vdd={vdd:g}")) for name, temp, _, _ in table
               if name.split("_")[0] == process]
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker + "--", color="tab:red", mfc="none",
                ms=6, lw=1, label=f"{process}, VDDH {vdd:g} V (off the pairing, DR7)")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("dead time, onset to re-arm (ns)")
    ax.set_title("Dead time at code 01 against temperature; grey: 30 ns +-15% (row dead_time)", fontsize=9)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
    ax.grid(alpha=0.3)
    footnote(fig, run, "Bench event, the whole channel extracted: rows dead_time, dead_time_offpair_ss and "
             "dead_time_offpair_ff of spec/values.csv.")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    save(fig, out / "nyaqc_dead_temp.png")


def retrigger_cases(post_log):
    """[(label, anode V when the photon arrives, charge pC, quench ns)] of one retrigger run: the
    arming case, then the four pairs, from the lines its post script prints."""
    cases, current = [], None
    for line in need(post_log).read_text(errors="replace").splitlines():
        head = (re.match(r"(arming): photon as the anode falls through ([-\d.]+) V", line)
                or re.match(r"(pair \d): second photon at anode ([-\d.]+) V", line))
        if head:
            current = {"label": head.group(1), "level": float(head.group(2))}
            cases.append(current)
            continue
        m = re.fullmatch(r"(charge_pc|quench_ns) = (\S+)", line.strip())
        if m and current is not None:
            try:
                current[m.group(1)] = float(m.group(2))
            except ValueError:
                raise InputError(f"{post_log}: not a number in {line.strip()!r}")
    if len(cases) != 5 or any("charge_pc" not in c or "quench_ns" not in c for c in cases):
        raise InputError(f"{post_log}: expected the arming case and four pairs, each with charge_pc and quench_ns")
    return [(c["label"], c["level"], c["charge_pc"], c["quench_ns"]) for c in cases]


def plot_retrigger(spec, out, run, values):
    base = spec / "retrigger"
    fig, (a, b) = plt.subplots(1, 2, figsize=(8.2, 4.6))
    samples = sample_folders(base)
    for corner in sorted(samples):
        # each case's range over the corner's mismatch samples: a grey bar beside its level
        spread = {}
        for folder in samples[corner]:
            for label, level, charge, quench in retrigger_cases(folder / "post.log"):
                spread.setdefault((label, level), []).append((charge, quench))
        for (label, level), got in spread.items():
            for ax, k in ((a, 0), (b, 1)):
                ax.plot([level + 0.07] * 2, [min(g[k] for g in got), max(g[k] for g in got)], "-",
                        color="0.55", lw=2.5, solid_capstyle="butt", zorder=2)
    for name, _, _, _ in corners():
        cases = retrigger_cases(base / name / "post.log")
        pairs = [c for c in cases if c[0] != "arming"]
        arming = cases[0]
        ev = waves(spec / "event" / name / "event.dat", ["anode", "im", "ho", "vddh"])
        try:
            armed_level = value_at(ev["anode"], EVENT_PHOTON_NS * 1e-9)
        except WaveError as err:
            raise InputError(f"{spec / 'event' / name / 'event.dat'}: {err}")
        armed = (armed_level, values.get("avalanche_charge", name), values.get("quench_delay", name))
        for ax, k in ((a, 2), (b, 3)):
            ax.plot([c[1] for c in pairs], [c[k] for c in pairs], "o-", color=COLORS[name], ms=4, lw=1,
                    label=name, zorder=3)
            ax.plot(arming[1], arming[k], "v", color=COLORS[name], ms=6, zorder=3)
            ax.plot(armed[0], armed[k - 1], "s", color=COLORS[name], ms=5, mfc="none", zorder=3)
    a.axhline(CHARGE_MAX, color="tab:red", lw=0.8, ls="--")
    b.axhline(QUENCH_MAX, color="tab:red", lw=0.8, ls="--")
    a.set_ylabel("avalanche charge (pC)")
    b.set_ylabel("quench delay, onset to anode > 2.5 V (ns)")
    for ax in (a, b):
        ax.set_xlabel("anode voltage when the photon arrives (V)")
        ax.set_xlim(-0.2, 2.3)
        ax.grid(alpha=0.3)
    a.set_ylim(0, CHARGE_MAX * 1.1)
    b.set_ylim(0, QUENCH_MAX * 1.1)
    a.legend(fontsize=7, loc="lower right")
    counts = ", ".join(f"{len(samples[c])} at {c}" for c in sorted(samples))
    note = f"; grey bar: range over the mismatch samples ({counts})" if samples else ""
    fig.suptitle("Charge and quench delay against the anode's voltage when the photon arrives\n"
                 "square: armed (bench event); v: in the arming reset; o: in the end-of-hold-off reset\n"
                 "dashed: limit" + note, fontsize=8.5)
    footnote(fig, run, "Benches retrigger (charge_pc, quench_ns and the photon's anode level from "
             "spec/retrigger/*/post.log) and event (rows avalanche_charge and\nquench_delay of spec/values.csv, "
             "the anode at the photon from spec/event/CORNER/event.dat), the whole channel extracted.")
    fig.tight_layout(rect=(0, 0.07, 1, 0.91))
    save(fig, out / "nyaqc_retrigger.png")


def plot_mismatch(spec, out, run, values):
    groups = sample_folders(spec / "event")
    if not groups:
        raise InputError(f"{spec / 'event'}: no mismatch sample folders (CORNER_sample_N)")
    order = [c[0] for c in corners()]
    unknown = sorted(set(groups) - set(order))
    if unknown:
        raise InputError(f"{spec / 'event'}: samples at corners not in the limits: {', '.join(unknown)}")
    fig, ax = plt.subplots(figsize=(7.2, 4.6))
    ax.axvspan(DEAD_MIN, DEAD_MAX, color="0.95", lw=0)
    data = {name: [post_figure(f / "post.log", "dead_ns") for f in groups[name]] for name in order if name in groups}
    lo = math.floor(min(min(v) for v in data.values()) * 5) / 5 - 0.2
    hi = math.ceil(max(max(v) for v in data.values()) * 5) / 5 + 0.2
    bins = [lo + 0.1 * i for i in range(int(round((hi - lo) / 0.1)) + 1)]
    for name, got in data.items():
        mean = sum(got) / len(got)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in got) / (len(got) - 1)) if len(got) > 1 else 0.0
        ax.hist(got, bins=bins, color=COLORS[name], alpha=0.75,
                label=f"{name}: {len(got)} samples, mean {mean:.2f} ns, sigma {sigma:.3f} ns "
                      f"({100 * sigma / mean:.2f}%)")
    ax.set_xlim(lo, hi)
    ax.set_xlabel("dead time at code 01, onset to re-arm (ns)")
    ax.set_ylabel("samples in 0.1 ns")
    title = "Dead time over the fixed-seed mismatch samples of bench event, a colour a corner"
    sigma_rows = values.find("dead_time_sigma", "tt")
    if len(sigma_rows) == 1:
        title += f"\nrow dead_time_sigma (tt): sigma/mean {100 * sigma_rows[0][1]:.2f}% (at most 2%)"
    ax.set_title(title, fontsize=8.5)
    ax.set_ylim(0, ax.get_ylim()[1] * 1.6)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(alpha=0.3)
    footnote(fig, run, "Bench event, the whole channel extracted: dead_ns of spec/event/CORNER_sample_N/post.log;\n"
             "mean and sample sigma a corner computed by the plotting script from those values.")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    save(fig, out / "nyaqc_mismatch.png")


def plot_rate_not_built(curve, out, run):
    fig, ax = plt.subplots(figsize=(6.4, 2.2))
    ax.axis("off")
    ax.text(0.5, 0.6, "Counted and corrected rate against photon rate: not built", ha="center", fontsize=11)
    ax.text(0.5, 0.35, f"{curve} does not exist: make rate writes it.", ha="center", fontsize=8, color="0.3")
    footnote(fig, run, "Drawn by tools/plot_datasheet.py without the rate curve.")
    save(fig, out / "nyaqc_rate.png")
    print(f"plot_datasheet: rate curve not built ({curve} does not exist); nyaqc_rate.png says so")


def plot_rate(curve, out, run):
    if not curve.exists():
        return plot_rate_not_built(curve, out, run)
    try:
        with open(need(curve), newline="") as stream:
            reader = csv.DictReader(stream)
            header = reader.fieldnames or []
            rows = list(reader)
    except (csv.Error, UnicodeDecodeError) as err:
        raise InputError(f"{curve}: garbled ({err})")
    missing = [c for c in RATE_COLUMNS if c not in header]
    if missing:
        raise InputError(f"{curve}: no column {', '.join(missing)} in its header")
    if not rows:
        raise InputError(f"{curve}: no points")
    try:
        pts = sorted(tuple(float(r[c]) for c in RATE_COLUMNS) for r in rows)
    except (TypeError, ValueError):
        raise InputError(f"{curve}: a value is not a number")
    if any(not math.isfinite(v) for p in pts for v in p):
        raise InputError(f"{curve}: a value is NaN or infinite")
    if any(p[0] <= 0 for p in pts):
        raise InputError(f"{curve}: a photon rate is not positive")
    photon, counted, corrected, nctd = zip(*pts)
    err = [100 * (c - p) / p for p, c in zip(photon, corrected)]   # signed, % of the photon rate
    fig, (a, b) = plt.subplots(1, 2, figsize=(8.0, 4.0))
    a.plot(photon, photon, color="0.6", lw=1, ls=":", label="photon rate")
    a.plot(photon, counted, "o-", ms=3, lw=1, color="tab:blue", label="counted n_c")
    a.plot(photon, corrected, "s", ms=5, color="tab:green", mfc="none", label="corrected n_c/(1 - n_c T_D)")
    a.set_xlabel("photon rate (MHz)")
    a.set_ylabel("rate (MHz)")
    a.legend(fontsize=7)
    b.axhspan(-RATE_ERR_MAX, RATE_ERR_MAX, color="0.92", lw=0)
    b.plot(nctd, err, "o-", ms=3, lw=1, color="tab:green")
    b.axvline(0.2, color="0.5", lw=0.7, ls="--")
    b.set_xlabel("n_c T_D")
    b.set_ylabel("(corrected - photon rate) / photon rate (%)")
    span = max(2 * RATE_ERR_MAX, 1.2 * max(abs(e) for e in err))
    b.set_ylim(-span, span)
    for ax in (a, b):
        ax.grid(alpha=0.3)
    fig.suptitle("Rate correction on the model (tt), seeded Poisson photons; grey: +-1% (row rate_recovery "
                 "at n_c T_D = 0.2)", fontsize=8.5)
    footnote(fig, run, f"make rate: {curve} ({len(pts)} points; columns {', '.join(RATE_COLUMNS)}).")
    fig.tight_layout(rect=(0, 0.06, 1, 0.95))
    save(fig, out / "nyaqc_rate.png")


def plot_layout(gds, out, run, signoff_dir):
    gds = need(gds)
    try:
        import klayout.db as kdb
        import klayout.lay as klay
    except ImportError as err:
        raise InputError(f"klayout module: {err} (pip install -r requirements.txt)")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise InputError(f"{gds}: unreadable ({err})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{gds}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    lyp = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(need(lyp)))
    view.max_hier()
    view.zoom_box(box)
    width_px = 1100
    height_px = max(200, int(width_px * box.height() / box.width()))
    with tempfile.TemporaryDirectory() as tmp:
        raw = Path(tmp) / "channel.png"
        view.save_image(str(raw), width_px, height_px)
        image = plt.imread(str(raw))
    # The view keeps the box's aspect and centres it: map the image back to um by its own size.
    scale = max(box.width() / width_px, box.height() / height_px)
    cx, cy = box.center().x, box.center().y
    extent = (cx - scale * width_px / 2, cx + scale * width_px / 2,
              cy - scale * height_px / 2, cy + scale * height_px / 2)
    fig, ax = plt.subplots(figsize=(8.2, 0.9 + 8.2 * height_px / width_px))
    ax.imshow(image, extent=extent, interpolation="antialiased")
    ax.set_xlabel("um")
    ax.set_ylabel("um")
    ax.tick_params(labelsize=7)
    ax.set_title(f"nyaqc_channel as drawn (core, hold-off, lsup, lsdown): {box.width():.1f} um x "
                 f"{box.height():.1f} um", fontsize=9)
    where = (f"{gds.relative_to(signoff_dir)} of the run folder" if gds.is_relative_to(signoff_dir) else str(gds))
    footnote(fig, run, f"The channel's GDS ({where}), drawn with the kit's layer colours (sg13g2.lyp), "
             "all levels flattened.")
    fig.tight_layout(rect=(0, 0.07, 1, 1))
    save(fig, out / "nyaqc_layout.png", palette=True)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("signoff_dir", type=Path, help="build/signoff/nyaqc of a signoff run")
    parser.add_argument("outdir", type=Path, help="where the PNGs go (docs/)")
    parser.add_argument("run", help='the run that made SIGNOFF_DIR, e.g. "CI run 5, commit 13642cf"')
    parser.add_argument("--rate", type=Path, default=ROOT / "build" / "rate" / "curve.csv",
                        help="the curve of make rate (default build/rate/curve.csv)")
    parser.add_argument("--gds", type=Path, help="the channel's GDS (default: SIGNOFF_DIR/cells/nyaqc_channel/flat.gds, "
                        "the layout as the run extracted it)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="draw these plots only")
    args = parser.parse_args(argv)
    wanted = args.only or list(PLOTS)
    spec = args.signoff_dir / "spec"
    try:
        if not args.run.strip():
            raise InputError("RUN TEXT is empty: name the run that made SIGNOFF_DIR")
        if not args.outdir.is_dir():
            raise InputError(f"{args.outdir}: no such folder")
        values = Values(spec / "values.csv") if set(wanted) - {"rate", "layout"} else None
        for name in wanted:
            if name == "rate":
                plot_rate(args.rate, args.outdir, args.run)
            elif name == "layout":
                gds = args.gds or args.signoff_dir / "cells" / "nyaqc_channel" / "flat.gds"
                plot_layout(gds, args.outdir, args.run, args.signoff_dir)
            else:
                globals()[f"plot_{name}"](spec, args.outdir, args.run, values)
    except InputError as err:
        print(f"plot_datasheet: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
