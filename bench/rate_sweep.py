#!/usr/bin/env python3
"""make rate: counted and corrected rate against photon rate, on the channel model (row
rate_recovery, command bench `rate`).

The model (model/nyaqc_channel.sv, Icarus) runs with its typical-corner parameters
(model/nyaqc_channel_params.csv, row tt) at VDDH 3.3 V, iref 2 uA, code 01, armed at 1 ns.
First one photon gives its blind time T_B (onset to the SPAD above breakdown again: the T_D of
the correction, DR8). Then, for each load n_c T_D in LOADS, seeded Poisson photons at the rate
n_p = x / (T_B (1 - x)) (the rate that gives n_c T_D = x) over a record long enough for
COUNTS counts on average; the model's det_l, written as a waveform, goes through the product's
tools/rate.py with --dead-ns T_B. The photon rate it returns is compared with the photons
delivered over the record: err_pct = 100 |corrected - delivered| / delivered.

Then two count-mode points at n_c T_D = 0.2 (R4-5): the model gated in windows of WIDTHS clock
cycles with GAP cycles between them, as the controller gates it, each window's count through
`tools/rate.py --counts` with --arm-ns the fitted arming reset T_ABL. They are printed as text,
not as figures: no row judges them. They read high on short windows (+0.73 % at 50 cycles,
+0.13 % at 255, make rate of 2026-12-24): each window starts with the channel ready, with no
dead time carried in, which n_p = n_c / (1 - n_c T_D) (a stationary counter's law) does not
know; a ready start adds about (n_c T_D)^2 / 2 counts a window. The model also loses the
photons of the last T_DET before arm falls (their det_l is cut), which takes back part of it.

Prints one line a point, `blind_ns`, and `rate_err_pct` at n_c T_D = 0.2; writes the curve to
build/rate/curve.csv. Fails (non-zero exit) if a run fails or a point has fewer than MIN_COUNTS
counts.
"""

import csv
import random
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import sim  # noqa: E402

OUT = ROOT / "build" / "rate"
LOADS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5)
ROW_LOAD = 0.2
COUNTS = 205000             # expected counts a point
MIN_COUNTS = 200000         # the least a point may have (>= 2e5 counts a point)
SEED = 20261224
VDDH, IREF, CODE, VDDL, ARM_NS = 3.3, 2e-6, 1, 1.2, 1.0
WIDTHS = (255, 50)          # count mode: window widths in clock cycles
GAP = 15                    # cycles between windows (the controller's guard)
COLUMNS = ["nctd_target", "set_rate_mhz", "photons", "record_ns", "photon_rate_mhz", "counts",
           "counted_rate_mhz", "nctd", "corrected_rate_mhz", "err_pct"]


class SweepError(Exception):
    pass


def photons(path, rate_per_ns, record_ns, seed):
    """Seeded Poisson photon times (ns, on the 1 ps grid) over (0, record_ns); their number."""
    rng = random.Random(seed)
    t, lines = 0.0, []
    while True:
        t += rng.expovariate(rate_per_ns)
        if t >= record_ns - 1.0:
            break
        lines.append(f"{t:.3f}\n")
    path.write_text("".join(lines))
    return len(lines)


