#!/usr/bin/env python3
"""Command bench `model`: the channel model against the transistors, dead time at each hold-off
code, at one corner (row model_dead_time).

signoff runs it once a corner from the project's root, with SIGNOFF_DIR (its run folder),
SIGNOFF_HEADER and SIGNOFF_NETLIST (the corner's models and options, and the listed cells: the
whole channel's extraction and the kit's buffer), SIGNOFF_CORNER and SIGNOFF_VDD set. It

  1. writes model_dead.sp in SIGNOFF_DIR: the whole channel as bench/codes.sp builds it (SPAD
     bench model, 2 uA reference, arm at 20 ns through a kit buffer) with two photons, at 60 ns
     (the first event after arming) and at 160 ns (an event after an event: the hold-off
     mirror's history, DR5), one transient run per code 00..11, each writing the anode and the
     SPAD current;
  2. runs ngspice on it, and takes each event's dead time as the channel bench does
     (bench/waves.py): onset where the SPAD current rises through 100 uA, re-arm by the product's
     dead-time code (tools/deadtime.py's band);
  3. runs the model (model/nyaqc_channel.sv, Icarus) with this corner's parameters from
     model/nyaqc_channel_params.csv, arm at 20.05 ns (the arm source at VDDL/2) and the same
     photons, at each code, VDDH = SIGNOFF_VDD and iref = 2 uA, and takes each event's dead
     time (the model has no history: both are T_EV + t_ho(code) + T_HB + T_RB);
  4. prints each code's figures and `dead_err_pct`, the worst |model - transistors| /
     transistors over the four codes and both events.

The fit (make model) takes T_EV from the `event` bench's first event at code 01, the stimulus of
this bench's first photon, so that one pair agrees by construction; the other codes (the ramp's
capacitances from holdoff_blk) and every second event are not points of the fit.

It reads no other bench's results, and exits non-zero if a simulation fails or a figure is
missing.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
from waves import WaveError, signoff_env as env, photon_dead_ns, read_columns, run_lines  # noqa: E402
import sim  # noqa: E402

CODES = ("00", "01", "10", "11")
PHOTONS_NS = (60.0, 160.0)
T_ARM_NS = 20.05            # the arm source's mid-swing: 0 to VDDL from 20 to 20.1 ns
VEX = 2.5

DECK = """* model_dead: the channel on transistors, two photons at each hold-off code, for the model bench
* (written by bench/model_dead.py; the stimulus of bench/codes.sp with photons at t_ph1, t_ph2)
.include spad.sp
.include ../spice/nyaqc_channel.spice
.param t_arm=20n t_ph1=60n t_ph2=160n
.param vbd=18 vex=2.5 iref=2u
.param c1=0 c0=1

Vdd vddh 0 {{vdd}}
Vddl vddl 0 {{vddl}}
Vk k 0 {{vbd + vex}}
Vph ph 0 pwl(0 0 {{t_ph1}} 0 {{t_ph1 + 10p}} 1 {{t_ph1 + 60p}} 1 {{t_ph1 + 70p}} 0
+ {{t_ph2}} 0 {{t_ph2 + 10p}} 1 {{t_ph2 + 60p}} 1 {{t_ph2 + 70p}} 0)
Xspad k anode ph im spad vbd={{vbd}}
Iref vddh iref {{iref}}
Vcode1 code1 0 {{c1 * vdd}}
Vcode0 code0 0 {{c0 * vdd}}
Varm arm_src 0 pwl(0 0 {{t_arm}} 0 {{t_arm + 0.1n}} {{vddl}})
Xarm arm arm_src vddl 0 sg13g2_buf_1
Xdetl det_l_q det_l vddl 0 sg13g2_buf_1

Xch anode iref arm code1 code0 det_l vddh 0 vddl 0 nyaqc_channel
.include powerup.inc

.control
save v(anode) v(im)
set wr_singlescale
{runs}
.endc
.end
"""

# tran caps the step at 100 ps, not the 50 ps print step (as bench/event.sp).
RUN = """alterparam c1={c1}
alterparam c0={c0}
reset
tran 50p 230n 0 100p
wrdata model_c{code}.dat v(anode) v(im)
"""


def transistors(folder):
    """Dead times (ns) of the two events at each code on transistors."""
    runs = "".join(RUN.format(c1=code[0], c0=code[1], code=code) for code in CODES)
    # as a command bench runs a deck of bench/ (waves.run_lines): the corner's header and the
    # listed cells first, the channel's schematic include dropped where they hold its extraction
    text = DECK.format(runs=runs)
    deck = "\n".join(run_lines(ROOT / "bench" / "model_dead.sp", env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"),
                                text)) + "\n"
    (folder / "model_dead.sp").write_text(deck)
    for code in CODES:
        (folder / f"model_c{code}.dat").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "model_dead.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveError(f"ngspice failed (exit {result.returncode}); see {folder / 'ngspice.log'}")
    dead = {}
    for code in CODES:
        w = read_columns(folder / f"model_c{code}.dat", ["anode", "im"])
        dead[code] = [photon_dead_ns(w["anode"], w["im"], t, VEX) for t in PHOTONS_NS]
    return dead


def model(folder, corner, vddh):
    """Dead times (ns) of the two events at each code by the model with this corner's parameters."""
    vvp = sim.build_corner(corner, folder / "model")
    photons = sim.write_photons(folder / "model" / "photon.txt", PHOTONS_NS)
    dead = {}
    for code in CODES:
        out = sim.run(vvp, photons, arm_ns=T_ARM_NS, code=int(code, 2), vddh=vddh, iref=2e-6)
        if out.get("events") != len(PHOTONS_NS) or "first_dead_ns" not in out:
            raise sim.ModelError(f"code {code}: the model made {out.get('events')} events, expected "
                                 f"{len(PHOTONS_NS)}")
        # the testbench prints the first event's figures; the model keeps no history, so the
        # second event's dead time is the same equation
        dead[code] = [out["first_dead_ns"]] * len(PHOTONS_NS)
    return dead


def main():
    try:
        folder = Path(env("SIGNOFF_DIR"))
        corner, vddh = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))
        spice = transistors(folder)
        mine = model(folder, corner, vddh)
    except (WaveError, sim.ModelError, ValueError) as err:
        print(f"model_dead: {err}", file=sys.stderr)
        return 1
    worst = 0.0
    for code in CODES:
        for k, t in enumerate(PHOTONS_NS):
            err = 100 * abs(mine[code][k] - spice[code][k]) / spice[code][k]
            worst = max(worst, err)
            print(f"code {code}, photon at {t:.0f} ns: dead time {spice[code][k]:.4f} ns on transistors, "
                  f"{mine[code][k]:.4f} ns by the model, error {err:.3f} %")
    print(f"dead_err_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
