"""The channel model (model/nyaqc_channel.sv) against known answers of its own equations, in
Icarus and in Verilator: det_l's edges and each event's onset, blind end and re-arm, for a
script of gating, arming, photons in the arming reset and in the end-of-hold-off reset (DR2),
photons while blind, a code change, VDDH and iref changes, and a disarm during an event.

The known answers come from the equations of the model's header, written out again below
(REFERENCE) with round parameter values; the model's own fitted parameters are not used here."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "nyaqc_channel.sv"
SCRIPT_TB = ROOT / "tests" / "model" / "nyaqc_channel_script_tb.sv"
TOP = "nyaqc_channel_script_tb"

# round numbers, each distinct, so a mixed-up parameter shows
P = dict(T_DET=1.5, T_Q=1.7, T_EV=0.8, C_B=100.0, C_0=60.0, C_1=120.0, K=0.5, T_HB=0.3,
         T_CUT=0.9, T_RB=0.25, T_RT=2.4, T_ABL=2.0, T_ARB=0.2, T_DIS=2.9)


def t_ho(code, vddh, iref):
    """C(code) K VDDH / (5 iref), ns (C in fF)."""
    c = P["C_B"] + (P["C_0"] if code & 1 else 0) + (P["C_1"] if code & 2 else 0)
    return c * 1e-15 * P["K"] * vddh / (5 * iref) * 1e9


# (time ns, action, value); each section is commented with what it checks
SCRIPT = [
    (5, "photon", None), (10, "photon", None),      # gated: nothing
    (20, "arm", 1),                                 # arming reset: blind end 22, reset to 22.9
    (21, "photon", None),                           # before the blind end: lost
    (22.1, "photon", None),                         # in the arming reset: retriggers at 22.9
    (22.5, "photon", None),                         # the SPAD already fired: nothing more
    (40, "photon", None),                           # blind (hold-off): lost
    (80, "photon", None),                           # ready: a plain event
    (107.6, "photon", None),                        # in its end-of-hold-off reset: retriggers
    (136.85, "photon", None),                       # just after that event's reset: plain
    (200, "photon", None), (210, "arm", 0),         # disarm during the hold-off
    (215, "photon", None),                          # gated: nothing
    (220, "code", 3), (220, "vddh", 2.97),          # code change and VDDH while gated
    (230, "arm", 1), (240, "photon", None),         # code 11 at 2.97 V
    (300, "arm", 0), (305, "iref", 1e-6), (305, "code", 0),
    (310, "arm", 1), (320, "photon", None),         # code 00 at half the reference
    (400, "arm", 0), (401, "arm", 1),               # disarm and re-arm at once (fresh arming)
    (401.5, "photon", None),                        # blind in the new arming reset
    (403.2, "photon", None),                        # in the new arming reset: retriggers
    (500, "arm", 0), (505, "code", 1), (505, "iref", 2e-6), (505, "vddh", 3.3),
    (510, "arm", 1), (550, "photon", None),         # back to nominal
    (560, "arm", 0),                                # disarm with det_l high: falls at 562.9
    (600, "arm", 1), (650, "photon", None), (650.5, "arm", 0),   # disarm before det_l rises
]


def reference(script):
    """det_l edges [(t, v)] and events [(onset, blind_end, rearm, quench)] by the model's equations."""
    live, t_b, t_rst = False, 0.0, 0.0
    code, vddh, iref = 1, 3.3, 2e-6
    edges = []          # scheduled: [t, v, valid]
    events = []

    def det_at(t):
        v = 0
        for te, ve, ok in sorted(edges):
            if ok and te <= t:
                v = ve
        return v

    def start(t0, tev):
        nonlocal t_b, t_rst
        t_end = tev + P["T_EV"] + t_ho(code, vddh, iref)
        t_b = t_end + P["T_HB"]
        t_rst = t_b + P["T_RT"] - P["T_DET"]
        edges.append([tev + P["T_DET"], 1, True])
        edges.append([t_b + P["T_CUT"], 0, True])
        events.append((t0, t_b, t_b + P["T_RB"], tev + P["T_Q"]))

    for t, action, value in script:
        if action == "arm" and value and not live:
            live = True
            t_b = t + P["T_ABL"]
            t_rst = t_b + P["T_RT"] - P["T_DET"]
        elif action == "arm" and not value and live:
            live = False
            pending_rise = any(ok and v == 1 and te > t for te, v, ok in edges)
            high = det_at(t) == 1
            for e in edges:
                if e[0] > t:
                    e[2] = False
            if high or pending_rise:
                edges.append([t + P["T_DIS"], 0, True])
        elif action == "code":
            code = int(value)
        elif action == "vddh":
            vddh = value
        elif action == "iref":
            iref = value
        elif action == "photon" and live and t >= t_b:
            start(t, t_rst if t < t_rst else t)
    out, level = [], 0
    for te, ve, ok in sorted(edges):
        if ok and ve != level:
            out.append((te, ve))
            level = ve
    return out, events


def parse(stdout):
    edges, events = [], []
    for line in stdout.splitlines():
        f = line.split()
        if f and f[0] == "edge":
            edges.append((float(f[1]), int(f[2])))
        elif f and f[0] == "event":
            events.append(tuple(float(x) for x in f[2:6]))
    assert "end" in stdout.splitlines(), stdout[-500:]
    return edges, events


