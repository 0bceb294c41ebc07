"""The stress bench's naming (bench/stress.py): an extraction's devices (renumbered, fingers split,
drain and source in either order) are named by the schematic device with the same type, gate,
body and drain/source pair; a miswired extraction fails the run; nets and paths of a flattened
hierarchy are named as ngspice names them. Inputs in tests/cases/stress/."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import stress  # noqa: E402
from waves import WaveError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stress"


def lib(name):
    return stress.subckts((CASES / name).read_text())


def test_extraction_named_by_schematic():
    names = stress.schematic_names("tsense", lib("sense_extracted.spice"), lib("sense_schematic.spice"))
    assert names == {"X0": "XMn1", "X1": "XMn1", "X2": "XMn2", "X3": "XMn2", "X4": "XMnf",
                     "X5": "XMp1", "X6": "XMp2", "X7": "XMpf", "X8": "XMn3", "X9": "XMp3"}


def test_miswired_extraction_fails():
    with pytest.raises(WaveError, match="no schematic device"):
        stress.schematic_names("tsense", lib("sense_extracted_miswired.spice"), lib("sense_schematic.spice"))


def test_schematic_given_keeps_its_names():
    sch = lib("sense_schematic.spice")
    assert stress.schematic_names("tsense", sch, sch) == {}


def test_flattened_paths_and_nets():
    devs = stress.flatten(lib("sense_schematic.spice"), "ttop", ["anode", "det", "vddh", "0"], "Xch", ".")
    by_path = {p: t for p, _, _, t in devs}
    assert by_path["Xch.Xs.XMnf"] == ("vddh", "xch.xs.sb", "xch.xs.x", "0")
    assert by_path["Xch.Xs.XMn1"] == ("xch.xs.x", "anode", "0", "0")
    assert all(kind == "hv" for _, kind, _, _ in devs) and len(devs) == 8


def test_extraction_nets_use_signoffs_separator():
    devs = stress.flatten(lib("sense_schematic.spice"), "ttop", ["a", "q", "vddh", "vss"], "", "_")
    assert ("XMp2" in {p.split(".")[-1] for p, *_ in devs})
    assert {t[0] for p, _, _, t in devs if p == "Xs.XMn2"} == {"xs_sb"}


def test_measures_cover_every_terminal_pair():
    devs = [("Xch.Xs.XMn1", "hv", ("xch.xs.x", "anode", "0", "0")),
            ("Xch.Xs.XMp3", "hv", ("det", "xch.xs.sb", "vddh", "vddh"))]
    save, lets, pairs = stress.measures(devs)
    assert set(pairs) == {("anode", "xch.xs.x"), ("0", "anode"), ("0", "xch.xs.x"),
                          ("vddh", "xch.xs.sb"), ("det", "xch.xs.sb"), ("det", "vddh")}
    assert any("v(xch.xs.x)" in line for line in save)
    assert sum(line.startswith("let pair_") for line in lets) == len(pairs)
