#!/usr/bin/env python3
"""Figures of the gate controller's OpenROAD flow run (make flow), read from its reports.

    python3 flow/report.py WORK_HOME RTL_TB_LOG NETLIST_TB_LOG

WORK_HOME is the flow's work folder (build/flow). Prints, as `name = number`:
  setup_slack_ns, hold_slack_ns        worst over the corners (ORFS 6_report.json, finish stage)
  setup_slack_CORNER_ns, hold_...      worst at each corner (6_corner_slack.rpt, flow/corner_slack.tcl)
  drc_items                            items of the flow's KLayout DRC deck on the GDS filled by
                                       the kit's fill script (6_drc_filled.lyrdb, make flow) under
                                       rules that are not density rules
  drc_density_items                    items of the same run under the deck's density rules (those
                                       it runs only with densityRules, the global fill rules)
  drc_items_unfilled, drc_density_items_unfilled
                                       the same two counts from ORFS's own DRC step (6_drc.lyrdb),
                                       on its final GDS before the kit's fill
  cells                                cell instances in the final netlist 6_final.v (the flow
                                       leaves physical-only fill, decap and tap cells out of it)
  rtl_failures, rtl_checks             the controller's testbench on the RTL
  netlist_failures, netlist_checks     the same testbench on 6_final.v with the kit's cell models
  netlist_checks_over_rtl              netlist_checks - rtl_checks
and a line per DRC rule with items (the filled GDS's; "drc unfilled ..." for ORFS's step). Any missing report or value that can't be read is an error:
the figures read so far are printed, then the errors, and the exit status is 1.
"""

import json
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "nyaqc_gatectl"
VARIANT = "base"


class Report:
    def __init__(self):
        self.errors = []

    def fail(self, msg):
        self.errors.append(msg)

    def figure(self, name, value, fmt="{:.4f}"):
        print(f"{name} = {fmt.format(value)}")


def read_text(rep, path, what):
    try:
        text = Path(path).read_text()
    except OSError as exc:
        rep.fail(f"{what}: cannot read {path} ({exc.strerror})")
        return None
    if not text.strip():
        rep.fail(f"{what}: {path} is empty")
        return None
    return text


def density_rules(rep, deck):
    """Names of the rules the DRC deck runs only inside its `if $densityRules` blocks."""
    text = read_text(rep, deck, "DRC deck")
    if text is None:
        return set()
    names, inside = set(), False
    for line in text.splitlines():
        if re.match(r"^if \$densityRules\b", line):
            inside = True
        elif inside and line.strip() == "end" and not line.startswith((" ", "\t")):
            inside = False
        elif inside:
            names.update(re.findall(r'\.output\("([^"]+)"', line))
    if not names:
        rep.fail(f"DRC deck {deck}: no rule found in an 'if $densityRules' block")
    return names


def drc_items(rep, lyrdb):
    """Items per rule (category) of a KLayout report database, and the path of the deck that
    wrote it (its generator line). Every item is counted once times its multiplicity."""
    text = read_text(rep, lyrdb, "DRC report")
    if text is None:
        return None
    try:
        root = ET.fromstring(text)
    except ET.ParseError as exc:
        rep.fail(f"DRC report {lyrdb}: not a report database ({exc})")
        return None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        rep.fail(f"DRC report {lyrdb}: no categories or items element")
        return None
    # the deck that wrote it: <generator>drc: script='...'</generator>
    m = re.search(r"script='([^']+)'", root.findtext("generator") or "")
    if not m:
        rep.fail(f"DRC report {lyrdb}: no generator script named")
        return None
    counts = {}
    for item in root.find("items").findall("item"):
        cat = item.findtext("category")
        if cat is None:
            rep.fail(f"DRC report {lyrdb}: an item without a category")
            return None
        cat = cat.strip().strip("'")
        mult = item.findtext("multiplicity")
        try:
            n = int(mult) if mult is not None else 1
        except ValueError:
            rep.fail(f"DRC report {lyrdb}: multiplicity {mult!r} of {cat} is not a number")
            return None
        counts[cat] = counts.get(cat, 0) + n
    # KLayout names the deck by its absolute path; a relative one is taken from the report's folder
    deck = Path(lyrdb).parent / m.group(1)
    return counts, deck


