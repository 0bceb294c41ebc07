# nyaqc datasheet: gated SPAD quench channel, IHP SG13G2

nyaqc is one pixel's front end for the receiver of a SPAD LiDAR chip, on IHP SG13G2. It takes
the anode of one single-photon avalanche diode (SPAD), quenches each avalanche (mixed
active-passive quenching with active reset), holds the SPAD off for a dead time set by a 2-bit
code (nominal 30 ns), and gives one 1.2 V pulse per avalanche on `det_l`. While its `arm` input is
low the SPAD is held below breakdown (gated) and no event is made. A synthesisable SystemVerilog
gate controller arms the channel a programmed number of clock cycles after a laser trigger and
counts the avalanches inside the window.

The IP is delivered as hand-written SPICE subcircuits (`spice/`, top `nyaqc_channel`), the drawn
layout of the whole channel (cell `nyaqc_channel`, `layout/nyaqc_channel.tcl`, which places the
drawn core `nyaqc_core`, hold-off `nyaqc_holdoff` and level shifters `nyaqc_lsup` and
`nyaqc_lsdown`, each drawn in Magic by its own script in `layout/`) and the gate controller
(`rtl/nyaqc_gatectl.sv`), with a timed real-number SystemVerilog model of the channel for chip
simulations (`model/nyaqc_channel.sv`). Every figure of the channel below was simulated on
transistors with the kit's models and the whole channel's extracted layout, against the bench
SPAD model of the specification; the rate curve and the rate rows run on the model, and the
gate controller's rows on its RTL and on its routed netlist. Nothing here was measured on silicon.

The results table and every curve come from one `signoff run signoff/nyaqc.toml`: the table's
first line and each plot's footnote name it. `make datasheet RUN="..."` redraws them from a run
(see "How this sheet is made"); the text outside the table quotes no figure of a run but the two
count-mode points under "Rate correction" and the stress figure under "Operating conditions",
which name theirs.

## Block diagram

```
             VK = VBD + 2.5 V (off the IP)
                 |
               SPAD  (bench model: VBD + 5 kOhm + ideal diode, 200 fF)
                 |
  anode o--------+--------------+---------------+---------------+
                 |              |               |               |
            [ballast]        [sense]         [quench]        [reset]
       hv NMOS ~2 uA sink  Schmitt inv.   hv PMOS to VDDH   hv NMOS to VSS,
                           -> det         on at an event    one-shot rst at
                 ^ vbn          |                 |         the end of hold-off
                 |              +--> ev ----------+---------------+---> [3.3 -> 1.2 V] --> det_l
  iref o--> [hold-off: iref mirror x5, cap_cmim ramp, code1 code0] <-- ev;   ho --> reset
  arm  o--> [1.2 -> 3.3 V] --> arm_h: gates quench, reset and hold-off
```

Every block is drawn: `nyaqc_core` (ballast, sense, quench, reset), `nyaqc_holdoff`, `nyaqc_lsup`
and `nyaqc_lsdown`, placed and wired by hand in the top cell `nyaqc_channel` (see "Layout").

## Pins

### `nyaqc_channel` (analog, transistor level)

Port order: `anode iref arm code1 code0 det_l vddh vss vddl vssl`.

| Pin | Direction | Level | Function |
|---|---|---|---|
| `anode` | analog | 0 V armed, VDDH gated; rises above 2.5 V (below breakdown) at each avalanche | SPAD anode. The SPAD's cathode is held off the IP at VBD + 2.5 V (excess bias 2.5 V) |
| `iref` | current in | 2 uA into the pin | Bias reference: sets the hold-off current (x5 mirror) and the ballast's current. At power-up it charges the mirror's gate (about 2 pF) from 0 V: keep `arm` low for at least 10 us after VDDH and `iref` are both up (Operation). All runs used 2 uA from an ideal source |
| `arm` | in | VDDL logic | High: armed (an arming reset pulls the anode to 0 V). Low: gated (anode at VDDH; no event, no `det_l` edge) |
| `code1`, `code0` | in | static, VDDH levels (0 or VDDH) | Hold-off code: 00, 01 (nominal), 10, 11 for about 20, 30, 40, 50 ns dead time. Change only while gated |
| `det_l` | out | VDDL logic | One pulse per avalanche; its rising edge is the event |
| `vddh` | supply | 3.3 V +-10% | Supply of the sg13_hv (3.3 V) devices |
| `vss` | ground | 0 V | Analog ground |
| `vddl` | supply | 1.2 V +-10% | Supply of the sg13_lv (1.2 V) level-shifter logic |
| `vssl` | ground | 0 V | Logic ground, a separate return from `vss` |

