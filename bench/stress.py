#!/usr/bin/env python3
"""Command bench `stress`: the largest voltage across every device of the channel (R5-1).

signoff runs it once a corner from the project's root, with SIGNOFF_DIR (its run folder),
SIGNOFF_HEADER (the corner's models, options, vdd and vddl), SIGNOFF_NETLIST (the listed cells:
the whole channel's extraction and the kit's buffer) and SIGNOFF_VDD set. It

  1. reads the netlist it is given and spice/nyaqc_channel.spice, and flattens the channel
     instance of bench/stress.sp (Xch) down to its MOS devices, each with its four terminal nets
     as ngspice names them (xch.xcore_xqch_qx on the flat extraction);
  2. names each device by its schematic: a device of a drawn cell (signoff renumbers an
     extraction's devices X0, X1, ... and splits fingers) is matched to the device of the cell's
     schematic (spice/CELL.spice and the blocks inside it, flattened with signoff's net names,
     x1/n -> x1_n) with the same type, gate, body and drain/source pair; a device that matches
     none, or a schematic device that no extracted device matches, fails the run;
  3. runs bench/stress.sp (the stress sequence: an avalanche in the arming reset, a photon, an
     avalanche as the anode falls through 1.0 V in the next reset, a disarm 3 ns after a photon,
     re-arm), with its includes by absolute path, a save line for every terminal net and, at the
     end of its control block, the largest |V(a) - V(b)| over the run of every terminal pair;
  4. checks that the sequence happened (four avalanches, the anode re-armed at the end), and
     prints, per schematic device (the worst of its fingers), the largest |Vgs|, |Vgd| and |Vds|
     into stress_devices.txt, the ten most stressed hv devices, and the figures

        hv_stress_v        the largest |Vgs|, |Vgd| or |Vds| of any hv device
        hv_over_supply_v   hv_stress_v less the corner's VDDH
        lv_stress_v        the same over the lv devices (VDDL-level logic), printed only

It exits non-zero if the simulation fails or its sequence did not happen, or a device can't be
named: a figure is never made from a run that did not finish.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from waves import WaveError, read_columns, rising, run_lines, signoff_env as env, value_at  # noqa: E402

DECK = ROOT / "bench" / "stress.sp"
TOP = "Xch"                      # the channel instance of the deck
TOP_NETS = "anode iref arm code1 code0 det_l vddh 0 vddl 0".split()
MOS = {"sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv", "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv"}
VEX, AVALANCHES, T_STOP = 2.5, 4, 245e-9
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


def logical_lines(text):
    """Lines of a SPICE file, continuations joined, comments dropped (case kept: the caller
    lower-cases nets and models, which ngspice does, and keeps the instance names as written)."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckts(text):
    """{name: (ports, [(instance, nets, model)])} of every .subckt in text; an instance is an X
    line, its nets the tokens before the model (the last token without '=')."""
    found, current = {}, None
    for line in logical_lines(text):
        tok = line.split()
        word = tok[0].lower()
        if word == ".subckt":
            ports = [t.lower() for t in tok[2:] if "=" not in t]
            current = found[tok[1].lower()] = (ports, [])
        elif word == ".ends":
            current = None
        elif current is not None and word.startswith("x"):
            plain = [t for t in tok if "=" not in t]
            current[1].append((plain[0], [t.lower() for t in plain[1:-1]], plain[-1].lower()))
    return found


def flatten(lib, cell, nets, path, sep):
    """[(path, kind, model, (d, g, s, b))] of the MOS devices under one instance of cell, whose
    ports are on nets; a path is the instance names joined by '.', as written. Inner nets are the
    lower-case instance path joined to the net by sep: '.' as ngspice names them, '_' as signoff
    names an extraction's nets (x1/n -> x1_n)."""
    ports, insts = lib[cell]
    if len(ports) != len(nets):
        raise WaveError(f"{cell}: {len(nets)} nets for {len(ports)} ports at {path}")
    where = dict(zip(ports, nets))

    prefix = path.lower().replace(".", sep)

    def net(n):
        if n == "0":
            return "0"
        return where.get(n, f"{prefix}{sep}{n}" if path else n)

    out = []
    for name, inst_nets, model in insts:
        mapped = [net(n) for n in inst_nets]
        inner = f"{path}.{name}" if path else name
        if model in MOS:
            if len(mapped) != 4:
                raise WaveError(f"{inner}: a MOS with {len(mapped)} terminals")
            out.append((inner, MOS[model], model, tuple(mapped)))
        elif model in lib:
            out.extend(flatten(lib, model, mapped, inner, sep))
    return out


