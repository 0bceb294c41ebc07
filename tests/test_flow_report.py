"""Known-answer tests of flow/report.py on the work folders of tests/gen_flow_report_cases.py."""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_report"
ANSWERS = json.loads((CASES / "answers.json").read_text())["cases"]


def run(case):
    folder = CASES / case
    return subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), str(folder),
                           str(folder / "rtl_tb.log"), str(folder / "netlist_tb.log")],
                          capture_output=True, text=True, timeout=60)


def test_committed_cases_are_the_generators(tmp_path):
    """The committed cases are exactly what the generator writes now."""
    subprocess.run([sys.executable, str(ROOT / "tests" / "gen_flow_report_cases.py"), str(tmp_path)], check=True)
    made = sorted(p.relative_to(tmp_path) for p in tmp_path.rglob("*") if p.is_file())
    kept = sorted(p.relative_to(CASES) for p in CASES.rglob("*") if p.is_file())
    assert made == kept
    for rel in made:
        assert (tmp_path / rel).read_text() == (CASES / rel).read_text(), rel


@pytest.mark.parametrize("case", sorted(ANSWERS))
def test_case(case):
    want = ANSWERS[case]
    got = run(case)
    assert got.returncode == want["status"], got.stdout + got.stderr
    if want["status"] == 0:
        assert got.stderr == ""
        figures = {}
        for line in got.stdout.splitlines():
            m = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
            if m:
                figures[m.group(1)] = float(m.group(2))
        assert figures == pytest.approx(want["figures"], abs=1e-4)
        # a line per DRC rule with items, density rules named as such
        # the filled GDS's rules, then ORFS's own step's before the fill
        assert case != "good" or ("drc density M1.j/k: 1 items" in got.stdout
                                  and "drc unfilled density AFil.g/g1: 1 items" in got.stdout)
    else:
        assert want["message"] in got.stderr, got.stderr
        assert got.stderr.startswith("flow/report.py: ")