def rate_py(*args):
    """tools/rate.py with these arguments; its printed figures {name: float}."""
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "rate.py"), *map(str, args)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"tools/rate.py: {result.stderr.strip()}")
    return {k: float(v) for k, v in (line.split(" = ") for line in result.stdout.splitlines())}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        vvp = sim.build_corner("tt", OUT)
        params = sim.read_params()
        one = sim.write_photons(OUT / "one_photon.txt", [60.0])
        first = sim.run(vvp, one, arm_ns=ARM_NS, code=CODE, vddh=VDDH, iref=IREF)
        if first.get("events") != 1:
            raise SweepError("one photon made no single event")
        blind = first["first_blind_ns"]
        print(f"model at tt, code 01: blind time {blind:.4f} ns, dead time {first['first_dead_ns']:.4f} ns")
        print(f"blind_ns = {blind:.4f}")
        rows, row_err = [], None
        for k, x in enumerate(LOADS):
            rate = x / (blind * (1 - x))                    # photons per ns
            record = COUNTS / (x / blind)                   # ns
            ph, wave = OUT / "photons.txt", OUT / "det_l.dat"
            n_set = photons(ph, rate, record, SEED + k)
            out = sim.run(vvp, ph, arm_ns=ARM_NS, code=CODE, vddh=VDDH, iref=IREF, stop_ns=f"{record:.3f}",
                          wave=wave, vddl=VDDL)
            fixed = rate_py(wave, "--dead-ns", f"{blind:.6f}", "--vddl", VDDL)
            delivered = out["photons"]
            true_mhz = delivered / record * 1e3
            err = 100 * abs(fixed["photon_rate_mhz"] - true_mhz) / true_mhz
            counts = int(fixed["counts"])
            if counts < MIN_COUNTS:
                raise SweepError(f"n_c T_D {x}: {counts} counts, fewer than {MIN_COUNTS}")
            if counts != out["det_edges"]:
                raise SweepError(f"n_c T_D {x}: tools/rate.py counted {counts}, the model made "
                                 f"{int(out['det_edges'])} det_l pulses")
            row = {"nctd_target": x, "set_rate_mhz": rate * 1e3, "photons": int(delivered),
                   "record_ns": record, "photon_rate_mhz": true_mhz, "counts": counts,
                   "counted_rate_mhz": fixed["counted_rate_mhz"],
                   "nctd": fixed["counted_rate_mhz"] * 1e-3 * blind,
                   "corrected_rate_mhz": fixed["photon_rate_mhz"], "err_pct": err}
            rows.append(row)
            print(f"n_c T_D {row['nctd']:.4f} (target {x}): {int(delivered)} photons ({n_set} drawn) in "
                  f"{record / 1e6:.3f} ms, {true_mhz:.4f} MHz; {counts} counts, {row['counted_rate_mhz']:.4f} MHz; "
                  f"corrected {row['corrected_rate_mhz']:.4f} MHz, error {err:.3f} %", flush=True)
            if x == ROW_LOAD:
                row_err = err
            wave.unlink()
            ph.unlink()
        # count mode (R4-5): the same model gated in windows as the controller gates it, each
        # window's count through tools/rate.py --counts, at n_c T_D = ROW_LOAD (not a row)
        for k, width in enumerate(WIDTHS):
            x = ROW_LOAD
            rate = x / (blind * (1 - x))
            live = width * 4.0 - params["tt"]["T_ABL"]
            period = (width + GAP) * 4.0
            record = COUNTS / (x / blind) / live * period
            ph, counts_file = OUT / "photons.txt", OUT / f"counts_w{width}.txt"
            photons(ph, rate, record, SEED + 100 + k)
            out = sim.run(vvp, ph, arm_ns=ARM_NS, code=CODE, vddh=VDDH, iref=IREF, stop_ns=f"{record:.3f}",
                          window_cycles=width, gap_cycles=GAP, counts=counts_file)
            fixed = rate_py("--counts", counts_file, "--width", width, "--dead-ns", f"{blind:.6f}",
                            "--arm-ns", f"{params['tt']['T_ABL']:.4f}")
            true_mhz = out["photons"] / record * 1e3
            err = 100 * (fixed["photon_rate_mhz"] - true_mhz) / true_mhz
            print(f"count mode, windows of {width} cycles ({int(out['windows'])} windows, {int(fixed['counts'])} "
                  f"counts, --arm-ns {params['tt']['T_ABL']:.3f}): photon rate {true_mhz:.4f} MHz, corrected "
                  f"{fixed['photon_rate_mhz']:.4f} MHz, error {err:+.3f} %", flush=True)
            ph.unlink()
    except (SweepError, sim.ModelError, OSError, KeyError, ValueError) as err:
        print(f"rate_sweep: {err}", file=sys.stderr)
        return 1
    with open(OUT / "curve.csv", "w", newline="") as handle:
        out = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        out.writeheader()
        for row in rows:
            out.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})
    print(f"curve: {OUT / 'curve.csv'}")
    print(f"rate_err_pct = {row_err:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