As benched, `arm` is driven and `det_l` is loaded by one kit `sg13g2_buf_1` on VDDL each (the
kit's layout of the cell, extracted). In the layout every pin is a label on metal in the top cell
`nyaqc_channel`, in the port order above.

### `nyaqc_gatectl` (SystemVerilog, synthesisable)

| Pin | Direction | Function |
|---|---|---|
| `clk` | in | 250 MHz clock (4 ns) |
| `rst_n` | in | Asynchronous reset, active low; defines every flop, including the `det_l` domain |
| `trig` | in | Laser trigger, one clock cycle, synchronous |
| `delay[7:0]` | in | `arm` rises `delay` cycles after the cycle that samples `trig` (0: the next cycle) |
| `width[7:0]` | in | `arm` stays high `width` cycles (0: no window, `done` at once) |
| `det_l` | in | The channel's `det_l`, asynchronous: each rising edge is counted while the count window is open |
| `arm` | out | To the channel's `arm` |
| `count[7:0]` | out | Avalanches counted in the window, saturating at 255; held until the next accepted `trig` |
| `done` | out | High when `count` is final (3 cycles after `arm` falls) |

A `trig` is ignored while a window is pending or open and for a guard after `arm` falls, so that
`arm` stays low at least 15 cycles (60 ns), longer than the longest dead time (code 11 at the slow
corner): a reopened window never re-arms a SPAD that is still in its hold-off. The count window is
`arm` delayed by the detection latency (3 cycles), so an avalanche just before `arm` falls is
still counted. The window's live time is `width` x 4 ns less the arming reset. The guard is the
parameter `GUARD_CYCLES` (default 15, 3 to 255).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDH | 2.97 | 3.3 | 3.63 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| `iref` | | 2 | | uA (only 2 uA was run; the hold-off scales as VDDH / iref) |
| Clock of the gate controller | | 250 | | MHz |
| SPAD excess bias | | 2.5 | | V |
| SPAD (bench model) | | | | breakdown source + 5 kOhm + ideal diode, self-quenching below 100 uA; 200 fF across its terminals |

The results were run at five corners, the specification's:

| Corner | Process (MOS) | Passives (res, cap) | VDDH | VDDL | Temp |
|---|---|---|---|---|---|
| tt | tt | typ | 3.3 V | 1.2 V | 27 C |
| ss_cold | ss | wcs | 2.97 V | 1.08 V | -40 C |
| ss_hot | ss | wcs | 2.97 V | 1.08 V | 125 C |
| ff_cold | ff | bcs | 3.63 V | 1.32 V | -40 C |
| ff_hot | ff | bcs | 3.63 V | 1.32 V | 125 C |

**Device ratings against the supply.** The kit rates its hv (3.3 V) MOS gate at V_GS <= 3.3 V at
27 C for L >= 0.6 um (NMOS) and L >= 0.5 um (PMOS), with BVDSS >= 5.3 V, and its lv gate at
1.65 V at 125 C ("SG13G2 Process Specification", sections 2.4 and 2.5). The specification's VDDH
reaches 3.63 V (3.3 V + 10%), 0.33 V above that rating: every hv device whose gate swings rail to
rail sees the supply itself. The stress bench (an avalanche in the arming reset, a photon, an
avalanche in the next reset, a disarm just after a photon, a re-arm) reads the largest |Vgs|,
|Vgd| and |Vds| of every hv device over the channel. The row `hv_stress_over_supply` asks each to
stay within the corner's VDDH + 0.1 V; it is not met yet (pending, with its figure and the
devices over it, in `signoff/pending`): capacitive kicks on a few inner nodes of the sense, the
reset and the quench still add up to 0.33 V to the supply (ss_cold, run 15). The stretch row `hv_stress_rating`
compares the same figure with the kit's 3.3 V. hv
devices left below the rated length, where the rated length breaks a row, are listed with their
reason in `signoff/pending` (keys `short_CELL.INSTANCE`). To hold the kit's rating on every
device, VDDH stays at or below 3.3 V; this sheet's fast corners run it at 3.63 V, as the
specification asks.

