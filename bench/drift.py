#!/usr/bin/env python3
"""Command bench `drift`: the dead time under a long photon train at a fixed period, on the whole
channel's extraction and on the model (rows drift_dead_time and drift_model_dead_time of
signoff/drift.toml; issue 21).

The hold-off current comes from a mirror whose gate is held through a long time constant, so the
charge that each event leaves on it adds up with the count rate; a bench that fires one or two
photons after arming cannot see that. This one fires a photon every PERIOD_NS (a little longer than
the settled dead time at the corner, so that every photon finds the SPAD armed) from T_FIRST_NS to
T_STOP_NS, and compares the last event's dead time with the first's and with the model's.

signoff runs it once a corner from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST (the whole channel's extraction), SIGNOFF_CORNER and SIGNOFF_VDD set. It

  1. writes drift.sp in SIGNOFF_DIR: the whole channel at code 01, 2 uA into iref from an ideal
     source, VDDH and VDDL each through 1 Ohm, vss and vssl each 0.5 Ohm to ground, the code pins
     tied through 1 kOhm, arm from a kit buffer on VDDL (high from 10 ns on), det_l into a kit
     buffer and 10 fF, the SPAD bench model, photons as 100 ps pulses at PERIOD_NS;
  2. runs ngspice on it and takes each avalanche's dead time as the other benches do
     (bench/waves.py): onset where the SPAD current rises through 100 uA, re-arm by the product's
     dead-time code (tools/deadtime.py's band) before the next onset;
  3. runs the model (model/nyaqc_channel.sv, Icarus) with this corner's parameters from
     model/nyaqc_channel_params.csv on the same photons, arm at 10.05 ns (the arm source's
     mid-swing), VDDH = SIGNOFF_VDD, iref = 2 uA;
  4. prints the first and last events' dead times, the model's last, and
        dead_last_ns   the last event's dead time on transistors (row drift_dead_time)
        dead_err_pct   |model - transistors| / transistors for the last event, in %
                       (row drift_model_dead_time, the specification's 5 %)
     and, for the record, the avalanches against the photons, the drift (last less first) and
     the hold-off mirror's gate vbm at the first and last photon.

It reads no other bench's results, and exits non-zero if a simulation fails or a figure is missing.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
from waves import (WaveError, dead_from_onset, read_columns, rising, run_lines,  # noqa: E402
                   signoff_env as env, value_at)
import sim  # noqa: E402

# Photon period a corner: a little longer than the settled dead time there (issue 21's runs:
# 34 ns at tt, 35.5 ns at ss_cold, 35 ns at ss_hot), so that no photon falls in a dead time.
PERIOD_NS = {"tt": 34.0, "ss_cold": 35.5, "ss_hot": 35.0, "ff_cold": 34.0, "ff_hot": 34.0}
T_ARM_NS = 10.05          # the arm source's mid-swing: 0 to VDDL from 10 to 10.1 ns
T_FIRST_NS = 40.0         # first photon, 30 ns after arming (the arming reset is over)
T_STOP_NS = 6500.0        # the train runs until here; the last photon's re-arm follows
VEX = 2.5

DECK = """* drift: the channel on transistors under a photon train at a fixed period (bench/drift.py)
.include spad.sp
.include ../spice/nyaqc_channel.spice
.param vbd=18 vex=2.5 iref=2u
.param t_first={t_first}n period={period}n n_photons={count}

* supplies through 1 Ohm, grounds 0.5 Ohm to the bench's ground
Vdd vdd_s 0 {{vdd}}
Rdd vdd_s vddh 1
Vddl vddl_s 0 {{vddl}}
Rddl vddl_s vddl 1
Rss vss 0 0.5
Rssl vssl 0 0.5
* the supplies behind their resistors seed the operating point (without, it failed at ss_cold)
.nodeset v(vddh)={{vdd}} v(vddl)={{vddl}}
Vk k 0 {{vbd + vex}}
* photons: n_photons pulses of 100 ps at the period from t_first
Vph ph 0 pulse(0 1 {{t_first}} 10p 10p 80p {{period}} {{n_photons}})
Xspad k anode ph im spad vbd={{vbd}}
Iref vddh iref {{iref}}
* code 01, each pin tied through 1 kOhm
Rcode1 code1 vss 1k
Rcode0 code0 vddh 1k
* arm high from 10 ns through a kit buffer on VDDL; det_l into a kit buffer and 10 fF
Varm arm_src vssl pwl(0 0 10n 0 10.1n {{vddl}})
Xarm arm arm_src vddl vssl sg13g2_buf_1
Xdetl det_l_q det_l vddl vssl sg13g2_buf_1
Cdetl det_l_q vssl 10f

