"""The supply bench's schedule (bench/supply_dark.sp, bench/supply_photon.sp, bench/gen_supply_noise.py,
bench/supply.py): the committed square wave is the generator's, each dark block's deck runs its
own part of the one stepped wave, the eight dark windows meet eight phases of its 10 ns period
1.25 ns apart and keep the channel armed 2 us or more (R3-5), and the photons meet eight phases
of the photon deck's square wave."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import gen_supply_noise as gen  # noqa: E402
import supply  # noqa: E402

WINDOW_OPEN = 20.0   # ns into each block (and into the photon deck): arm rises at the trig's clock edge
CLOCK_NS = 4.0


def rises(points):
    """Times (ns) where the square wave starts a period (its low-to-high edge begins)."""
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 < 0 < v1]


def phase(t, starts):
    return round(t - max(s for s in starts if s <= t), 6)


def deck(name):
    return (ROOT / "bench" / f"{name}.sp").read_text()


def pwl_starts(text, source):
    """Times (ns) where the PWL of `source` steps from 0 to its high value."""
    body = text[text.index(f"{source} "):]
    body = body[body.index("pwl(") + 4:body.index(")")].replace("+", " ").split()
    pairs = list(zip(body[0::2], body[1::2]))
    return [float(t1.rstrip("n")) for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v0 == "0" and v1 != "0"]


def width_code(text):
    """The window width (cycles) the deck's Ain line gives the controller (w7..w0 inputs)."""
    line = re.search(r"^Ain \[([^\]]*)\]", text, re.MULTILINE).group(1).split()
    bits = line[11:19]
    assert all(b in ("hi_a", "lo_a") for b in bits)
    return int("".join("1" if b == "hi_a" else "0" for b in bits), 2)


def test_committed_wave_is_the_generators():
    made = subprocess.run([sys.executable, str(ROOT / "bench" / "gen_supply_noise.py")],
                          capture_output=True, text=True, check=True).stdout
    assert made == (ROOT / "bench" / "supply_noise.inc").read_text()


def test_dark_windows_open_at_eight_phases():
    """In the one stepped wave (blocks 324 ns apart) and in each block's own part of it."""
    starts = rises(gen.corners())
    phases = [phase(b * gen.BLOCK + WINDOW_OPEN, starts) for b in range(gen.DARK)]
    assert sorted(phases) == [1.25 * k for k in range(8)]
    own = [phase(WINDOW_OPEN, rises(gen.block_corners(b))) for b in range(gen.DARK)]
    assert own == phases


def test_block_parts_are_the_stepped_wave():
    """Block b's part of the wave is the stepped wave from b x 324 ns to past the deck's end."""
    whole = gen.corners()
    for b in range(gen.DARK):
        part = gen.block_corners(b)
        assert part[0][0] == 0.0 and part[-1][0] >= gen.BLOCK
        for t in [k * 0.25 for k in range(int(gen.BLOCK * 4) + 1)]:
            assert abs(gen.value(part, t) - gen.value(whole, b * gen.BLOCK + t)) < 1e-9


def test_dark_deck_triggers_once():
    """One trig, its rise 3 ns before the window's clock edge; the deck stops at the block's end."""
    text = deck("supply_dark")
    assert pwl_starts(text, "Vtrig") == [round(WINDOW_OPEN - 3.0 + 0.05, 2)]
    assert re.search(r"^tran 50p 324n$", text, re.MULTILINE)
    assert supply.STOP["supply_dark"] * 1e9 == gen.BLOCK
    assert text.count(supply.BLOCK_WAVE) == 1 and text.count(supply.BLOCK_DATA) == 1


def test_dark_armed_at_least_2us():
    """Eight windows of the dark deck's width keep the channel armed 2 us or more, each block's
    count is read after its window closes and before the deck's end, and the bench runs the
    eight blocks and the photon deck."""
    width_ns = width_code(deck("supply_dark")) * CLOCK_NS
    assert gen.DARK * width_ns >= 2000.0
    assert supply.DARK == gen.DARK and supply.BLOCK * 1e9 == gen.BLOCK
    assert WINDOW_OPEN + width_ns < supply.READ * 1e9 < gen.BLOCK
    assert sorted(b for _, name, b in supply.RUNS if name == "supply_dark") == list(range(gen.DARK))
    assert [r for r, name, _ in supply.RUNS if name == "supply_photon"] == ["supply_photon"]
    assert len({r for r, _, _ in supply.RUNS}) == len(supply.RUNS)


def test_jobs(monkeypatch):
    import pytest
    monkeypatch.delenv("SUPPLY_JOBS", raising=False)
    assert supply.jobs() == len(supply.RUNS)
    monkeypatch.setenv("SUPPLY_JOBS", "2")
    assert supply.jobs() == 2
    for bad in ("0", "-1", "two"):
        monkeypatch.setenv("SUPPLY_JOBS", bad)
        with pytest.raises(supply.WaveError):
            supply.jobs()


def test_photons_at_eight_phases():
    """The photon deck's square wave is a PULSE of period 10 ns starting its rise at 0."""
    text = deck("supply_photon")
    assert re.search(r"^Vsq sq 0 pulse\(\{-sq_pp/2\} \{sq_pp/2\} 0 1n 1n 4n 10n\)", text, re.MULTILINE)
    phases = [round(p % 10.0, 6) for p in supply.PHOTONS]
    assert sorted(phases) == [1.25 * k for k in range(8)]