**Corner pairing of the dead time.** The hold-off is a ramp on cap_cmim whose current is mirrored
from `iref` and whose threshold is a fixed fraction of VDDH: T_ho = C dV / I with dV ~ VDDH. The
capacitor moves about +-10% with the process corner, and so does T_ho at a fixed VDDH. The
specification's corners pair the slow process (cap wcs, +10%) with VDDH -10% and the fast process
(cap bcs, -10%) with VDDH +10%, so the two cancel. **The 30 ns +-15% dead time, untrimmed, holds
when VDDH tracks the corner in this way.** With VDDH independent of the process corner the dead
time moves further: the capacitor's +-10% is then no longer cancelled by the supply. The
specification's dead-time row also binds with VDDH anywhere in its range at the slow and fast
corners, and there it is not met: 36.41 ns at ss_cold with VDDH 3.63 V and 24.54 ns at
ff_hot with 2.97 V (run 15), listed on `signoff/pending`.

## Operation

| State | Entered by | Anode | Leaves when |
|---|---|---|---|
| Gated | power-up, `arm` low | VDDH (SPAD 0.8 V below breakdown) | `arm` rises: arming reset. After power-up, stay gated for at least 10 us once VDDH and `iref` are both up: armed sooner, the dead time lies outside 25.5-34.5 ns (below) |
| Armed | the arming reset ends | 0 V | a photon: avalanche onset |
| Quench | onset | rises past 2.5 V (below breakdown); `det_l` rises | hold-off starts |
| Hold-off | the event | held at VDDH | the ramp reaches its threshold (`ho` falls) |
| Reset | `ho` falls | pulled to 0 V through the reset switch | the one-shot ends: armed |

