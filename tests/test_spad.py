"""Known-answer test of the SPAD bench model (bench/spad.sp) against passive quenching.

Progress in Quenching Circuits for SPADs, Sec. II, Fig. 1: a SPAD (series resistance R_S,
excess bias V_EX, capacitance C_P) with a ballast resistor R_B. With tau = C_P (R_S || R_B),
I_0 = V_EX/R_S, I_F = V_EX/(R_S + R_B) and the 100 uA quenching threshold I_S:
    eq. (3)  t_Q = tau ln((I_0 - I_F)/(I_S - I_F))
    eq. (4)  Q = V_EX C_P [1 + (I_F ln((I_0 - I_F)/(I_S - I_F)) - I_S)/I_0]
Eq. (4) takes the avalanche's time constant as C_P R_S, true for R_B >> R_S; the integral of the
same exponential with the exact tau is eq. (4) times R_B/(R_S + R_B). The test holds the model to
eq. (3) and to that exact form within 1%, and to eq. (4) as printed within the R_S/(R_S + R_B) it
leaves out (4.8% at 100 kOhm, 1% at 500 kOhm, the paper's Fig. 3 ballasts).

Tolerance, 1%: the model is the ideal circuit of Fig. 1, so what remains is its 1 ps state time
constant and the 1 ps time step against a 1 ns tau (~0.1%); 1% leaves room for the integrator.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "spad_passive.sp"
RS, CP, VEX, IS = 5e3, 200e-15, 2.5, 100e-6


def equations(rb):
    i0, i_f = VEX / RS, VEX / (RS + rb)
    tau = CP * RS * rb / (RS + rb)
    log = math.log((i0 - i_f) / (IS - i_f))
    q_paper = VEX * CP * (1 + (i_f * log - IS) / i0)
    return tau * log, q_paper, q_paper * rb / (RS + rb)


@pytest.fixture(scope="module")
def measured():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the SPAD model can't be checked")
    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=DECK.parent, capture_output=True, text=True, timeout=300)
    rows = {}
    for line in run.stdout.splitlines():
        m = re.match(r"rb (\S+) tq_ns (\S+) q_pc (\S+)$", line.strip())
        if m:
            rows[{"100k": 100e3, "500k": 500e3}[m.group(1)]] = (float(m.group(2)) * 1e-9, float(m.group(3)) * 1e-12)
    assert run.returncode == 0 and len(rows) == 2, run.stdout[-2000:] + run.stderr[-2000:]
    return rows


@pytest.mark.parametrize("rb", [100e3, 500e3])
def test_quench_time_eq3(measured, rb):
    assert measured[rb][0] == pytest.approx(equations(rb)[0], rel=0.01)


@pytest.mark.parametrize("rb", [100e3, 500e3])
def test_charge_eq4(measured, rb):
    _, q_paper, q_exact = equations(rb)
    assert measured[rb][1] == pytest.approx(q_exact, rel=0.01)
    assert measured[rb][1] == pytest.approx(q_paper, rel=RS / (RS + rb) + 0.01)


def test_never_conducts_below_breakdown(tmp_path):
    """A photon on a SPAD held 0.3 V below breakdown gives no current."""
    deck = DECK.read_text().replace("Rb a 0 {rb}", "Va a 0 {vex + 0.3}")
    deck = deck.replace(".include ../../bench/spad.sp", f".include {ROOT / 'bench' / 'spad.sp'}")
    deck = re.sub(r"\.control.*\.endc", ".control\ntran 1p 20n\nmeas tran imax max v(im)\n"
                  "echo \"imax_ma $&imax\"\n.endc", deck, flags=re.S)
    (tmp_path / "below.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "below.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    m = re.search(r"imax_ma (\S+)", run.stdout)
    assert m, run.stdout[-1000:]
    assert abs(float(m.group(1))) < 1e-9