def test_photon_deck_photons_are_the_scripts():
    """The photon PWL in bench/supply_photon.sp starts its pulses where bench/supply.py expects
    them, all inside the window, the last re-armed before it closes."""
    text = deck("supply_photon")
    assert pwl_starts(text, "Vph") == [round(p + 0.01, 2) for p in supply.PHOTONS]
    width_ns = width_code(text) * CLOCK_NS
    assert WINDOW_OPEN < supply.PHOTONS[0] and supply.PHOTONS[-1] + 34.5 < WINDOW_OPEN + width_ns
    assert WINDOW_OPEN + width_ns < supply.READ_PHOTONS * 1e9


def test_short_waveform_is_refused():
    """A run that stopped before its deck's end gives no figure (bench/supply.py)."""
    import pytest
    wave = {"anode": [(0.0, 2.5), (1e-7, 0.0)]}
    with pytest.raises(supply.WaveError):
        supply.finished("supply_photon", wave)
    supply.finished("supply_photon", {"anode": [(0.0, 2.5), (supply.STOP["supply_photon"], 0.0)]})


def test_controller_image_is_copied_lower_case(tmp_path, monkeypatch):
    """ngspice lower-cases sim_args: the run copy of a deck names the controller's image by a
    lower-case name in its own folder, whatever the root (here one with capitals)."""
    import shutil
    import pytest
    root = tmp_path / "CloneWithCapitals"
    (root / "bench").mkdir(parents=True)
    for name in ("supply_dark.sp", "powerup.inc"):
        shutil.copy(ROOT / "bench" / name, root / "bench")
    run = tmp_path / "run"
    run.mkdir()
    # the netlist signoff gives: the whole channel's extraction, flat
    (tmp_path / "cells.spice").write_text(
        ".subckt nyaqc_channel anode iref arm code1 code0 det_l vddh vss vddl vssl\n"
        "X0 det_l arm vss vss sg13_hv_nmos w=1u l=0.45u\n.ends nyaqc_channel\n")
    monkeypatch.setattr(supply, "ROOT", root)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(supply.WaveError):          # no image built: the run can't start
        supply.run_copy("supply_dark", run)
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "nyaqc_gatectl_cosim.vvp").write_text("image\n")
    supply.run_copy("supply_dark", run)
    deck = (run / "supply_dark.sp").read_text()
    args = [line for line in deck.splitlines() if "sim_args" in line]
    assert args and all('sim_args=["./gatectl_cosim.vvp"]' in line for line in args)
    assert (run / "gatectl_cosim.vvp").read_text() == "image\n"
    assert "$ROOT" not in deck and "spice/nyaqc_channel.spice" not in deck
    # powerup.inc read in, its nodeset on the extraction's names (x1/n -> x1_n)
    assert "v(xch.xlsup_x)=0" in deck and "xch.xlsup.x" not in deck.lower()
    # a dark block's copy: its own part of the wave and its own waveform file
    supply.run_copy("supply_dark", run, 5, "supply_dark_b5")
    block = (run / "supply_dark_b5.sp").read_text()
    assert "\nXsq sq supply_sq5\n" in block and "supply_sq0" not in block.split(".subckt supply_sq0")[0]
    assert "wrdata supply_dark_b5.dat " in block and "supply_dark.dat" not in block


def test_a_dead_cosimulator_fails_the_run():
    """The lines ngspice printed when the controller's image could not be opened (CI run 9)."""
    for line in ("/tmp/tmp.9pljxflf0h/build/rtl/nyaqc_gatectl_cosim.vvp: Unable to open input file.",
                 "Instance: agatectl   Message: Warning: mismatched XSPICE/co-simulator input counts: 20/0."):
        assert supply.ERRORS.search(line)
    assert not supply.ERRORS.search("Warning: singular matrix:  check node xchc.vbn")


def test_clean_deck_is_the_photon_decks():
    """bench/supply_clean.sp gives the clean copy the photon deck's photons, trig, window, clock,
    reset and tolerance; the photon deck no longer holds the clean copy."""
    noisy, clean = deck("supply_photon"), deck("supply_clean")
    assert pwl_starts(clean, "Vph") == pwl_starts(noisy, "Vph")
    assert pwl_starts(clean, "Vtrig") == pwl_starts(noisy, "Vtrig")
    assert width_code(clean) == width_code(noisy)
    assert re.search(r"^tran 50p 468n$", noisy, re.MULTILINE)
    assert re.search(r"^tran 50p 468n 0 10p$", clean, re.MULTILINE)   # the noisy run's ~10 ps step
    for start in ("Vclk ", "Vrst ", "Vph ", "Vtrig ", ".option ", ".model gatectl ", ".model tobit ",
                  ".model toana "):
        pick = [[line for line in text.splitlines() if line.startswith(start)] for text in (noisy, clean)]
        assert pick[0] and pick[0] == pick[1], start
    assert "Xchc" not in noisy and "anode_c" not in noisy
    assert supply.STOP["supply_clean"] == supply.STOP["supply_photon"]