def corner_slacks(rep, path):
    """{(corner, 'setup'|'hold'): worst slack over the path groups} from 6_corner_slack.rpt."""
    text = read_text(rep, path, "corner slack report")
    if text is None:
        return {}
    out, key = {}, None
    for line in text.splitlines():
        m = re.match(r"^check (\S+) (setup|hold)$", line)
        if m:
            key = (m.group(1), m.group(2))
            out[key] = None
            continue
        if key is None or not line.strip() or line.startswith(("Group", "---")):
            continue
        m = re.match(r"^(.+?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$", line.strip())
        if not m:
            rep.fail(f"corner slack report {path}: unread line {line!r}")
            continue
        slack = float(m.group(2))
        out[key] = slack if out[key] is None else min(out[key], slack)
    for key, value in out.items():
        if value is None:
            rep.fail(f"corner slack report {path}: no path group under 'check {key[0]} {key[1]}'")
    if not out:
        rep.fail(f"corner slack report {path}: no 'check CORNER setup|hold' section")
    return {k: v for k, v in out.items() if v is not None}


def tb_figures(rep, path, what):
    """failures and checks, the testbench's last two lines."""
    text = read_text(rep, path, what)
    if text is None:
        return None
    lines = [l.strip() for l in text.splitlines() if l.strip()]
    if len(lines) < 2:
        rep.fail(f"{what} {path}: fewer than two lines")
        return None
    mf = re.fullmatch(r"failures = (\d+)", lines[-2])
    mc = re.fullmatch(r"checks = (\d+)", lines[-1])
    if not (mf and mc):
        rep.fail(f"{what} {path}: the last two lines are not 'failures = N' and 'checks = N'")
        return None
    return int(mf.group(1)), int(mc.group(1))


def netlist_cells(rep, path):
    text = read_text(rep, path, "final netlist")
    if text is None:
        return None
    mods = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if mods != [DESIGN]:
        rep.fail(f"final netlist {path}: modules {mods}, expected only {DESIGN}")
        return None
    insts = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", text, re.M)
    if not insts:
        rep.fail(f"final netlist {path}: no sg13g2 cell instance")
        return None
    return len(insts)


def main(argv):
    if len(argv) != 4:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    work, rtl_log, nl_log = Path(argv[1]), argv[2], argv[3]
    rep = Report()
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT

    # slack: the flow's own finish-stage metrics, then each corner
    text = read_text(rep, logs / "6_report.json", "finish metrics")
    if text is not None:
        try:
            metrics = json.loads(text)
        except json.JSONDecodeError as exc:
            rep.fail(f"finish metrics {logs / '6_report.json'}: not JSON ({exc})")
            metrics = {}
        for name, key in (("setup_slack_ns", "finish__timing__setup__ws"),
                          ("hold_slack_ns", "finish__timing__hold__ws")):
            value = metrics.get(key)
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                rep.figure(name, float(value))
            else:
                rep.fail(f"finish metrics: {key} missing or not a number ({value!r})")
    slacks = corner_slacks(rep, reports / "6_corner_slack.rpt")
    for (corner, check), value in sorted(slacks.items()):
        rep.figure(f"{check}_slack_{corner}_ns", value)

    # DRC: the filled GDS (the figures the rows judge), then ORFS's own step before the fill
    for lyrdb, suffix, tag in (("6_drc_filled.lyrdb", "", "drc"),
                               ("6_drc.lyrdb", "_unfilled", "drc unfilled")):
        drc = drc_items(rep, reports / lyrdb)
        counts, dens = None, set()
        if drc is not None:
            counts, deck = drc
            dens = density_rules(rep, deck)
        if counts is not None and dens:
            other = sum(n for r, n in counts.items() if r not in dens)
            dense = sum(n for r, n in counts.items() if r in dens)
            rep.figure("drc_items" + suffix, other, "{:d}")
            rep.figure("drc_density_items" + suffix, dense, "{:d}")
            for rule, n in sorted(counts.items()):
                kind = "density" if rule in dens else "rule"
                print(f"{tag} {kind} {rule}: {n} items")

    # cells
    cells = netlist_cells(rep, results / "6_final.v")
    if cells is not None:
        rep.figure("cells", cells, "{:d}")

    # testbench on the RTL and on the netlist
    rtl = tb_figures(rep, rtl_log, "RTL testbench log")
    net = tb_figures(rep, nl_log, "netlist testbench log")
    if rtl:
        rep.figure("rtl_failures", rtl[0], "{:d}")
        rep.figure("rtl_checks", rtl[1], "{:d}")
    if net:
        rep.figure("netlist_failures", net[0], "{:d}")
        rep.figure("netlist_checks", net[1], "{:d}")
    if rtl and net:
        rep.figure("netlist_checks_over_rtl", net[1] - rtl[1], "{:d}")

    for msg in rep.errors:
        print(f"flow/report.py: {msg}", file=sys.stderr)
    return 1 if rep.errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
