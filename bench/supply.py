#!/usr/bin/env python3
"""Command bench `supply`: the channel under supply noise (DR9, R3-5), in two decks run side by side.

    bench/supply_dark.sp    eight dark windows, 2.048 us armed, the noisy channel alone
    bench/supply_photon.sp  eight photons into the noisy channel and a clean copy of it

signoff runs this once a corner from the project's root, with SIGNOFF_DIR (its run folder),
SIGNOFF_HEADER (the corner's models, options, vdd and vddl) and SIGNOFF_NETLIST (the listed cells:
the drawn core's extraction, the hold-off and the level shifters) set. For each deck it writes a
copy into SIGNOFF_DIR that includes those two files in place of the core's schematic, runs both in
ngspice at once (one thread each), and prints:

    false_counts    the larger of two tallies over the dark windows: det_l rising edges (against
                    the channel's own logic ground) and the controller's counts
    dark_armed_us   time the anode spends in the band -5%..+5% of V_EX in the dark
    photon_counts   the controller's count of the photon window
    dead_shift_ns   largest |noisy - clean| dead time over the eight photons

It exits non-zero if a run fails (exit status, an ngspice error line, a missing, garbled or
short waveform): a figure is never made from a run that did not finish.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from waves import WaveError, signoff_env as env, photon_dead_ns, read_columns, rising, run_lines, value_at  # noqa: E402

DECKS = ("supply_dark", "supply_photon")
BLOCK, DARK, VEX = 324e-9, 8, 2.5
READ = 317e-9           # count read within each dark block: after done (288 ns), before the next trig (344 ns)
READ_PHOTONS = 466e-9   # count of the photon window: after done (464 ns), before the end (468 ns)
PHOTONS = [40 + 51.25 * k for k in range(8)]   # ns
# lines of an ngspice log that void a run; a "Warning: singular matrix" that gmin stepping gets
# past in the operating point is not one of them (the run goes on, and its end is checked below)
# (a co-simulator that could not start leaves the controller dead: no arm, no count)
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open"
                    r"|mismatched xspice/co-simulator", re.IGNORECASE)
# The decks name the controller's Icarus image by the project's root. ngspice lower-cases the
# netlist, the string of sim_args too, so a root with capitals (mktemp -d) names no file: the run
# takes a copy of the image in its own folder, under a lower-case name, as signoff does for decks.
COSIM = "$ROOT/build/rtl/nyaqc_gatectl_cosim.vvp"
COSIM_COPY = "gatectl_cosim.vvp"
STOP = {"supply_dark": 2592e-9, "supply_photon": 468e-9}   # each deck's tran stop (s)


def run_copy(name, folder):
    """The deck bench/NAME.sp as run here (waves.run_lines: the corner's header and the listed
    cells first, its own includes by absolute path, the core's schematic include dropped), with
    the controller's image copied into the run folder."""
    out = []
    for line in run_lines(ROOT / "bench" / f"{name}.sp", env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")):
        if COSIM in line:
            image = Path(COSIM.replace("$ROOT", str(ROOT)))
            if not image.is_file():
                raise WaveError(f"{image}: no such file (make rtl)")
            shutil.copyfile(image, folder / COSIM_COPY)
            line = line.replace(COSIM, f"./{COSIM_COPY}")
        if "$ROOT" in line:
            raise WaveError(f"bench/{name}.sp: a $ROOT path other than the controller's image: {line.strip()}")
        out.append(line)
    (folder / f"{name}.sp").write_text("\n".join(out) + "\n")


def simulate(folder):
    """Both decks at once; raises WaveError if either fails."""
    procs = {}
    for name in DECKS:
        run_copy(name, folder)
        (folder / f"{name}.dat").unlink(missing_ok=True)
        log = open(folder / f"{name}.log", "w")
        procs[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT), log)
    failed = []
    for name, (proc, log) in procs.items():
        rc = proc.wait()
        log.close()
        bad = [line for line in (folder / f"{name}.log").read_text(errors="replace").splitlines()
               if ERRORS.search(line)]
        if rc != 0 or bad:
            failed.append(f"{name}: ngspice exit {rc}" + (f", '{bad[0].strip()}'" if bad else ""))
    if failed:
        raise WaveError("; ".join(failed) + f" (logs in {folder})")


def armed_time(anode, stop):
    """Time before stop with the anode in the band on both samples of a step."""
    low = 0.05 * VEX
    return sum(t1 - t0 for (t0, v0), (t1, v1) in zip(anode, anode[1:])
               if t1 <= stop and abs(v0) < low and abs(v1) < low)


def finished(name, wave):
    """Raises WaveError unless the waveform reaches its deck's stop time."""
    last = wave[next(iter(wave))][-1][0]
    if last < STOP[name] * (1 - 1e-6):
        raise WaveError(f"{name}.dat ends at {last:g} s, before the deck's stop {STOP[name]:g} s")


def figures(folder, vddl):
    dark = read_columns(folder / "supply_dark.dat", ["anode", "det_l", "vssl_n", "count"])
    finished("supply_dark", dark)
    det = [(t, v - g) for (t, v), (_, g) in zip(dark["det_l"], dark["vssl_n"])]
    edges = len(rising(det, vddl / 2, 0, DARK * BLOCK))
    counts = [round(value_at(dark["count"], b * BLOCK + READ)) for b in range(DARK)]
    print(f"dark: {edges} det_l edges; controller counts by window {counts}")
    print(f"false_counts = {max(edges, sum(counts))}")
    print(f"dark_armed_us = {armed_time(dark['anode'], DARK * BLOCK) * 1e6:.4f}")
    ph = read_columns(folder / "supply_photon.dat", ["anode", "im", "anode_c", "im_c", "count"])
    finished("supply_photon", ph)
    print(f"photon_counts = {round(value_at(ph['count'], READ_PHOTONS))}")
    shifts = []
    for p in PHOTONS:
        noisy = photon_dead_ns(ph["anode"], ph["im"], p, VEX)
        clean = photon_dead_ns(ph["anode_c"], ph["im_c"], p, VEX)
        shifts.append(noisy - clean)
        print(f"photon at {p} ns: dead time {noisy:.3f} ns noisy, {clean:.3f} ns clean")
    print(f"dead_shift_ns = {max(abs(s) for s in shifts):.4f}")


def main():
    try:
        folder = Path(env("SIGNOFF_DIR"))
        vddl = float(env("SIGNOFF_VDDL"))
        simulate(folder)
        figures(folder, vddl)
    except (WaveError, ValueError) as err:
        print(f"supply: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
