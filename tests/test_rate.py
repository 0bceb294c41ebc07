"""Known-answer tests of tools/rate.py on the pulse trains and count files of
tests/gen_rate_cases.py, and its rejection of each kind of bad input."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rate"
ANSWERS = json.loads((CASES / "answers.json").read_text())["cases"]


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "rate.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=60, cwd=CASES)


def test_committed_cases_are_the_generators(tmp_path):
    """The committed cases are exactly what the generator writes now."""
    subprocess.run([sys.executable, str(ROOT / "tests" / "gen_rate_cases.py"), str(tmp_path)], check=True)
    made = sorted(p.name for p in tmp_path.iterdir())
    assert made == sorted(p.name for p in CASES.iterdir())
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


@pytest.mark.parametrize("name", sorted(n for n, a in ANSWERS.items() if "lines" in a))
def test_known_answer(name):
    result = run(*ANSWERS[name]["args"])
    assert result.returncode == 0, result.stderr
    got = result.stdout.strip().splitlines()
    want = ANSWERS[name]["lines"]
    assert [g.split(" = ")[0] for g in got] == [w.split(" = ")[0] for w in want]
    for g, w in zip(got, want):
        assert float(g.split(" = ")[1]) == pytest.approx(float(w.split(" = ")[1]), rel=1e-6, abs=1e-6), (g, w)


@pytest.mark.parametrize("name", sorted(n for n, a in ANSWERS.items() if "reject" in a))
def test_rejects(name):
    """Each bad input or argument: exit status 2, nothing on stdout, one line on stderr."""
    result = run(*ANSWERS[name]["args"])
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert ANSWERS[name]["reject"] in result.stderr


def test_counts_and_span_by_hand():
    """train_ten: 10 pulses over the file's span, read back from the file itself."""
    rows = [tuple(map(float, line.split())) for line in (CASES / "train_ten.dat").read_text().splitlines()
            if line and not line.startswith("#")]
    span = rows[-1][0] - rows[0][0]
    out = dict(line.split(" = ") for line in run("train_ten.dat", "--dead-ns", 30).stdout.splitlines())
    assert int(out["counts"]) == 10
    n_c = 10 / span
    assert float(out["counted_rate_mhz"]) == pytest.approx(n_c * 1e-6, rel=1e-6)
    assert float(out["photon_rate_mhz"]) == pytest.approx(n_c / (1 - n_c * 30e-9) * 1e-6, rel=1e-6)


def test_hysteresis_counts_each_pulse_once():
    """Ringing edges count once, glitches below VDDL/2 not at all, runts through it once."""
    out = run("ringing_glitches_runts.dat", "--dead-ns", 10).stdout
    assert "counts = 12" in out


def test_vddl_sets_the_levels():
    """The 1.32 V pulses count at --vddl 1.32; read as 3 V logic (levels 1.5 V and 1.2 V) they
    never reach VDDL/2."""
    assert "counts = 6" in run("vddl_132.dat", "--dead-ns", 15, "--vddl", 1.32).stdout
    assert "counts = 0" in run("vddl_132.dat", "--dead-ns", 15, "--vddl", 3.0).stdout


def test_count_mode_live_window():
    """Count mode: live time W x 4 ns less --arm-ns; a longer arming reset gives a higher rate."""
    short = dict(l.split(" = ") for l in run("--counts", "windows_200.txt", "--width", 100, "--dead-ns", 30,
                                             "--arm-ns", 0).stdout.splitlines())
    long_ = dict(l.split(" = ") for l in run("--counts", "windows_200.txt", "--width", 100, "--dead-ns", 30,
                                             "--arm-ns", 100).stdout.splitlines())
    assert float(long_["counted_rate_mhz"]) == pytest.approx(float(short["counted_rate_mhz"]) * 400 / 300, rel=1e-5)


def test_default_arm_is_documented():
    """The default arming reset is a positive figure, and --help names it."""
    sys.path.insert(0, str(ROOT / "tools"))
    import rate
    assert 0 < rate.ARM_NS_DEFAULT < 8
    assert f"{rate.ARM_NS_DEFAULT}" in run("--help").stdout