**The wait after power-up.** The hold-off mirror's gate starts at 0 V and is charged by `iref`'s
2 uA, through the resistor that isolates it, to its bias; until it settles the hold-off current is
low and the dead time long. With VDDH, VDDL and `iref` rising together from 0 V in 10 ns and one
photon 40 ns after arming, the dead time armed 10 us after power-up is 28.16-31.30 ns over the five
corners (row `powerup_wait_dead_time`, bench `powerup_wait`, run 15). Armed sooner it is
longer: 28.3-36.7 ns over the corners at 4 us (36.7 ns at ss_cold, outside the band), 32.4-93.4 ns
at 2 us, 68-578 ns at 1 us (the same bench with its wait set to 1, 2 and 4 us and a record 1 us
longer, ngspice on signoff sim's decks, 2026-12-25).

Definitions used throughout (benches and `tools/deadtime.py`): onset = SPAD current above
100 uA; quench delay = onset to anode above 2.5 V; dead time = onset to re-arm, the anode back
within 5% of the excess bias (-0.125..+0.125 V) and staying there; blind time = onset to the
anode back below 2.5 V, when the SPAD can fire again; reset time = `ho` falling through VDDH/2
to re-arm. A photon that arrives during the reset, once the anode is below 2.5 V, starts a new
avalanche: it is quenched, held off and counted like any other (see the retrigger curve).

## Results

The table is written by `docs/gen_results_table.py` from the run's `spec/table.md` and
`spec/values.csv`: limit, worst value, its corner and status are signoff's own; the tt column is
the value at the typical corner (or the range of its samples). Rows marked stretch gate nothing;
"pending" marks a row on `signoff/pending`. Every bench simulates the whole channel's extraction
and the benches' kit buffers from the kit's layout, extracted, so signoff's status reads "met"
(not "met on the schematic").

<!-- results -->
<!-- generated by docs/gen_results_table.py; do not edit -->
Run: run 15, commit c2a46f5. Limit, worst, corner and status are signoff's (its spec/table.md). Every channel bench simulates the whole drawn channel's extraction (core, hold-off, level shifters and their wiring in the top cell nyaqc_channel); signoff's status would say 'on the schematic' wherever a simulated cell were a schematic. 'pending' marks a row that signoff/pending lists.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| quench_delay | at most 3 ns | 1.603 | 1.944 ns (ss_hot) | met |
| dead_time | at least 25.5, at most 34.5 ns | 29.92 | 28.12 ns (ff_hot) | met |
| reset_time | at most 3 ns | 1.146 | 1.7988 ns (ss_hot) | met |
| avalanche_charge | at most 0.8 pC | 0.463 | 0.50348 pC (ss_hot) | met |
| noise_false_counts | at most 0 counts | 0 | 0 counts (tt) | met |
| noise_dead_shift | at most 1 ns | 0.0329 | 0.0329 ns (tt) | met |
| quiescent_current | at most 20 uA | 5.025 | 5.0252 uA (tt) | met |
| model_dead_time | at most 5 % | 0.902 | 0.9586 % (ff_hot) | met |
| dead_time_sigma | at most 0.02 | 0.009565 | 0.0095646 (tt, sigma/mean of 30 samples) | met (stretch) |
| rate_recovery | at most 1 % | 0.2424 | 0.2424 % (tt) | met (stretch) |
| retrigger_charge | at most 0.8 pC | 0.7071 to 0.7236 (5 values) | 0.7847 pC (ss_hot) | met |
| retrigger_quench_delay | at most 3 ns | 2.097 to 2.158 (5 values) | 2.56 ns (ss_hot) | met |
| retrigger_counted | at least 0, at most 0 counts | 0 | 0 counts (tt) | met |
| retrigger_rearmed | at least 1 | 1 | 1 (tt) | met |
| retrigger_dead_time | at least 25.5, at most 34.5 ns | 30.48 to 30.53 (4 values) | 31.852 ns (ss_cold) | met |
| anode_undershoot | at least -0.125 V | -0.0838 to -0.0829 (2 values) | -0.0972 V (ff_hot) | met |
| sim_count_error | at most 0 counts | 0 | 0 counts (tt) | met |
| spacing_dead_time | at least 25.5, at most 34.5 ns | 29.99 to 30 (3 values) | 28.189 ns (ff_hot) | met |
| disarm_rearm | at least 25.5 ns | 65.09 | 64.401 ns (ff_cold) | met |
| noise_dark_armed | at least 2 us | 2.049 | 2.048 us (ff_cold) | met |
| powerup_gated | at least 1 | 1 | 1 (tt) | met |
| powerup_false_pulses | at most 0 pulses | 0 | 0 pulses (tt) | met |
| powerup_armed | at least 1 | 1 | 1 (tt) | met |
| powerup_ungated | at most 0 us | 0 | 0 us (tt) | met |
| powerup_wait_dead_time | at least 25.5, at most 34.5 ns | 29.96 | 28.164 ns (ff_hot) | met |
| noise_photon_counts | at least 8, at most 8 counts | 8 | 8 counts (tt) | met |
| gatectl_failures | at most 0 | 0 | 0 (tt) | met |
| gatectl_checks | at least 40 | 81 | 81 (tt) | met |
| flow_setup_slack | at least 0 ns | 0.235 | 0.235 ns (tt) | met |
| flow_hold_slack | at least 0 ns | 0.1281 | 0.1281 ns (tt) | met |
| flow_drc | at most 0 items | 0 | 0 items (tt) | met |
| flow_drc_density | at most 0 items | 0 | 0 items (tt) | met |
| flow_netlist_failures | at most 0 | 0 | 0 (tt) | met |
| flow_netlist_checks | at least 40 | 81 | 81 (tt) | met |
| flow_netlist_checks_vs_rtl | at least 0 | 0 | 0 (tt) | met |
| codes_c00 | at least 17, at most 23 ns | 19.98 | 21.398 ns (ss_hot) | met (stretch) |
| codes_c00_second | at least 17, at most 23 ns | 19.98 | 21.404 ns (ss_hot) | met (stretch) |
| codes_c01 | at least 25.5, at most 34.5 ns | 29.92 | 28.12 ns (ff_hot) | met (stretch) |
| codes_c01_second | at least 25.5, at most 34.5 ns | 29.92 | 28.128 ns (ff_hot) | met (stretch) |
| codes_c10 | at least 34, at most 46 ns | 39.78 | 37.473 ns (ff_hot) | met (stretch) |
| codes_c10_second | at least 34, at most 46 ns | 39.78 | 37.49 ns (ff_hot) | met (stretch) |
| codes_c11 | at least 42.5, at most 57.5 ns | 49.34 | 46.486 ns (ff_hot) | met (stretch) |
| codes_c11_second | at least 42.5, at most 57.5 ns | 49.34 | 46.501 ns (ff_hot) | met (stretch) |
| dead_time_offpair_ss | at least 25.5, at most 34.5 ns |  | 36.408 ns (ss_cold vdd=3.63) | missed, pending |
| dead_time_offpair_ff | at least 25.5, at most 34.5 ns |  | 24.538 ns (ff_hot vdd=2.97) | missed, pending |
| dead_time_mismatch | at least 25.5, at most 34.5 ns |  | 27.563 ns (ff_hot sample 22) | met |
| quench_delay_mismatch | at most 3 ns |  | 1.9544 ns (ss_hot sample 24) | met |
| avalanche_charge_mismatch | at most 0.8 pC |  | 0.50526 pC (ss_hot sample 24) | met |
| retrigger_charge_mismatch | at most 0.8 pC |  | 0.7935 pC (ss_hot sample 19) | met |
| retrigger_quench_delay_mismatch | at most 3 ns |  | 2.5874 ns (ss_hot sample 19) | met |
| retrigger_counted_mismatch | at least 0, at most 0 counts |  | 0 counts (ss_hot sample 1) | met |
| retrigger_rearmed_mismatch | at least 1 |  | 1 (ss_hot sample 1) | met |
| retrigger_dead_time_mismatch | at least 25.5, at most 34.5 ns |  | 32.298 ns (ss_hot sample 18) | met |
| lv_oxide_overshoot | at most 0.1 V | 0.03507 | 0.059639 V (ss_cold) | met |
| hv_max_voltage | at most 3.63 V | 3.624 | 3.9546 V (ff_hot) | missed (stretch), pending |
| arm_h_overshoot | at most 0.2 V | 0.08842 | 0.097724 V (ff_cold) | met |
| hv_stress_over_supply | at most 0.1 V | 0.3207 | 0.327 V (ss_cold) | missed, pending |
| hv_stress_rating | at most 3.3 V | 3.621 | 3.9531 V (ff_hot) | missed (stretch), pending |
<!-- /results -->

## Curves

Each plot is drawn by `tools/plot_datasheet.py` from the files of the sign-off run named in
its footnote; it simulates nothing.

### Event waveform

![event](nyaqc_event.png)

Bench `event` at tt, code 01: the channel gated (anode at VDDH) until `arm` rises at 20 ns, the
arming reset pulls the anode to 0 V, and one photon arrives at 60 ns. The anode rises above
V_EX = 2.5 V (the SPAD below breakdown: quench delay), `ho` holds it there for the hold-off, the
reset pulls it back to 0 V (re-arm: end of the dead time). `det_l` (at a kit buffer on VDDL)
rises once. The right-hand panels zoom on the quench, from the onset (SPAD current above
100 uA).

### Dead time against code and temperature

![dead time against code](nyaqc_dead_code.png)

Bench `codes`: dead time of the first and of the second event after arming at each hold-off code
and corner (stretch rows `codes_c00` .. `codes_c11_second`, each within 15% of its design value).

![dead time against temperature](nyaqc_dead_temp.png)

Bench `event`, code 01: dead time at the five corners (black, the specification's pairing of
process and VDDH) and with VDDH off that pairing (red, DR7). The grey band is the row
`dead_time`, 30 ns +-15%.

### Avalanche in a reset

![retrigger](nyaqc_retrigger.png)

A photon that arrives while a reset is pulling the anode down fires the SPAD once the anode is
below V_EX; the avalanche fights the reset switch until the one-shot ends, then is quenched, held
off and counted like any other (DR2). Benches `retrigger` (arming reset at 1.5 V; end-of-hold-off
reset at 2.0, 1.5, 1.0, 0.5 V) and `event` (the armed channel, anode at 0 V): charge and quench
delay against the anode's voltage when the photon arrives, at the five corners, against the limits
0.8 pC and 3 ns. The charge of an avalanche in a reset is higher than an armed event's: the
avalanche current flows through the reset switch until the one-shot ends.

### Counted and corrected rate

![rate](nyaqc_rate.png)

`make rate`: the model at tt (its fitted typical parameters) with seeded Poisson photons, at least
2e5 counts a point; `tools/rate.py` counts det_l and corrects with n_p = n_c / (1 - n_c T_D), T_D
the blind time (onset to the SPAD above breakdown again, DR8). Left: counted and corrected rate
against the photon rate; right: the corrected rate's error against n_c T_D, with the stretch row
`rate_recovery` (at most 1% at n_c T_D = 0.2). The plot says "not built" where the run had no curve.

### Dead-time mismatch

![mismatch](nyaqc_mismatch.png)

Bench `event` over its fixed-seed mismatch samples: 30 a corner at each corner where a row asks
for them (tt for the stretch row `dead_time_sigma`, at most 2% sigma/mean; ss_cold and ff_hot for
`dead_time_mismatch`, ss_hot for the quench delay's and charge's). Mean and sigma in the legend are
computed by the plotting script from the samples' dead times.

## Layout

![layout](nyaqc_layout.png)

`nyaqc_channel`, the whole channel: the four drawn blocks placed side by side and wired by hand on
TopMetal1/TopMetal2 buses (`layout/nyaqc_channel.tcl`, `make layout-channel-gds`). Each block is
drawn by a Magic script from the kit's device generators: `nyaqc_core` (ballast, sense, quench
and reset on one anode strap, full guard rings around the quench PMOS and the reset switch;
`layout/nyaqc_core.tcl`), `nyaqc_holdoff` (the iref mirror as a 3 x 4 common-centroid array with
dummies under the mirror gate's cap_cmim, the ramp's cap_cmim units; `layout/nyaqc_holdoff.tcl`), `nyaqc_lsup` and `nyaqc_lsdown`
(lv devices in their own wells on vddl/vssl, hv devices on vddh/vss; `layout/nyaqc_shifters.tcl`);
`layout/fix_resistors.py` completes the core's and hold-off's resistors. `signoff run` of
`signoff/core.toml`, `holdoff.toml`, `shifters.toml` and `channel.toml` checks the DRC and LVS of
each and extracts it (`make layout`); the channel's benches above simulate the whole channel's
extraction. The picture is the GDS as the named run extracted it.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| `nyaqc_channel` | 183.32 x 146.70 | 26,893 |
| `nyaqc_core` | 144.17 x 67.70 | 9,760 |
| `nyaqc_holdoff` | 97.00 x 76.00 | 7,372 |
| `nyaqc_lsup` | 83.32 x 47.59 | 3,965 |
| `nyaqc_lsdown` | 23.25 x 33.89 | 788 |

