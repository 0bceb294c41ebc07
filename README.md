# nyaqc: gated SPAD quench channel on IHP SG13G2

nyaqc is one pixel's front end for the receiver of an automotive LiDAR chip: a gated SPAD quench
channel on IHP SG13G2. It quenches by mixed active-passive quenching with active reset, holds the
SPAD off for a hold-off set on cap_cmim by a 2-bit code (nominal 30 ns dead time), shifts its
event to the 1.2 V logic, and is gated by a SystemVerilog gate controller that arms the SPAD a
programmed number of clock cycles after the laser trigger and counts avalanches in the window.

```
             VK = VBD + 2.5 V (bench)
                 |
            [SPAD bench model]  VBD + 5 kOhm + ideal diode, 200 fF; on when fired, off below 100 uA
                 |
  anode o--------+--------------+---------------+---------------+
                 |              |               |               |
           [ballast]        [sense]         [quench]         [reset]
      hv NMOS 2 uA sink   Schmitt inv. +   hv PMOS to VDDH   hv NMOS to VSS
      gate: RC from vbn   inverter: det    ev = det.!rst.armed  one-shot rst on ho fall
                 ^              |                 |             or arm_h rise
                 | vbn          +--> det --> ev --+--------------------+
  iref o--> [holdoff] <---- ev (trigger) <--------+                    |
      iref diode + x5 mirror, cmim ramp,                               v
      code1 code0, arm_h clears; ho ----------> reset            [lsdown 3.3->1.2] --> det_l
  arm (VDDL) --> [lsup 1.2->3.3] --> arm_h --> quench, reset, holdoff
  [nyaqc_gatectl.sv via d_cosim]: clk 250 MHz, rst_n, trig, delay[7:0], width[7:0], det_l
                                  -> arm, count[7:0], done
```

## Results

<!-- results -->
(filled by docs/gen_results_table.py from a sign-off run)
<!-- /results -->

### Where the first cut departs from the plan's block budgets

These are budgets of `architecture.md`, not rows of the specification; each is measured by a block
bench (`signoff sim signoff/nyaqc.toml core_blk --corner C`) and stays open for the next issue.

| Budget | Plan | First cut (core_blk) | Why |
|---|---|---|---|
| Sense thresholds | V_T+ 0.9-1.2 V, V_T- 0.3-0.6 V | V_T+ 1.16-1.32 V, V_T- 0.97-1.13 V | A V_T- near 0.45 V needed a pull-up so weak that det fell in 1.5-3.6 ns at ss_hot, later than rst ends (second review, case 2). Functionally V_T- only has to stay above the ~0.06 V an avalanche holds against the reset switch |
| Sense input capacitance | <= 5 fF | ~10.5 fF | the same pull-up and the input pair |
| Quench delay, typical | 1.5 ns | 1.72 ns tt, 2.09 ns ss_hot | sense and driver take ~0.7 ns, not 0.5 ns; the row's 3 ns holds |
| Anode 1.0 -> 2.5 V | <= 0.5 ns | 1.07 ns tt (sense delay included) | as above |
| Ballast current | 2 uA | 2.77 uA tt (0.6u/2u, ratio 0.3 of the 3u/10u reference) | short-channel current at L = 2 um; << 100 uA, so passive quenching is unaffected |
| rst margin over det's fall | > 0 | 0.10 ns at ss_hot after the end-of-hold-off reset | held by the row reset_outlasts_det_event (>= 50 ps) |

## Use

    make sim CORNER=tt            # the whole channel on transistors, 10 MHz photon train, gate controller
    make sim CORNER=ss TEMP=-40   # the same at the slow, cold corner (CORNER=ss|ff, TEMP=-40|125)
    make test                     # the test command: unit tests, controller testbench, sign-off run

`make test` installs its Python requirements if they are missing, compiles the gate controller,
runs the unit tests (`tests/`), the controller's SystemVerilog testbench, and the whole sign-off run
`signoff run signoff/nyaqc.toml`, then prints `signoff/pending`. `make help` lists every target.

## What it needs

- `signoff`, the project's sign-off tool (on this kind of machine at /usr/local/bin). Its last line
  is its verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
  fails is on the pending list `signoff/pending`, with its reason.
- ngspice (45, with XSPICE d_cosim and its Icarus bridge ivlng), Icarus Verilog, Python 3 with
  pytest, GNU make.
- The IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).

`.ci/run` installs what is missing from the package registries and runs `make test`.

## Layout of the repository

| Folder | What |
|---|---|
| `spice/` | one hand-written subcircuit a block: `nyaqc_ballast`, `nyaqc_sense`, `nyaqc_quench`, `nyaqc_reset`, `nyaqc_core`, `nyaqc_holdoff`, `nyaqc_lsup`, `nyaqc_lsdown`, `nyaqc_channel` |
| `rtl/` | the gate controller `nyaqc_gatectl.sv` and its d_cosim wrapper |
| `bench/` | plain ngspice decks, the SPAD bench model `spad.sp`, and the benches' post scripts |
| `tools/` | product code: `deadtime.py`, dead and blind time from an anode waveform |
| `tests/` | unit tests, the controller's testbench, and test inputs in `tests/cases/` |
| `signoff/` | `nyaqc.toml` (cells, benches, project rows), the locked `nyaqc.limits.toml`, `pending` |
| `docs/` | `review.md` (design review table), `failures.md` (design failures, cause and fix) |