Xch anode iref arm code1 code0 det_l vddh vss vddl vssl nyaqc_channel
.include powerup.inc

.control
save v(anode) v(im) v(xch.xholdoff.vbm)
set wr_singlescale
* the step capped at 100 ps, as bench/event.sp
tran 50p {stop}n 0 100p
wrdata drift.dat v(anode) v(im) v(xch.xholdoff.vbm)
rusage all
.endc
.end
"""


def photons(period):
    """Photon times in ns: every period from T_FIRST_NS while before T_STOP_NS."""
    times, t = [], T_FIRST_NS
    while t < T_STOP_NS:
        times.append(round(t, 3))
        t += period
    return times


def transistors(folder, period, times):
    """(onsets in s, dead times in ns, vbm rows) of every avalanche on transistors."""
    text = DECK.format(t_first=T_FIRST_NS, period=period, count=len(times), stop=times[-1] + 80.0)
    deck = "\n".join(run_lines(ROOT / "bench" / "drift.sp", env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"),
                               text)) + "\n"
    (folder / "drift.sp").write_text(deck)
    (folder / "drift.dat").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveError(f"ngspice failed (exit {result.returncode}); see {folder / 'ngspice.log'}")
    w = read_columns(folder / "drift.dat", ["anode", "im", "vbm"])
    onsets = rising(w["im"], 0.1)
    stops = onsets[1:] + [w["anode"][-1][0]]
    dead = [dead_from_onset(w["anode"], t, VEX, stop) for t, stop in zip(onsets, stops)]
    return onsets, dead, w["vbm"]


def model(folder, corner, vddh, times):
    """The model's figures (sim.run) on the same photons."""
    vvp = sim.build_corner(corner, folder / "model")
    photons_file = sim.write_photons(folder / "model" / "photon.txt", times)
    out = sim.run(vvp, photons_file, arm_ns=T_ARM_NS, code=1, vddh=vddh, iref=2e-6)
    for name in ("events", "first_dead_ns", "last_dead_ns"):
        if name not in out:
            raise sim.ModelError(f"the model printed no {name}")
    return out


def main():
    try:
        folder = Path(env("SIGNOFF_DIR"))
        corner, vddh = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))
        if corner not in PERIOD_NS:
            raise WaveError(f"no photon period for corner {corner}")
        period = PERIOD_NS[corner]
        times = photons(period)
        onsets, dead, vbm = transistors(folder, period, times)
        mine = model(folder, corner, vddh, times)
        if not onsets:
            raise WaveError("no avalanche in the whole train")
        vbm_first = value_at(vbm, times[0] * 1e-9)
        vbm_last = value_at(vbm, times[-1] * 1e-9)
    except (WaveError, sim.ModelError, ValueError) as err:
        print(f"drift: {err}", file=sys.stderr)
        return 1
    err = 100 * abs(mine["last_dead_ns"] - dead[-1]) / dead[-1]
    print(f"photons {len(times)} at {period} ns from {T_FIRST_NS} ns; avalanches {len(onsets)} on "
          f"transistors, {int(mine['events'])} by the model")
    for k in sorted({0, 1, len(dead) // 4, len(dead) // 2, 3 * len(dead) // 4, len(dead) - 1}):
        print(f"event {k + 1} at {onsets[k] * 1e9:.3f} ns: dead time {dead[k]:.4f} ns")
    print(f"vbm at the first photon {vbm_first * 1e3:.2f} mV, at the last {vbm_last * 1e3:.2f} mV")
    print(f"model: first {mine['first_dead_ns']:.4f} ns, last {mine['last_dead_ns']:.4f} ns")
    print(f"dead_first_ns = {dead[0]:.4f}")
    print(f"drift_ns = {dead[-1] - dead[0]:.4f}")
    print(f"dead_last_ns = {dead[-1]:.4f}")
    print(f"dead_err_pct = {err:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
