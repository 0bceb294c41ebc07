"""docs/gen_results_table.py reads signoff's table.md, whose cells may hold '|' written as '\\|'
(tests/cases/results_table/table.md is written in that form, modelled on two of run 12's rows)."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
import gen_results_table  # noqa: E402


def test_escaped_pipes_stay_in_their_cell():
    table = gen_results_table.signoff_table(ROOT / "tests" / "cases" / "results_table" / "table.md")
    about = "Largest |Vgs|, |Vgd| or |Vds| of any hv device, less the corner's VDDH"
    assert about in table
    assert table[about]["Worst"] == "0.3266"
    assert table[about]["Status"] == "missed on the schematic"
    assert table["Quench delay: avalanche onset to anode > 2.5 V"]["Where"] == "ss_hot"
