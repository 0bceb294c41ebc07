"""The model's photon-file testbench (model/nyaqc_channel_tb.sv), which the model bench and make
rate run through model/sim.py, in Icarus and in Verilator, against answers worked out by hand
from the model's equations with round parameters (those of tests/test_model.py); and the pure
parts of model/sim.py and tools/fit_model.py (the parameter file, the capacitance fit).

With these parameters at code 01, VDDH 3.3 V and iref 2 uA:
    t_ho  = (100 + 60) fF x 0.5 x 3.3 V / (5 x 2 uA)       = 26.4 ns
    blind = T_EV + t_ho + T_HB = 0.8 + 26.4 + 0.3           = 27.5 ns
    dead  = blind + T_RB       = 27.5 + 0.25                = 27.75 ns
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import fit_model  # noqa: E402
import sim  # noqa: E402

from test_model import P  # noqa: E402

TB = ROOT / "model" / "nyaqc_channel_tb.sv"
MODEL = ROOT / "model" / "nyaqc_channel.sv"


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            out[name.strip()] = float(value)
    return out


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    vvp = sim.build(P, tmp_path_factory.mktemp("icarus"))

    def run(photons, **plus):
        return sim.run(vvp, photons, **plus)
    return run


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilator")
    flags = [f"-G{name}={P[name]!r}" for name in sim.NAMES]
    result = subprocess.run(["verilator", "--binary", "--no-sched-zero-delay", "-j", "2", "--top-module",
                             sim.TOP, *flags, "-Mdir", str(folder), str(TB), str(MODEL)],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]

    def run(photons, **plus):
        args = [str(folder / f"V{sim.TOP}"), f"+photons={photons}", *(f"+{k}={v}" for k, v in plus.items())]
        result = subprocess.run(args, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
        return figures(result.stdout)
    return run


@pytest.fixture(params=["icarus", "verilator"])
def simulate(request):
    return request.getfixturevalue(request.param)


def test_photon_file(simulate, tmp_path):
    """Armed at 20 ns (blind end 22): 60 ns makes an event (blind to 87.5), 70 ns is lost in its
    hold-off, 100 ns makes a second event (blind to 127.5) and 120 ns is lost in its hold-off:
    four photons delivered, two events."""
    photons = tmp_path / "photons.txt"
    photons.write_text("60.000\n70.000\n100.000\n120.000\n")
    out = simulate(photons, arm_ns=20, code=1, vddh=3.3, iref=2e-6)
    assert out["photons"] == 4
    assert out["det_edges"] == 2
    assert out["events"] == 2
    assert out["first_onset_ns"] == pytest.approx(60.0, abs=1e-3)
    assert out["first_blind_ns"] == pytest.approx(27.5, abs=1e-3)
    assert out["first_dead_ns"] == pytest.approx(27.75, abs=1e-3)
    # the last event's figures (bench/drift.py reads them): the event at 100 ns
    assert out["last_onset_ns"] == pytest.approx(100.0, abs=1e-3)
    assert out["last_dead_ns"] == pytest.approx(27.75, abs=1e-3)


def test_wave_goes_through_rate_py(simulate, tmp_path):
    """The det_l waveform it writes is what tools/rate.py reads: two pulses, counted twice."""
    photons, wave = tmp_path / "photons.txt", tmp_path / "det_l.dat"
    photons.write_text("60.000\n100.000\n")
    out = simulate(photons, arm_ns=20, code=1, vddh=3.3, iref=2e-6, wave=wave, vddl=1.2, stop_ns=300)
    assert out["det_edges"] == 2
    rows = [tuple(map(float, line.split())) for line in wave.read_text().splitlines()]
    assert rows[0] == (0.0, 0.0) and rows[-1][0] == pytest.approx(300e-9)
    # det_l rises T_DET after each onset and falls T_CUT after its blind end
    highs = [t for (t, v), (_, v0) in zip(rows[1:], rows) if v == 1.2 and v0 == 0.0]
    assert highs == pytest.approx([61.501e-9, 101.501e-9], abs=1e-13)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "rate.py"), str(wave), "--dead-ns", "27.5"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["counts"] == 2


def test_windows_as_the_controller_gates(simulate, tmp_path):
    """Windows of 25 cycles (100 ns) every 30 cycles from 20 ns: [20, 120) and [140, 240).
    Window 1 counts 60 and 100 ns; 130 ns is gated; 141 ns falls before the arming reset's blind
    end (142 ns); 150 ns counts in window 2. The last photon ends the windows after window 2."""
    photons, counts = tmp_path / "photons.txt", tmp_path / "counts.txt"
    photons.write_text("60.000\n100.000\n130.000\n141.000\n150.000\n")
    out = simulate(photons, arm_ns=20, code=1, vddh=3.3, iref=2e-6, window_cycles=25, gap_cycles=5,
                   counts=counts)
    assert out["windows"] == 2
    assert counts.read_text().split() == ["2", "1"]
    assert out["events"] == 3


def test_read_params(tmp_path):
    good = tmp_path / "p.csv"
    good.write_text("# generated\ncorner," + ",".join(sim.NAMES) + "\n"
                    "tt," + ",".join(str(P[n]) for n in sim.NAMES) + "\n")
    assert sim.read_params(good) == {"tt": P}
    bad = tmp_path / "bad.csv"
    bad.write_text("corner," + ",".join(sim.NAMES) + "\ntt,1,2\n")
    with pytest.raises(sim.ModelError):
        sim.read_params(bad)
    with pytest.raises(sim.ModelError):
        sim.read_params(tmp_path / "missing.csv")


def test_committed_params_cover_every_corner():
    """make model's file holds every corner of the limits file, each parameter positive."""
    table = sim.read_params()
    assert set(table) == set(fit_model.corners())
    for corner, p in table.items():
        assert all(p[n] > 0 for n in sim.NAMES), corner
    first = sim.PARAMS.read_text().splitlines()[0]
    assert first.startswith("# generated by `make model`")


def test_fit_caps_known_answer():
    """T_ho of 20, 32, 44 and 56 ns at 3.3 V, K 0.5 and 2 uA are C = 100, 160, 220, 280 fF x
    (1e-5 / 1.65) ... exactly C_B, C_B + C_0, C_B + C_1, C_B + C_0 + C_1; the fit returns them."""
    scale = 1e-15 * fit_model.K * 3.3 / (5 * fit_model.IREF) * 1e9     # ns per fF
    t_ho = {"00": 100 * scale, "01": 160 * scale, "10": 220 * scale, "11": 280 * scale}
    c_b, c_0, c_1, _ = fit_model.fit_caps(t_ho, 3.3)
    assert (c_b, c_0, c_1) == pytest.approx((100.0, 60.0, 120.0))
    p = {"C_B": c_b, "C_0": c_0, "C_1": c_1, "K": fit_model.K}
    for code in t_ho:
        assert fit_model.t_ho_of(p, code, 3.3) == pytest.approx(t_ho[code])
