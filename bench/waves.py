"""Reading and edge-counting of ngspice wrdata files for the benches' post scripts.

A bench writes `set wr_singlescale` and `wrdata FILE v(a) v(b) ...`: one time column, then one
column per vector. Crossings come from the product's dead-time code (tools/deadtime.py), so a
bench and the product measure alike. Anything unreadable raises WaveError, which a post script
turns into a non-zero exit: a figure is never made from a missing or garbled waveform.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from deadtime import WaveError, crossings, read_rows, rearm_after  # noqa: E402  (product code, shared on purpose)


def net_renamer(netlist):
    """(rename, defined): defined is the set of subcircuits that the netlist defines; rename turns
    a line's inner nets of the channel instances (Xch, Xchc) into the netlist's names. Where the
    netlist holds the whole channel's extraction (nyaqc_channel defined, flat: none of its blocks
    defined beside it), a net named through the blocks (v(xch.xlsup.x)) takes the extraction's
    name (v(xch.xlsup_x): signoff's x1/n -> x1_n), as signoff does for the decks it runs; else
    lines stand as written."""
    defined = {n.lower() for n in re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M)}
    flat = "nyaqc_channel" in defined and "nyaqc_core" not in defined

    def rename(line):
        if not flat:
            return line
        return re.sub(r"\b(xchc?)\.((?:\w+\.)+\w+)", lambda m: f"{m[1]}.{m[2].replace('.', '_')}",
                      line, flags=re.I)
    return rename, defined


def run_lines(deck, header, netlist, text=None):
    """The lines of a bench deck as a command bench runs it: its title, then the corner's header
    and the listed cells (SIGNOFF_HEADER, SIGNOFF_NETLIST), then the deck with its own includes
    by absolute path and the schematic include of each cell that the netlist defines dropped
    (the netlist has its extraction: ../spice/nyaqc_channel.spice once the channel is drawn).
    Inner nets take the netlist's names (net_renamer); a bench/*.inc file that names them is read
    in, so that its names do too. text, if given, is the deck's text, its includes relative to the
    folder of the path deck."""
    rename, defined = net_renamer(netlist)
    dropped = {f".include ../spice/{name}.spice" for name in defined}

    def body(path, text):
        out = []
        for line in text.splitlines():
            if line.strip().lower() in dropped:
                continue
            if line.startswith(".include "):
                inc = (Path(path).parent / line.split(None, 1)[1]).resolve()
                if inc.suffix == ".inc" and inc.is_file() and re.search(r"\bxchc?\.", inc.read_text(), re.I):
                    out.extend(body(inc, inc.read_text()))
                    continue
                line = f".include {inc}"
            out.append(rename(line))
        return out

    lines = body(deck, Path(deck).read_text() if text is None else text)
    return [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]


def signoff_env(name):
    """A variable that signoff sets for a bench's command or post script (SIGNOFF_DIR, ...)."""
    value = os.environ.get(name)
    if not value:
        raise WaveError(f"{name} is not set (signoff runs this bench)")
    return value


def read_columns(path, names):
    """{name: [(t, v)]} from a wr_singlescale wrdata file with len(names) vector columns."""
    rows = read_rows(path, 1 + len(names), "time, " + ", ".join(names))
    return {name: [(r[0], r[k]) for r in rows] for k, name in enumerate(names, 1)}


def rising(rows, level, start=-math.inf, stop=math.inf):
    """Times of rising crossings of level within [start, stop)."""
    return [t for t, d in crossings(rows, level) if d > 0 and start <= t < stop]


def falling(rows, level, start=-math.inf, stop=math.inf):
    return [t for t, d in crossings(rows, level) if d < 0 and start <= t < stop]


NO_REARM_NS = 1000.0   # no re-arm within the record: printed as this, so every dead-time row fails


def dead_from_onset(anode, onset, vex, stop=math.inf):
    """Dead time in ns from an onset time to re-arm as tools/deadtime.py takes it: from 5 ns
    after onset, where the anode enters the band -5%..+5% of V_EX and stays in it until the next
    onset or stop; NO_REARM_NS if it is outside the band there."""
    rearm = rearm_after(anode, onset + 5e-9, vex, stop)
    return (rearm - onset) * 1e9 if rearm is not None else NO_REARM_NS


def photon_dead_ns(anode, im, photon_ns, vex):
    """Dead time in ns of the avalanche set off by the photon at photon_ns: onset where the SPAD
    current V(im) (mA) rises through 0.1 (100 uA) within 2 ns of the photon, then as
    dead_from_onset. Raises WaveError unless exactly one avalanche starts there."""
    onset = rising(im, 0.1, photon_ns * 1e-9, (photon_ns + 2) * 1e-9)
    if len(onset) != 1:
        raise WaveError(f"{len(onset)} avalanches at the {photon_ns} ns photon, expected one")
    return dead_from_onset(anode, onset[0], vex)


def value_at(rows, t):
    """Linear interpolation of rows at time t."""
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise WaveError(f"time {t:g} s is outside the waveform")
