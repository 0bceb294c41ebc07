#!/usr/bin/env python3
"""Command bench `supply`: the channel under supply noise (DR9, R3-5), in ten runs side by side.

    bench/supply_dark.sp    one dark block, 256 ns armed, the noisy channel alone: run eight
                            times, block b = 0..7 with block b's part of the square wave
                            (2.048 us armed over the eight windows)
    bench/supply_photon.sp  eight photons into the noisy channel
    bench/supply_clean.sp   the same photons into a clean copy of it (ideal supplies)

signoff runs this once a corner from the project's root, with SIGNOFF_DIR (its run folder),
SIGNOFF_HEADER (the corner's models, options, vdd and vddl) and SIGNOFF_NETLIST (the listed cells:
the whole channel's extraction and the kit's buffer) set. For each deck it writes a copy into
SIGNOFF_DIR that includes those two files in place of the channel's schematic (one copy a dark
block), runs them in ngspice at once (one thread each; SUPPLY_JOBS, if set, runs at most
that many at a time, the photon deck first), and prints:

    false_counts    the larger of two tallies over the eight dark blocks: det_l rising edges
                    (against the channel's own logic ground) and the controller's counts, each
                    summed over the blocks
    dark_armed_us   time the anode spends in the band -5%..+5% of V_EX in the dark, summed
    photon_counts   the controller's count of the photon window
    dead_shift_ns   largest |noisy - clean| dead time over the eight photons

It exits non-zero if any run fails (exit status, an ngspice error line, a missing, garbled or
short waveform): a figure is never made from a run that did not finish.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from waves import WaveError, signoff_env as env, photon_dead_ns, read_columns, rising, run_lines, value_at  # noqa: E402

BLOCK, DARK, VEX = 324e-9, 8, 2.5
# the runs: (run name, deck, dark block or None); the photon deck, the longest, starts first
RUNS = ([("supply_photon", "supply_photon", None)] + [(f"supply_dark_b{b}", "supply_dark", b) for b in range(DARK)]
        + [("supply_clean", "supply_clean", None)])
READ = 317e-9           # count read within each dark block: after done (288 ns), before the block's end (324 ns)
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
STOP = {"supply_dark": 324e-9, "supply_photon": 468e-9, "supply_clean": 468e-9}   # each deck's tran stop (s)
# the lines of bench/supply_dark.sp that a dark block's copy changes (each must be there once)
BLOCK_WAVE = "Xsq sq supply_sq0"
BLOCK_DATA = "wrdata supply_dark.dat "


def block_line(line, block):
    """A line of the dark deck as block `block` runs it: its part of the wave, its own waveform."""
    if line.strip() == BLOCK_WAVE:
        return f"Xsq sq supply_sq{block}"
    if line.startswith(BLOCK_DATA):
        return line.replace("supply_dark.dat", f"supply_dark_b{block}.dat", 1)
    return line


def run_copy(name, folder, block=None, run=None):
    """The deck bench/NAME.sp as run here (waves.run_lines: the corner's header and the listed
    cells first, its own includes by absolute path, the channel's schematic include dropped), with
    the controller's image copied into the run folder; a dark block's copy (block 0..7) takes
    that block's part of the square wave and writes supply_dark_b<block>.dat, as RUN.sp."""
    out, changed = [], 0
    for line in run_lines(ROOT / "bench" / f"{name}.sp", env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")):
        if block is not None and (line.strip() == BLOCK_WAVE or line.startswith(BLOCK_DATA)):
            changed += 1
            line = block_line(line, block)
        if COSIM in line:
            image = Path(COSIM.replace("$ROOT", str(ROOT)))
            if not image.is_file():
                raise WaveError(f"{image}: no such file (make rtl)")
            shutil.copyfile(image, folder / COSIM_COPY)
            line = line.replace(COSIM, f"./{COSIM_COPY}")
        if "$ROOT" in line:
            raise WaveError(f"bench/{name}.sp: a $ROOT path other than the controller's image: {line.strip()}")
        out.append(line)
    if block is not None and changed != 2:
        raise WaveError(f"bench/{name}.sp: '{BLOCK_WAVE}' and '{BLOCK_DATA}...' must each be there once")
    # The kit's cell netlist after the listed cells, for the four switching sg13g2_buf_8 beside the
    # channel: aggressors of the bench, not the design, from the kit's netlist (6 devices a cell;
    # the kit's layout, extracted, has 22). ngspice keeps the first definition of a subcircuit,
    # so sg13g2_buf_1 stays the listed cell's extraction.
    out.insert(3, f".include {env('PDK_ROOT')}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    (folder / f"{run or name}.sp").write_text("\n".join(out) + "\n")


def jobs():
    """How many runs go at once: SUPPLY_JOBS, or all of them."""
    text = os.environ.get("SUPPLY_JOBS", "")
    if not text:
        return len(RUNS)
    if not text.isdigit() or int(text) < 1:
        raise WaveError(f"SUPPLY_JOBS={text!r}: a whole number of at least 1")
    return int(text)


def simulate(folder):
    """All runs, at most jobs() at once; raises WaveError if any fails."""
    for run, name, block in RUNS:
        run_copy(name, folder, block, run)
        (folder / f"{run}.dat").unlink(missing_ok=True)
    waiting, running, failed = list(RUNS), {}, []
    limit = jobs()
    while waiting or running:
        while waiting and len(running) < limit:
            run = waiting.pop(0)[0]
            log = open(folder / f"{run}.log", "w")
            running[run] = (subprocess.Popen(["ngspice", "-b", f"{run}.sp"], cwd=folder, stdout=log,
                                             stderr=subprocess.STDOUT), log)
        done = [r for r, (proc, _) in running.items() if proc.poll() is not None]
        if not done:
            time.sleep(1)
            continue
        run = done[0]
        proc, log = running.pop(run)
        log.close()
        bad = [line for line in (folder / f"{run}.log").read_text(errors="replace").splitlines()
               if ERRORS.search(line)]
        if proc.returncode != 0 or bad:
            failed.append(f"{run}: ngspice exit {proc.returncode}" + (f", '{bad[0].strip()}'" if bad else ""))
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
    edges, counts, armed = [], [], []
    for b in range(DARK):
        dark = read_columns(folder / f"supply_dark_b{b}.dat", ["anode", "det_l", "vssl_n", "count"])
        finished("supply_dark", dark)
        det = [(t, v - g) for (t, v), (_, g) in zip(dark["det_l"], dark["vssl_n"])]
        edges.append(len(rising(det, vddl / 2, 0, BLOCK)))
        counts.append(round(value_at(dark["count"], READ)))
        armed.append(armed_time(dark["anode"], BLOCK))
    print(f"dark: det_l edges by block {edges}; controller counts by block {counts}; "
          f"armed ns by block {[round(a * 1e9, 2) for a in armed]}")
    print(f"false_counts = {max(sum(edges), sum(counts))}")
    print(f"dark_armed_us = {sum(armed) * 1e6:.4f}")
    ph = read_columns(folder / "supply_photon.dat", ["anode", "im", "count"])
    finished("supply_photon", ph)
    clean = read_columns(folder / "supply_clean.dat", ["anode_c", "im_c"])
    finished("supply_clean", clean)
    print(f"photon_counts = {round(value_at(ph['count'], READ_PHOTONS))}")
    shifts = []
    for p in PHOTONS:
        noisy = photon_dead_ns(ph["anode"], ph["im"], p, VEX)
        ref = photon_dead_ns(clean["anode_c"], clean["im_c"], p, VEX)
        shifts.append(noisy - ref)
        print(f"photon at {p} ns: dead time {noisy:.3f} ns noisy, {ref:.3f} ns clean")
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
