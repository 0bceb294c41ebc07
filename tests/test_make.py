"""make's own targets on a fresh build folder (review R3-6)."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_rtl_builds_from_empty_folder_with_temp_set(tmp_path):
    """`make sim CORNER=ss TEMP=-40` builds the RTL first: with TEMP=-40 on make's command line
    and an empty build folder (BUILD override, so the repository's build/ is untouched), the
    gate controller compiles; Icarus must not see TEMP as its temporary folder."""
    build = tmp_path / "build"
    result = subprocess.run(["make", "-C", str(ROOT), "rtl", f"BUILD={build}", "TEMP=-40", "CORNER=ss"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (build / "rtl" / "nyaqc_gatectl_cosim.vvp").stat().st_size > 0


def test_sim_takes_ss_cold_from_corner_and_temp(tmp_path):
    """CORNER=ss TEMP=-40 names the corner ss_cold (dry run: nothing is simulated)."""
    result = subprocess.run(["make", "-C", str(ROOT), "-n", "sim", f"BUILD={tmp_path / 'build'}",
                             "CORNER=ss", "TEMP=-40"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "--corner ss_cold" in result.stdout
