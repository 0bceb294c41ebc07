"""Known-answer tests of tools/deadtime.py on the waveforms of tests/gen_deadtime_cases.py."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "deadtime"
ANSWERS = json.loads((CASES / "answers.json").read_text())["cases"]


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "deadtime.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def numbers(line):
    return [float(w) for w in line.replace(",", " ").split() if w.replace(".", "", 1).isdigit()]


def test_committed_cases_are_the_generators(tmp_path):
    """The committed waveforms are exactly what the generator writes now."""
    subprocess.run([sys.executable, str(ROOT / "tests" / "gen_deadtime_cases.py"), str(tmp_path)], check=True)
    for made in sorted(tmp_path.iterdir()):
        assert made.read_text() == (CASES / made.name).read_text(), made.name


@pytest.mark.parametrize("name", sorted(n for n, a in ANSWERS.items() if "lines" in a))
def test_known_answer(name):
    result = run(CASES / f"{name}.dat")
    assert result.returncode == 0, result.stderr
    got = result.stdout.strip().splitlines()
    want = ANSWERS[name]["lines"]
    assert len(got) == len(want)
    for g, w in zip(got, want):
        assert g.split("=")[0].split(":")[0] == w.split("=")[0].split(":")[0]
        assert numbers(g) == pytest.approx(numbers(w), abs=2e-3), (g, w)


@pytest.mark.parametrize("name", sorted(n for n, a in ANSWERS.items() if "reject" in a))
def test_rejects_garbled(name):
    result = run(CASES / f"{name}.dat")
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert ANSWERS[name]["reject"] in result.stderr


def test_rejects_missing_file(tmp_path):
    result = run(tmp_path / "absent.dat")
    assert result.returncode == 2 and "no such file" in result.stderr


def test_vex_option_moves_the_levels():
    """At --vex 3.0 breakdown is 3.0 V: later quench, earlier blind end than at 2.5 V."""
    base = run(CASES / "one_event.dat").stdout
    other = run(CASES / "one_event.dat", "--vex", "3.0").stdout
    q = lambda out: numbers([l for l in out.splitlines() if l.startswith("event 1")][0])
    assert q(other)[1] > q(base)[1] and q(other)[2] < q(base)[2]


def test_rejects_bad_vex():
    result = run(CASES / "one_event.dat", "--vex", "0")
    assert result.returncode == 2


@pytest.mark.parametrize("name", sorted(n for n, a in ANSWERS.items() if "lines" in a))
def test_benches_take_rearm_alike(name):
    """bench/waves.py's dead_from_onset (the channel, supply and retrigger posts) finds the same
    re-arm from each event's onset as the product's event scan."""
    sys.path.insert(0, str(ROOT / "bench"))
    import waves
    from deadtime import events, read_wave
    rows = read_wave(CASES / f"{name}.dat")
    for onset, _, _, rearm in events(rows, 2.5):
        assert waves.dead_from_onset(rows, onset, 2.5) == pytest.approx((rearm - onset) * 1e9, abs=1e-9)