The sizes are the bounding boxes of the GDS that `make layout-channel-gds` writes (2026-12-25). The
plan's budget for the whole channel is 12,000 um2; the drawn channel is over it (on
`signoff/pending` as `budget_channel_area`): the blocks are placed side by side with their buses,
not packed.

## Model

`model/nyaqc_channel.sv` is a timed real-number SystemVerilog model of the channel for chip
simulations (Icarus and Verilator): ports `photon` (an event input), `arm`, `code[1:0]`,
real `vddh` and `iref`, and `det_l`. Its equations are in its header: quench delay, hold-off
C(code) K VDDH / (5 iref), reset, blind time, a photon in the reset that retriggers, and no
event while gated. Its parameters per corner are fitted by `make model` from transistor runs of
the block benches (the drawn hold-off's extraction, the whole channel's) into
`model/nyaqc_channel_params.csv`. Its dead-time error against the
transistors, the worst of the four codes at each corner, is the row `model_dead_time` of the table
(at most 5%).

The dead time does not follow the count rate. Under photons at a period a little longer than the
dead time for 6.5 us (34 ns at tt and ff_hot, 35.5 ns at ss_cold), on the whole channel's
extraction, the last event's dead time is within 0.14 ns of the first (30.03, 31.24 and 28.31 ns), and the
model, which keeps no history, agrees with it within 0.43 % (`make drift` on run 14's commit
3d679bb; not run by CI).

