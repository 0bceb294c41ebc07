"""Runs the channel model (nyaqc_channel.sv) through its photon-file testbench in Icarus, with one
corner's fitted parameters from nyaqc_channel_params.csv. Used by bench/model_dead.py (the model
bench) and bench/rate_sweep.py (make rate)."""

import csv
import subprocess
from pathlib import Path

MODEL_DIR = Path(__file__).resolve().parent
ROOT = MODEL_DIR.parent
PARAMS = MODEL_DIR / "nyaqc_channel_params.csv"
SOURCES = [MODEL_DIR / "nyaqc_channel_tb.sv", MODEL_DIR / "nyaqc_channel.sv"]
TOP = "nyaqc_channel_tb"
NAMES = ["T_DET", "T_Q", "T_EV", "C_B", "C_0", "C_1", "K", "T_HB", "T_CUT", "T_RB", "T_RT",
         "T_ABL", "T_ARB", "T_DIS"]


class ModelError(Exception):
    """The model could not be built or run."""


def read_params(path=PARAMS):
    """{corner: {name: value}} from the generated parameter file."""
    try:
        lines = [l for l in Path(path).read_text().splitlines() if l and not l.startswith("#")]
    except OSError as err:
        raise ModelError(f"{path}: unreadable ({err.__class__.__name__}); run make model")
    table = {}
    for row in csv.DictReader(lines):
        try:
            table[row["corner"]] = {name: float(row[name]) for name in NAMES}
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"{path}: a row lacks a parameter or holds a non-number: {row}")
    if not table:
        raise ModelError(f"{path}: no corner")
    return table


def build(params, folder):
    """Compiles the testbench with these parameters into folder/model.vvp; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "model.vvp"
    flags = [f"-P{TOP}.{name}={params[name]!r}" for name in NAMES]
    result = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(out), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return out


def build_corner(corner, folder):
    """Compiles the testbench with one corner's parameters from the parameter file into folder;
    returns its path."""
    params = read_params()
    if corner not in params:
        raise ModelError(f"no parameters for corner {corner} in {PARAMS.name}; run make model")
    return build(params[corner], folder)


def write_photons(path, times_ns):
    """Writes a photon file (one time in ns a line, 1 ps steps) for the testbench; returns path."""
    path = Path(path)
    path.write_text("".join(f"{t:.3f}\n" for t in times_ns))
    return path


def run(vvp, photons, **plusargs):
    """Runs the testbench on a photon file; returns its printed figures {name: float}."""
    args = ["vvp", "-n", str(vvp), f"+photons={photons}"]
    args += [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(args, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    if result.returncode != 0 or "photons" not in figures:
        raise ModelError(f"the model's run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return figures
