"""hv devices at the kit's rated lengths (SG13G2 Process Specification, sections 2.4 and 2.5:
V_GS <= 3.3 V for L >= 0.6 um on the hv NMOS, L >= 0.5 um on the hv PMOS; R5-1). Lists every hv
device of spice/*.spice below its rated length and requires each to be named in signoff/pending
under the key short_CELL.INSTANCE, with the row that the rated length breaks."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import stress  # noqa: E402

RATED_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def length_um(value):
    """A SPICE length as um: 0.45u, 450n, 4.5e-7."""
    m = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(meg|[munp]?)", value.lower())
    assert m, f"length not read: {value}"
    return float(m.group(1)) * SCALE[m.group(2)]


def short_devices():
    out = []
    for f in sorted((ROOT / "spice").glob("*.spice")):
        cell = None
        for line in stress.logical_lines(f.read_text()):
            tok = line.split()
            if tok[0].lower() == ".subckt":
                cell = tok[1]
            elif tok[0].lower() == ".ends":
                cell = None
            elif cell and tok[0][0] in "xX":
                plain = [t for t in tok if "=" not in t]
                model = plain[-1].lower()
                if model in RATED_UM:
                    params = dict(t.lower().split("=", 1) for t in tok if "=" in t)
                    assert "l" in params, f"{f.name}: {tok[0]} has no l="
                    if length_um(params["l"]) < RATED_UM[model] - 1e-9:
                        out.append(f"short_{cell}.{tok[0]}")
    return out


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def test_length_units():
    assert length_um("0.45u") == 0.45 and length_um("450n") == 0.45 and abs(length_um("4.5e-7") - 0.45) < 1e-9


def test_every_short_hv_device_is_pending():
    short = short_devices()
    print(f"{len(short)} hv devices below the rated length:", " ".join(short) or "none")
    missing = [k for k in short if k not in pending_keys()]
    assert not missing, f"hv devices below the rated length not named in signoff/pending: {missing}"


def test_no_stale_short_rows():
    stale = sorted(k for k in pending_keys() if k.startswith("short_") and k not in short_devices())
    assert not stale, f"signoff/pending names devices that are at their rated length now: {stale}"
