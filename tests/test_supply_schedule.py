"""The supply bench's schedule (bench/supply.sp, bench/gen_supply_noise.py, bench/supply_post.py):
the committed square wave is the generator's, and the dark windows and the photons meet eight
phases of its 10 ns period, 1.25 ns apart (R3-5)."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import gen_supply_noise as gen  # noqa: E402
import supply_post as post  # noqa: E402

WINDOW_OPEN = 20.0   # ns into each block: arm rises at the trig's clock edge


def rises():
    """Times (ns) where the square wave starts a period (its low-to-high edge begins)."""
    pts = gen.corners()
    return [t0 for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 < 0 < v1]


def phase(t, starts):
    return round(t - max(s for s in starts if s <= t), 6)


def test_committed_wave_is_the_generators():
    made = subprocess.run([sys.executable, str(ROOT / "bench" / "gen_supply_noise.py")],
                          capture_output=True, text=True, check=True).stdout
    assert made == (ROOT / "bench" / "supply_noise.inc").read_text()


def test_dark_windows_open_at_eight_phases():
    starts = rises()
    phases = [phase(b * gen.BLOCK + WINDOW_OPEN, starts) for b in range(gen.DARK)]
    assert sorted(phases) == [1.25 * k for k in range(8)]


def test_photons_at_eight_phases():
    starts = rises()
    phases = [phase(p, starts) for p in post.PHOTONS]
    assert sorted(phases) == [1.25 * k for k in range(8)]


def test_post_and_generator_share_the_block():
    assert post.BLOCK * 1e9 == gen.BLOCK and post.DARK == gen.DARK
    assert post.PHOTONS[-1] < gen.STOP


def test_deck_photons_are_the_posts():
    """The photon PWL in bench/supply.sp starts its pulses where supply_post.py expects them."""
    text = (ROOT / "bench" / "supply.sp").read_text()
    body = text[text.index("Vph ph 0 pwl("):]
    body = body[:body.index(")")].replace("Vph ph 0 pwl(", "").replace("+", " ").split()
    pairs = list(zip(body[0::2], body[1::2]))
    starts = [float(t0.rstrip("n")) for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v0 == "0" and v1 == "1"]
    assert starts == [round(p, 2) for p in post.PHOTONS]