def key(model, terms):
    d, g, s, b = terms
    return (model, g, b, frozenset((d, s)))


def schematic_names(cell, lib_given, schematic_lib):
    """{device instance in lib_given's cell: its schematic path} for a cell whose given netlist is
    an extraction (its devices are not the schematic's). Raises WaveError where the two don't
    match."""
    given = flatten(lib_given, cell, lib_given[cell][0], "", "_")
    if cell not in schematic_lib:
        return {}
    sch = flatten(schematic_lib, cell, schematic_lib[cell][0], "", "_")
    if {p.lower() for p, *_ in given} <= {p.lower() for p, *_ in sch}:
        return {}                          # the schematic itself: names stand as they are
    by_key = {}
    for p, _, model, terms in sch:
        by_key.setdefault(key(model, terms), []).append(p)
    names, used, bad = {}, set(), []
    for p, _, model, terms in given:
        match = by_key.get(key(model, terms))
        if not match:
            bad.append(f"{p} ({model} d g s b = {' '.join(terms)})")
            continue
        names[p] = "|".join(match)
        used.update(match)
    missing = sorted({p for p, *_ in sch} - used)
    if bad or missing:
        raise WaveError(f"{cell}: extracted devices with no schematic device: {bad[:5]}; "
                        f"schematic devices with none extracted: {missing[:5]}")
    return names


def schematic_lib():
    """Every subcircuit of spice/ (the schematics)."""
    lib = {}
    for f in sorted((ROOT / "spice").glob("*.spice")):
        lib.update(subckts(f.read_text()))
    return lib


def devices(netlist_text):
    """[(schematic path, kind, ngspice terminal names)] of every MOS in the channel instance.
    The channel given may be an extraction of the whole channel (flat: its devices directly under
    nyaqc_channel) or the channel's schematic over extracted or schematic blocks."""
    lib = subckts(netlist_text)
    channel = subckts((ROOT / "spice" / "nyaqc_channel.spice").read_text())
    for name, body in channel.items():
        lib.setdefault(name, body)
    sch = schematic_lib()
    found = flatten(lib, "nyaqc_channel", TOP_NETS, TOP, ".")
    if any(model in MOS for _, _, model in lib["nyaqc_channel"][1]):
        names = schematic_names("nyaqc_channel", lib, sch)
        out = [(f"{TOP}.{names.get(path.split('.', 1)[1], path.split('.', 1)[1])}", kind, terms)
               for path, kind, model, terms in found]
    else:
        names_of, out = {}, []
        for path, kind, model, terms in found:
            parts = path.split(".")
            # the cell instance directly under the channel, and the device's path inside it
            cell_inst, inner = parts[1], ".".join(parts[2:])
            cell = next(m for n, _, m in lib["nyaqc_channel"][1] if n == cell_inst)
            if cell not in names_of:
                names_of[cell] = schematic_names(cell, lib, sch)
            inner_sch = names_of[cell].get(inner, inner)
            out.append((f"{TOP}.{cell_inst}.{inner_sch}", kind, terms))
    if not out:
        raise WaveError("no MOS device found under the channel instance")
    return out


def vec(net):
    return "0" if net == "0" else f"v({net})"


def measures(devs):
    """The save lines, the measure lines and the list of terminal pairs they measure."""
    nets = sorted({n for _, _, t in devs for n in t[:3] if n != "0"} | {"anode", "im"})
    pairs = sorted({tuple(sorted((a, b))) for _, _, (d, g, s, _) in devs
                    for a, b in ((g, s), (g, d), (d, s)) if a != b})
    save = [f"save {' '.join(vec(n) for n in nets[k:k + 20])}" for k in range(0, len(nets), 20)]
    lets = []
    for k, (a, b) in enumerate(pairs):
        lets.append(f"let pair_{k} = vecmax(abs({vec(a)} - {vec(b)}))")
        lets.append(f'echo "pair {k} $&pair_{k}"')
    return save, lets, pairs