## Rate correction

`tools/rate.py` is product code: it counts the rising edges of a det_l waveform (ngspice wrdata)
or reads the gate controller's count a window (`--counts FILE --width W`, each window's live time
W x 4 ns less the arming reset), and prints `counts`, `counted_rate_mhz` and `photon_rate_mhz` =
n_c / (1 - n_c T_D) with `--dead-ns` T_D, the blind time. A missing or garbled input, T_D <= 0,
n_c T_D >= 1, a window width below 2 or a saturated count of 255 is refused with exit status 2.

The correction is the stationary law. A count window starts with the channel ready (no dead time
carried in), so a window holds about (n_c T_D)^2 / 2 more counts than that law expects; in count
mode this reads high on short windows. `make rate` prints two count-mode points on the model: at
n_c T_D = 0.2 the corrected rate read +0.41% with windows of 50 cycles and +0.14% with 255 (run
15). No row judges the count mode; use windows of 255 cycles, or sum several windows, where
1% matters.

## How this sheet is made

    make layout-channel-gds rtl
    signoff run signoff/nyaqc.toml        # or take the build/signoff/nyaqc of a CI run
    make rate                             # optional: build/rate/curve.csv for the rate curve
    make datasheet RUN="run 15, commit c2a46f5"

`make datasheet` draws the curves (`docs/nyaqc_*.png`) with `tools/plot_datasheet.py` from the
sign-off run in `build/signoff/nyaqc` (`RUNDIR=` names another folder): its `spec/values.csv`, the
benches' waveform files and post logs in `spec/BENCH/CORNER/`, and the channel's GDS as the run
extracted it, `cells/nyaqc_channel/flat.gds` (`GDS=` names another). It then writes the table above
with `docs/gen_results_table.py`. `RUN` is the text that names the run in the table and in every
plot. A missing or garbled file of the run
stops it with an error; a missing rate curve gives a plot that says "not built". The text outside
the table and the plots' captions quotes no figure of a run, except the two count-mode points
under "Rate correction" and the stress figure under "Operating conditions", which name theirs;
the cell sizes under "Layout" are the bounding boxes of the GDS that the layout scripts write.

This sheet's table and curves were made from run 15 (`CI=true HOME=$(mktemp -d) bash .ci/run`
in a clean clone of commit c2a46f5, 2026-12-25): `make datasheet RUN="run 15, commit c2a46f5"
RUNDIR=<the clone>/build/signoff/nyaqc RATE_CURVE=<the clone>/build/rate/curve.csv` from the
project after the run (the `rate` bench had run `make rate` in the clone).
