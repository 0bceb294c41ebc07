"""tools/plot_datasheet.py: its refusals and the rate curve (a missing, empty or garbled input is
exit status 2 with one line; a missing rate curve gives a plot that says 'not built'). The plots of
a sign-off run are drawn by make datasheet from a real run; these tests need none."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAX_BYTES = 150_000
HEADER = "nctd_target,photon_rate_mhz,counts,counted_rate_mhz,nctd,corrected_rate_mhz,err_pct\n"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "plot_datasheet.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def refused(result, words):
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("plot_datasheet: ") and words in lines[0], result.stderr


def test_rate_curve_missing_says_not_built(tmp_path):
    result = run(tmp_path / "no_run", tmp_path, "test run", "--only", "rate", "--rate", tmp_path / "curve.csv")
    assert result.returncode == 0, result.stderr
    assert "not built" in result.stdout
    png = tmp_path / "nyaqc_rate.png"
    assert 0 < png.stat().st_size < MAX_BYTES


def test_rate_curve_drawn(tmp_path):
    curve = tmp_path / "curve.csv"
    points = [(0.02, 0.682, 204330, 0.668, 0.0199, 0.682), (0.2, 8.36, 204962, 6.70, 0.200, 8.38),
              (0.5, 33.4, 204000, 16.7, 0.499, 33.4)]
    curve.write_text(HEADER + "".join(f"{p[0]},{p[1]},{p[2]},{p[3]},{p[4]},{p[5]},0.1\n" for p in points))
    result = run(tmp_path / "no_run", tmp_path, "test run", "--only", "rate", "--rate", curve)
    assert result.returncode == 0, result.stderr
    assert 0 < (tmp_path / "nyaqc_rate.png").stat().st_size < MAX_BYTES


@pytest.mark.parametrize("text, words", [
    ("", "missing or empty"),
    (HEADER, "no points"),
    ("photon_rate_mhz,counted_rate_mhz\n1,1\n", "no column"),
    (HEADER + "0.2,8.36,204962,6.70,x,8.38,0.2\n", "not a number"),
    (HEADER + "0.2,8.36,204962,6.70,nan,8.38,0.2\n", "NaN"),
    (HEADER + "0.2,0,204962,6.70,0.2,8.38,0.2\n", "not positive"),
])
def test_rate_curve_bad(tmp_path, text, words):
    curve = tmp_path / "curve.csv"
    curve.write_text(text)
    refused(run(tmp_path / "no_run", tmp_path, "test run", "--only", "rate", "--rate", curve), words)


def test_run_without_values_is_refused(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    refused(run(tmp_path / "run", tmp_path, "test run", "--only", "dead_temp"), "values.csv: missing or empty")


def test_garbled_values_are_refused(tmp_path):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ndead_time,tt,thirty,ns,schematic\n")
    refused(run(tmp_path / "run", tmp_path, "test run", "--only", "dead_temp"), "garbled")


def test_missing_row_is_refused(tmp_path):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ndead_time,tt,30.0,ns,schematic\n")
    refused(run(tmp_path / "run", tmp_path, "test run", "--only", "dead_temp"), "0 values of row dead_time")


def test_missing_waveform_is_refused(tmp_path):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    refused(run(tmp_path / "run", tmp_path, "test run", "--only", "event"), "event.dat: missing or empty")


def test_missing_layout_is_refused(tmp_path):
    (tmp_path / "run").mkdir()
    refused(run(tmp_path / "run", tmp_path, "test run", "--only", "layout"), "flat.gds: missing or empty")


def test_run_text_is_needed(tmp_path):
    refused(run(tmp_path, tmp_path, "  ", "--only", "rate"), "RUN TEXT is empty")