def run(folder, devs):
    save, lets, pairs = measures(devs)
    out = []
    for line in run_lines(DECK, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")):
        if line.strip() == ".endc":
            out.extend(lets)
        out.append(line)
        if line.strip() == ".control":
            out.extend(save)
    (folder / "stress.sp").write_text("\n".join(out) + "\n")
    (folder / "stress.dat").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines() if ERRORS.search(line)]
    if result.returncode != 0 or bad:
        raise WaveError(f"ngspice exit {result.returncode}" + (f", '{bad[0].strip()}'" if bad else "")
                        + f" (log {folder / 'ngspice.log'})")
    value = {}
    for line in log.splitlines():
        m = re.match(r"^pair (\d+) (\S+)\s*$", line.strip())
        if m:
            value[pairs[int(m.group(1))]] = float(m.group(2))
    if len(value) != len(pairs):
        raise WaveError(f"{len(pairs) - len(value)} of {len(pairs)} terminal pairs not measured "
                        f"(log {folder / 'ngspice.log'})")
    return value


def sequence_ok(folder):
    """Raises WaveError unless the stress sequence happened: four avalanches, re-armed at the end."""
    w = read_columns(folder / "stress.dat", ["anode", "im"])
    if w["anode"][-1][0] < T_STOP * (1 - 1e-6):
        raise WaveError(f"stress.dat ends at {w['anode'][-1][0]:g} s, before the deck's stop")
    onsets = rising(w["im"], 0.1)
    print(f"avalanche onsets (ns): {' '.join(f'{t * 1e9:.2f}' for t in onsets)}")
    if len(onsets) != AVALANCHES:
        raise WaveError(f"{len(onsets)} avalanches, the sequence makes {AVALANCHES}")
    end = value_at(w["anode"], T_STOP * 0.999)
    if abs(end) > 0.05 * VEX:
        raise WaveError(f"the anode is at {end:.3f} V at the end: not re-armed")


def report(folder, devs, value, vdd):
    worst = {}
    for name, kind, (d, g, s, _) in devs:
        pick = lambda a, b: 0.0 if a == b else value[tuple(sorted((a, b)))]  # noqa: E731
        vgs, vgd, vds = pick(g, s), pick(g, d), pick(d, s)
        old = worst.get(name, (kind, 0.0, 0.0, 0.0))
        worst[name] = (kind, max(old[1], vgs), max(old[2], vgd), max(old[3], vds))
    rows = sorted(worst.items(), key=lambda item: -max(item[1][1:]))
    with open(folder / "stress_devices.txt", "w") as f:
        f.write("device  kind  |Vgs|  |Vgd|  |Vds|  (V, largest over the run)\n")
        for name, (kind, vgs, vgd, vds) in rows:
            f.write(f"{name}  {kind}  {vgs:.4f}  {vgd:.4f}  {vds:.4f}\n")
    hv = [(n, r) for n, r in rows if r[0] == "hv"]
    lv = [(n, r) for n, r in rows if r[0] == "lv"]
    if not hv:
        raise WaveError("no hv device measured")
    print(f"{len(hv)} hv and {len(lv)} lv devices (stress_devices.txt); the most stressed hv devices:")
    for name, (kind, vgs, vgd, vds) in hv[:10]:
        print(f"  {name}: |Vgs| {vgs:.3f} V, |Vgd| {vgd:.3f} V, |Vds| {vds:.3f} V")
    top = max(hv[0][1][1:])
    print(f"hv_stress_v = {top:.4f}")
    print(f"hv_over_supply_v = {top - vdd:.4f}")
    if lv:
        print(f"lv_stress_v = {max(lv[0][1][1:]):.4f}")


def main():
    try:
        folder = Path(env("SIGNOFF_DIR"))
        vdd = float(env("SIGNOFF_VDD"))
        devs = devices(Path(env("SIGNOFF_NETLIST")).read_text())
        value = run(folder, devs)
        sequence_ok(folder)
        report(folder, devs, value, vdd)
    except (WaveError, ValueError, OSError) as err:
        print(f"stress: {err}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