def write_script(folder):
    path = folder / "script.txt"
    path.write_text("".join(f"{t} {a}" + (f" {v}" if v is not None else "") + "\n" for t, a, v in SCRIPT))
    return path


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    flags = [f"-P{TOP}.{k}={v}" for k, v in P.items()]
    subprocess.run(["iverilog", "-g2012", *flags, "-o", str(folder / "tb.vvp"), str(SCRIPT_TB), str(MODEL)],
                   check=True, capture_output=True, text=True, timeout=120)
    return lambda script: subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), f"+script={script}"],
                                         capture_output=True, text=True, timeout=120, check=True).stdout


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilator")
    flags = [f"-G{k}={v}" for k, v in P.items()]
    result = subprocess.run(["verilator", "--binary", "--no-sched-zero-delay", "-j", "2", "--top-module", TOP,
                             *flags, "--Mdir", str(folder / "obj"), "-o", "tb", str(SCRIPT_TB), str(MODEL)],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return lambda script: subprocess.run([str(folder / "obj" / "tb"), f"+script={script}"],
                                         capture_output=True, text=True, timeout=120, check=True).stdout


@pytest.fixture(params=["icarus", "verilator"])
def simulate(request):
    return request.getfixturevalue(request.param)


def test_script_against_equations(simulate, tmp_path):
    edges, events = parse(simulate(write_script(tmp_path)))
    want_edges, want_events = reference(SCRIPT)
    assert len(edges) == len(want_edges), (edges, want_edges)
    for (t, v), (wt, wv) in zip(edges, want_edges):
        assert v == wv and t == pytest.approx(wt, abs=0.0015), ((t, v), (wt, wv))
    assert len(events) == len(want_events)
    for got, want in zip(events, want_events):
        assert got == pytest.approx(want, abs=0.0015)


def test_known_answers_by_hand(icarus, tmp_path):
    """A few of the answers worked out by hand from the header's equations (P above)."""
    edges, events = parse(icarus(write_script(tmp_path)))
    # photon at 22.1 ns in the arming reset (blind end 22, reset end 22 + 2.4 - 1.5 = 22.9):
    # det_l at 22 + T_RT = 24.4; hold-off from 22.9: 0.8 + 26.4 (160 fF x 0.5 x 3.3 V / 10 uA);
    # quenched T_Q after the reset's end, 22.9 + 1.7
    assert edges[0] == (pytest.approx(24.4, abs=1e-3), 1)
    assert events[0] == pytest.approx((22.1, 22.9 + 0.8 + 26.4 + 0.3, 22.9 + 0.8 + 26.4 + 0.3 + 0.25,
                                       22.9 + 1.7), abs=1e-3)
    # the plain event at 80 ns: dead time T_EV + t_ho + T_HB + T_RB = 27.75 ns, quenched at 81.7
    onset, blind_end, rearm, quench = events[1]
    assert onset == pytest.approx(80) and rearm - onset == pytest.approx(27.75, abs=1e-3)
    assert blind_end - onset == pytest.approx(27.5, abs=1e-3)
    assert quench == pytest.approx(81.7, abs=1e-3)
    # the photon at 107.6 ns in its reset [107.5, 108.4): det_l at 107.5 + 2.4 = 109.9
    assert (pytest.approx(109.9, abs=1e-3), 1) in edges
    assert events[2][0] == pytest.approx(107.6)
    # code 11 at 2.97 V: t_ho = 280 fF x 0.5 x 2.97 / 10 uA = 41.58 ns
    onset, blind_end, _, _ = [e for e in events if e[0] == pytest.approx(240)][0]
    assert blind_end - onset == pytest.approx(0.8 + 41.58 + 0.3, abs=1e-3)
    # code 00 at 1 uA: t_ho = 100 fF x 0.5 x 2.97 / 5 uA = 29.7 ns
    onset, blind_end, _, _ = [e for e in events if e[0] == pytest.approx(320)][0]
    assert blind_end - onset == pytest.approx(0.8 + 29.7 + 0.3, abs=1e-3)


def test_gating(icarus, tmp_path):
    """No edge and no event while gated; a disarm brings det_l down T_DIS later and drops the
    rest of the event; a disarm before det_l rises leaves det_l low."""
    edges, events = parse(icarus(write_script(tmp_path)))
    assert all(not (t < 22 or 210 < t < 232 or 300 < t < 312) for t, v in edges if v == 1)
    assert not any(e[0] in (5, 10, 21, 215) for e in events)
    # the event at 200 ns: det_l rose at 201.5, falls at 210 + 2.9 = 212.9, nothing after it
    assert (pytest.approx(201.5, abs=1e-3), 1) in edges and (pytest.approx(212.9, abs=1e-3), 0) in edges
    assert not any(212.9 < t < 240 for t, _ in edges)
    # photon at 650, disarm at 650.5 before det_l would rise at 651.5: no edge after 600
    assert not any(t > 640 for t, _ in edges)


def test_verilator_and_icarus_agree(icarus, verilator, tmp_path):
    script = write_script(tmp_path)
    assert parse(icarus(script)) == parse(verilator(script))


def test_unset_parameters_stop_the_model(tmp_path):
    """A model left with its parameters unset stops at time 0 instead of running."""
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(SCRIPT_TB), str(MODEL)],
                   check=True, capture_output=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), f"+script={write_script(tmp_path)}"],
                            capture_output=True, text=True, timeout=60)
    assert "parameter is unset" in result.stdout + result.stderr
    assert "edge" not in result.stdout


def test_tools_present():
    """Both simulators are on PATH: the model must build in each (a missing one fails here)."""
    assert shutil.which("iverilog") and shutil.which("vvp") and shutil.which("verilator")
