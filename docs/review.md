# nyaqc design review table

Each finding of the plan's review (`DR1` to `DR9`, read from the shared design review), each case
of the second review of the plan (`R2-1` to `R2-4`, issue 4), of the review of the first cut
(`R3-1` to `R3-8`) and of the review of the plan for the core and model issues (`R4-1` to
`R4-5`), with the test or run that covers it and its result now. Results name the run that made
them. The runs are `bash .ci/run` on a clean clone with an empty HOME (runs 1-3 on 2026-12-23,
runs 4-10 on 2026-12-24):

- run 1, commit 3a413e7: `signoff run` 1753 s, SIGNOFF FAIL on one pending row that could not fail;
- run 2, commit bde031c: whole run 1808 s, SIGNOFF OPEN (adds the benches' operating-point seed);
- run 3, commit 87f01e8: whole run 1768 s, SIGNOFF OPEN (adds the three mismatch rows of case 2);
- run 4, commit 04995e1: whole run 1683 s, SIGNOFF OPEN (the first cut on the schematic);
- run 5, commit 13642cf: the drawn core; cut off after 39 minutes by the machine's shut-down, its
  log lost (docs/failures.md, "CI time");
- run 6, commit b49e5d2: whole run 1382 s, SIGNOFF FAIL: the supply bench's photon deck at ff_cold
  was refused by bench/supply.py for a singular-matrix warning that gmin stepping had got past
  (fixed in bench/supply.py: the run's end is checked instead); every other item as run 7;
- run 7, commit 1f2da53: whole run 1647 s, `signoff/nyaqc.toml` SIGNOFF OPEN (only the flow's
  whole-chip density items fail, on the pending list), `signoff/core.toml` SIGNOFF PASS; the drawn
  core's extraction in every channel bench, the model, the rate correction and the flow;
- run 8, commit 0ffb18d (run 7's tree with the model's parameter file as a fresh clone's `make
  model` rewrote it: the same values): whole run 1541 s, the same verdicts, and a values.csv equal
  to run 7's;
- run 9, commit a747ae9, in a clone under `mktemp -d` with `HOME=$(mktemp -d)`: SIGNOFF FAIL, the
  supply bench gave no figure (its controller's image path held capitals, which ngspice
  lower-cased; docs/failures.md), every other item as run 7. Fixed in bench/supply.py;
- run 10, commit 07d6fa5, the same way (`CI=true HOME=$(mktemp -d) bash .ci/run` in a clone under
  `mktemp -d`): whole run 1775 s, `signoff/nyaqc.toml` SIGNOFF OPEN (only the flow's density
  items), `signoff/core.toml` SIGNOFF PASS, a values.csv equal to run 7's, all five faults caught.
  It made the README's table and the datasheet.

Runs 1-4 simulated the core's schematic; runs 6-12 its extraction, with the hold-off and the
level shifters (not drawn) from their schematics; run 13 (`CI=true HOME=$(mktemp -d) bash .ci/run`
in a clean clone of 8db9df5 under `mktemp -d`, 2026-12-25: whole run 4734 s, exit 0,
`signoff/nyaqc.toml` SIGNOFF OPEN with its one failing row pending, `signoff/core.toml`,
`holdoff.toml`, `shifters.toml` and `channel.toml` SIGNOFF PASS, all six faults caught) the whole
drawn channel's extraction in every channel bench. Results below are run 7's (run 10's are equal) unless another is
named.

## First review (DR1 to DR9)

| Finding | What it was | Test or run | Result now |
|---|---|---|---|
| DR1 | `det` polarity: a Schmitt inverter alone gives det = 1 at 0 V, so the channel never arms | `event` (one photon on an armed channel), every corner; `core_blk` | The channel arms, quenches and re-arms at all five corners: dead time 29.88 ns at tt, 28.14-30.95 ns over the corners |
| DR2 | An avalanche during reset locked the channel (rst extended by det, R_on 1.5 kOhm) | `retrigger` (second photon at anode 2.0/1.5/1.0/0.5 V of the first reset; rows retrigger_charge, retrigger_counted, retrigger_rearmed), `core_blk` (rows reset_width, reset_width_over_fall) | Charge of the avalanche in the reset 0.693-0.713 pC at tt, worst 0.763 pC at ss_hot (limit 0.8; R3-1); each case counted and re-armed at every corner; rst 0.609 ns at tt, 0.544-0.711 ns over the corners, at least 2.59 x the anode's fall (`core_blk`) |
| DR3 | The gated state looked like a detection; a trig could restart a window | `channel` (trig during an open window and in the guard ignored, back-to-back windows; row sim_count_error), `gatectl` (restarts, delay 0/1/2/3/255) | count_error 0 at every corner (12 counted of 12 expected); gatectl 0 failures of 81 checks |
| DR4 | The counted window was not the programmed window | `channel` (photons one cycle inside and outside each window edge, right after re-arm), `gatectl` (det_l 3 ns after arm falls; two det_l edges in one clock) | count_error 0 at every corner; the controller's count window is arm delayed by 2 and 3 cycles, ORed (docs/failures.md). The rate correction's count mode takes the live window (R4-5) |
| DR5 | One slow bias node fed the ballast and the timing mirror | `channel` (dead time at spacings 35 ns, 100 ns, 1 us; row spacing_dead_time), `holdoff_blk` (kick), row dead_time_sigma (30 mismatch samples) | 29.98-30.03 ns at 35 ns / 100 ns / 1 us spacing at tt, 28.22-31.04 ns over the corners; kick on vbn 0.28% of the ballast's current (`signoff sim signoff/nyaqc.toml holdoff_blk --corner tt`, 2026-12-24). dead_time_sigma 0.77% over 30 mismatch samples at tt |
| DR6 | Off code capacitors rejoined the ramp | `holdoff_blk`: T_ho of the first event after idle and of a second one, at every code | T_ho of codes 00/01/10/11: 17.94/27.96/37.97/47.87 ns; a second event soon after re-arm +0.017 ns at code 01, +0.031 ns at code 11, the worst (`signoff sim signoff/nyaqc.toml holdoff_blk --corner tt`, 2026-12-24). The channel at every code (`codes`, R4-3): each code within 15% of 20/30/40/50 ns at every corner, first and second event |
| DR7 | +-15% untrimmed holds only with the specification's corner pairing | `event` at the five locked corners (row dead_time) and, with `at = {vdd = ...}`, at the slow corners with VDDH 3.63 V and the fast ones with 2.97 V (rows dead_time_offpair_ss and _ff) | The locked corners: met, 28.12 (ff_hot) to 31.24 ns (ss_cold) (run 15). Off the pairing the specification's row binds as well and is not met: 35.30-36.41 ns at the slow corners with VDDH 3.63 V, 24.54-24.91 ns at the fast ones with 2.97 V (run 15); both rows on the pending list, the datasheet says so |
| DR8 | The rate correction used a dead time longer than the blind time | `tools/deadtime.py` prints blind time beside dead time; `tests/test_deadtime.py` (known answers, including an avalanche in reset) | Blind time 29.76 ns against dead time 29.88 ns at tt (`event`). `make rate` corrects with the model's blind time (29.82 ns at tt, code 01): rate_err_pct 0.24% at n_c T_D = 0.2 (stretch row rate_recovery, at most 1%) |
| DR9 | The supply rows could not fail as benched | `supply`: separate vss and vssl, 1 nH + 0.5 Ohm in each, four kit buf_8 cells switching 200 fF each at 250 MHz on VDDL/VSSL, the square wave on VDDL, a clean copy beside the noisy one for the photons | 0 false counts at every corner; dead-time shift 0.007 ns at tt, 0.050 ns at ff_cold, the worst (limit 1 ns); 8 of 8 photons counted. The bench is now two decks (R3-5) |

## Second review (issue 4)

Cases found by reading the plan and the specification. Each was run here with the shortest
simulation that shows it (a block bench at one corner where that serves), and each is kept as a
row of the project's configuration, `signoff/nyaqc.toml`.
Issue 4 asked for these cases in `doc/design_review.rst`; the project keeps one review table,
this one, so the cases stand beside the findings they extend.

| Case | What it was | Test or run | Result now |
|---|---|---|---|
| R2-1 | Disarming cancels the hold-off, so the next window re-arms the SPAD ~10 ns after onset | The controller ignores a trig for GUARD_CYCLES = 15 (60 ns) after arm falls (code 11: 46 ns x 1.15 + ~5 ns = 57.9 ns); `gatectl` (trig in the guard ignored, right after it accepted); `channel`: avalanche 3 ns before disarm, the earliest accepted next window (row disarm_rearm, >= 25.5 ns) | Fixed. 64.6 ns onset to re-arm at tt, 64.1 ns at ff_cold, the least |
| R2-2 | The reset pulse may end before det falls, starting a hidden hold-off | `core_blk`: det-fall to rst-end margin after the arming reset and the end-of-hold-off reset, and a count of ev rises with no photon (rows reset_outlasts_det_arming, reset_outlasts_det_event, reset_no_spurious_event); `supply`: false counts in the dark | Held for the first cut: the first core had det still high when rst ended (a spurious event at 21.5 ns). Fixed: margins 0.263 / 0.231 ns at tt, 0.176 / 0.136 ns at ss_hot, the least; no spurious ev at any corner (`core_blk`). With mismatch (rows *_mismatch, 30 fixed-seed samples at ss_hot since R3-3): margins at least 0.162 / 0.124 ns, no spurious ev in any sample |
| R2-3 | Switching the mirror by its cascode kicks vbn far beyond 1% | `holdoff_blk` (kick, second event 5 ns after re-arm); `retrigger` prints the second event's dead time (row retrigger_dead_time, 25.5-34.5 ns at every corner); `channel` row spacing_dead_time | Held: with the gate fed from vbn the kick was 65% and a second event held off 2.4 ns longer. Fixed by a 1 MOhm gate isolation and an antiphase MOS capacitor: kick 0.28%, +0.017 ns (`signoff sim signoff/nyaqc.toml holdoff_blk --corner tt`, 2026-12-24). The second event's dead time in `retrigger`: 28.81-31.58 ns over the corners, 29.64-30.35 ns over 30 mismatch samples at ss_hot |
| R2-4 | The supply bench tests only one phase of the noise | `supply`: eight dark windows at eight phases of the 10 ns period, 1.25 ns apart; eight photons at eight phases; sum of false counts, largest dead-time shift | Fixed in the bench (`bench/gen_supply_noise.py`; the photon deck's 51.25 ns spacing). 0 false counts over the eight dark windows and at most 0.050 ns shift over the eight photons, at every corner |

## Review of the first cut (R3-1 to R3-8) and of the plan for the core and model issues (R4-1 to R4-5)

The cases of the shared design review's sections "Review of the first cut" and "Review of the
plan for the core and model issues". Results are run 7's, on the drawn core's extraction (every
channel bench simulates it; the hold-off and the level shifters, which are not drawn, from their
schematics), unless another run is named.

| Case | What it was | Test or run | Result now |
|---|---|---|---|
| R3-1 | An avalanche in the reset sat on the charge and quench-delay limits (0.790 pC, 2.75 ns at ss_hot) | `retrigger`: a photon at anode 2.0/1.5/1.0/0.5 V of the end-of-hold-off reset and one in the arming reset; rows retrigger_charge and retrigger_quench_delay at every corner, and with 30 fixed-seed mismatch samples at ss_hot (retrigger_charge_mismatch, retrigger_quench_delay_mismatch); fault `r3_1_anode_load` (400 fF from the anode to ground in `retrigger`) | Fixed at its cause: the quench loop is faster (the driver's turn-on pair 8u -> 20u, its release pair on rst 16u, the sense's pull-down resized) and rst's width holds across the corners (the one-shot's delay capacitor is an hv gate: 1.34x over the corners, not 1.55x; docs/failures.md, core). Charge 0.663-0.763 pC, quench 1.86-2.45 ns over the corners, the worst at ss_hot; with mismatch at ss_hot at most 0.774 pC and 2.48 ns (limits 0.8 pC, 3 ns). The fault is caught: 1.16 pC at ss_hot |
| R3-2 | lsdown's lv gate node y swung 1.84 V / -0.38 V at ff_cold | `oxide` (one photon on the armed channel, ev from the real driver): row lv_oxide_overshoot, the largest excursion of any node on an lv gate beyond VDDL or below VSSL (<= 0.1 V), at every corner; the largest voltage across any hv device as the stretch row hv_max_voltage; fault `r3_2_lsdown_first_cut` (10 fF from ev to y, for the first cut's coupling; R5-7) | Fixed: the y stage is driven full-swing by an hv inverter from vddh (docs/failures.md, level shifters); lv excursion 0.036-0.070 V over the corners (worst ss_cold). The fault (10 fF from ev to y, R5-7) is caught: 0.295 V at ff_cold, 0.285 V at ss_hot (signoff sim -j 1 signoff/nyaqc.toml oxide --corner C --samples 0, scratch copy, 2026-12-25). hv_max_voltage, a loose bound (highest minus lowest hv net at each instant), is 3.31-4.04 V, over 3.63 V at three corners: stretch, on the pending list |
| R3-3 | The det-before-rst-end margin vanished with a few fF or mismatch at ss_hot | `core_blk` rows reset_outlasts_det_arming and _event at every corner; `core_rst` (the core's two resets alone) with 30 mismatch samples at ss_hot; fault `r3_3_det_load` (60 fF from det to ground in `core_blk`) | Margins 0.176 / 0.136 ns at ss_hot, the least; with mismatch at ss_hot at least 0.162 / 0.124 ns, no spurious event in any sample (limit 0.05 ns). The fault is caught: -0.038 ns at ss_hot |
| R3-4 | The anode undershot the 5% band after the reset (-0.143 V at ff_hot) | `tools/deadtime.py` takes re-arm where the anode enters -0.125..+0.125 V and stays (its tests gain an undershoot case of known answer); `event` row anode_undershoot (least anode value after each reset >= -0.125 V) at every corner; fault `r3_4_rst_kick` (25 fF from rst to the anode in `event`) | Fixed: rst falls in ~0.25 ns and the switch is 16u (docs/failures.md, core): least value -0.063 to -0.091 V (ff_hot). The fault is caught: -0.215 V at ff_hot |
| R3-5 | The supply bench's dark was 1.2 us | `supply`: eight dark windows of 64 cycles, 2.048 us armed, at eight phases of the 10 ns period; row noise_dark_armed (>= 2 us). Split into a dark deck (the noisy channel alone) and a photon deck (with the clean copy), run side by side by `bench/supply.py`, to keep CI under 45 minutes (docs/failures.md) | 2.04 us armed in the dark at every corner, 0 false counts, 8 of 8 photons, dead-time shift at most 0.050 ns (limit 1 ns) |
| R3-6 | `make sim CORNER=ss TEMP=-40` failed on a fresh clone | The Makefile keeps TEMP out of the tools' environment (`unexport TEMP`); `tests/test_make.py` builds the RTL from an empty build folder with TEMP=-40 | The test passes in every CI run. From a fresh clone of a576a1d (with an empty HOME, 2026-12-24), `make sim CORNER=ss TEMP=-40` printed count_error 0 (12 of 12) and dead times 30.72-30.73 ns at ss_cold, in 275 s; `make layout` (SIGNOFF PASS, 58 s), `make rate` (rate_err_pct 0.2425, 171 s) and `make model` (871 s; the parameters it wrote equal the committed ones of that commit, its header names the clone's commit) ran there too, one after another beside other runs |
| R3-7 | The dead-time code rejected a valid noisy waveform | `tools/deadtime.py`: a rise through 5% that falls back without reaching breakdown is no event (hysteresis); `tests/gen_deadtime_cases.py` writes cases with seeded noise on every edge, of known answer, into `tests/cases/deadtime/`; missing and garbled files still fail (`tests/test_deadtime.py`) | The tests pass in every CI run |
| R3-8 | Mode changes no bench exercised: an avalanche in the arming reset, power-up in either order, the reset width's floor | `retrigger`'s arming case (rows as R3-1); `powerup`: 10 us ramps, VDDH first and VDDL first (rows powerup_gated, powerup_false_pulses, powerup_armed, powerup_ungated); row reset_width_mismatch_ff_cold (30 samples at ff_cold) | The arming case is inside the R3-1 figures. Power-up: gated at the end of both ramps, no det_l pulse, armed within 20 ns, 0 us ungated, at every corner (the lsup holds arm_h low without VDDL: docs/failures.md). rst 0.544 ns at ff_cold, at least 0.536 ns over 30 samples (floor 0.5 ns) |
| R4-1 | Faults in a drawn block plant nothing that is simulated | The core's faults are bench loads on nets labelled in the core's top cell (det, rst, ev, anode and the oxide bench's inner nets), so they stay planted on the extraction; the lsdown fault replaces a schematic that is still simulated | The four faults are caught (with R4-4's, five of five) |
| R4-2 | An oxide row at 1.32 V fails at ff for any design | lv_oxide_overshoot bounds the excursion beyond the rails, not the absolute voltage | As R3-2 |
| R4-3 | A code sweep inside `event` broke the locked dead-time rows | `codes`, apart from `event`: one run per code, first and second event, figures dead_cXX_first_ns and dead_cXX_second_ns, stretch rows codes_c00 .. codes_c11_second (within 15% of 20/30/40/50 ns); `event.dead_ns` stays code 01 | Every code within 15% at every corner: 18.68-20.62, 28.14-30.95, 37.56-41.24, 46.93-51.48 ns for 00/01/10/11 |
| R4-4 | The controller's testbench on the flow's netlist could pass by checking nothing | `make flow` reruns the controller's testbench on the routed netlist with the kit's cell models; rows flow_netlist_failures (<= 0), flow_netlist_checks (>= 40) and flow_netlist_checks_vs_rtl (>= 0); the testbench counts an X or Z where a value is expected as a failure; fault `r4_4_gray_initial` (the Gray counter reset by an initial value, which the netlist does not keep) | Timing met at both of the flow's corners (setup slack 0.235 ns, hold 0.128 ns); the netlist run 0 failures of 81 checks, as many as the RTL run; the fault is caught: 16 of 81 checks fail on the netlist |
| R4-5 | The rate code lost DR4's live window and saturation | `tools/rate.py --counts FILE --width W`: one window's count a line, live time W x 4 ns less the arming reset, rejects width < 2, a count of 255, a garbled line, an empty file and n_c T_D >= 1 (`tests/test_rate.py`, cases from `tests/gen_rate_cases.py`) | The tests pass in run 13. `make rate` prints two count-mode points: +0.38% at 50-cycle windows and +0.06% at 255 (n_c T_D = 0.2; run 13; +0.57% and +0.12% in run 12, +0.73% and +0.13% in run 7, each with its own fit's arming time): each window starts with the channel ready, worth about (n_c T_D)^2 / 2 counts a window that the stationary correction does not take out (docs/failures.md); no row judges the count mode |

## Review of the second landing (R5-1 to R5-8)

Issue 10 took R5-1, R5-2, R5-4, R5-5, R5-6 and R5-7's fault rule; issue 11 took R5-3, R5-7's
lsdown fault and R5-8, with the hold-off, the shifters and the channel's top cell drawn. Run 11
(the CI run of cffa41b) failed: the R5-2 fault was not caught. Run 12 (b8f8f64, 2026-12-24) was
the last on the core's extraction; run 13 (8db9df5, 2026-12-25, see above) is the first on the
whole channel's. The figures below are run 13's where they name it, else the single-bench runs
they name.

| Case | Finding | Test or run | Result now |
|---|---|---|---|
| R5-1 | Devices above the kit's rating and beyond the supply; hv devices below the rated lengths | `stress` bench (bench/stress.py: the whole channel's extraction, every device named by its schematic from the netlist it is given; tests/test_stress.py); rows hv_stress_over_supply (binding, <= 0.1 V over the corner's VDDH) and hv_stress_rating (stretch, <= 3.3 V); tests/test_ratings.py lists every hv device below 0.6/0.5 um and requires each in signoff/pending; the datasheet's operating conditions state the rating against 3.63 V | Not met, pending: 0.300-0.327 V over VDDH over the five corners in run 13 (0.327 V at ss_cold; 3.953 V at ff_hot, the sense's XMp3), 0.404 V before the repairs. Fixed: lsup's latch (pull-downs cascoded under a VDDL-gated hv device), the hold-off 4.00 -> 3.78 V, the sense's Mnf 4.04 -> 3.44 V (its drain on y), the reset's mb/ns1/s stacks reordered (XMm1p 4.03 -> 3.77 V). Left: the sense's sb ~0.3 V below vss as the anode falls (XMp3/XMn3; six tries on the sense alone, docs/failures.md), the reset's nr1 and mb, the quench's nx2, qx and armed. Rated lengths: 26 core devices left short (the quench loop, the rst driver and switch), each pending with the row it breaks (tries 1-3). The stress fault waits for the row to be met (pending `fault_r5_1_lsup_kick`) |
| R5-2 | Shoot-through in every reset | Break-before-make: the reset's one-shot starts from qg (spice/nyaqc_reset.spice); row reset_break_before_make (core_blk overlap_ns <= 0 at every corner, on the extracted core, `signoff/core.toml`; qg labelled in the core's top cell); fault `r5_2_qg_delay` (1 pF on qg) | Run 13 (`signoff/core.toml`): overlap 0 ns at all five corners; det falls >= 0.171 ns before rst ends at ss_hot. The fault is caught at every corner (overlap 0.99-1.48 ns). The VDDH peaks of each reset are the datasheet's (run 12) |
| R5-3 | The hold-off's md node moves the dead time by 0.14 ns per fF | The allowance run (+10 fF on md, +5 fF on ramp) before drawing; layout/nyaqc_holdoff.tcl: the 3 x 4 common-centroid mirror with dummies, the ramp's cmim units beside the ramp, md and ramp short and away from ev, ho and cg, full tap rings; `signoff/holdoff.toml` (drc, lvs, pex, holdoff_blk's T_ho at code 01, five corners); the base capacitor retrimmed on the whole channel's extraction | The allowance shortened T_ho at code 01 by 0.64 ns at tt and 0.57 ns at ss_hot, within holdoff_blk's row (holdoff_blk on a scratch copy, 2026-12-24; the channel's dead-time rows were not rerun with it; docs/failures.md). Run 13: `signoff/holdoff.toml` SIGNOFF PASS, 8,358 um2; T_ho at code 01 27.55 ns at tt (25.71-28.73 ns over the corners); XCb 7.63 -> 8.11 um square puts code 01's dead time on the whole channel at 30.04 ns at tt (28.19-31.45 ns over the corners, row dead_time) |
| R5-4 | The anode's devices had no full guard rings | layout/nyaqc_core.tcl: full rings around XMq (n+ in its n-well) and XMrst (p+), an n-well ring and a p+ ring between them; `signoff/core.toml` drc, lvs, pex | Run 13: `signoff/core.toml` SIGNOFF PASS; anode wiring 19.5 fF against 20 fF (its pex netlist's capacitors on anode, summed); 9760 um2. The two floating nets are the resistors' bodies (rppd, rhigh), which Magic extracts as nodes of their own and writes without a connection; no drawing removes them, and the kit's models already hold that capacitance (docs/failures.md) |
| R5-5 | The flow's density items were never tried with the kit's fill | make flow: the flow's fill with 1-5 um tiles, then the kit's filler.py inside a frame of the block's outline; DRC with density rules on the filled GDS (flow/fill.py, flow/report.py, tests/test_flow_fill.py) | flow_drc_density met, 0 items in run 13 (5 before the kit's fill); three attempts in docs/failures.md |
| R5-6 | The sense's thresholds were quoted from a sense that no longer exists | `sense` bench (now in `signoff/core.toml`): the sense alone on a slow triangle, V_T+, V_T-, C_in at every corner; README budget table and signoff/pending quote it | V_T+ 1.05-1.13 V, V_T- 1.00-1.09 V, C_in 57-65 fF over the five corners (signoff sim, 2026-12-24, with Mnf drawing from y; no row reads the bench, so the sign-off run does not run it): V_T+ inside the plan, V_T- and C_in off it, pending as budgets |
| R5-7 | A schematic-swap fault plants nothing once its block is drawn | The faults are bench loads on labelled nets; `r3_2_lsdown_first_cut` is now 10 fF from ev to lsdown's y in `oxide`, standing for the first cut's hv PMOS (tests/faults/r3_2_lsdown_first_cut.patch); every inner net that a bench of signoff/nyaqc.toml probes, seeds or a fault loads is labelled in the channel's top cell (layout/nyaqc_channel.tcl) | Run 13: caught, lv_oxide_overshoot 0.285-0.313 V over the five corners (clean 0.036-0.060 V); r3_1_anode_load (retrigger_charge 1.09-1.19 pC) and r3_4_rst_kick (anode_undershoot -0.18 to -0.21 V) still plant on the channel's extraction |
| R5-8 | The core's own benches lose their extraction when the channel becomes the listed cell | core_blk and core_rst, their rows, mismatch rows and faults (r3_3_det_load, r5_2_qg_delay) in `signoff/core.toml` at the five corners, where nyaqc_core is the listed, extracted cell; signoff/nyaqc.toml lists nyaqc_channel alone | Run 13: `signoff/core.toml` SIGNOFF PASS, spec 12 of 12 (margins >= 0.171 ns at ss_hot; with mismatch at ss_hot and ff_cold), both faults caught (r3_3_det_load: margin -0.012 ns at ss_hot); every channel row of signoff/nyaqc.toml reads "met" on the whole channel's extraction |

## Issues found after the reviews

| Finding | What it was | Test or run | Result now |
|---|---|---|---|
| I21 | Dead time drifted with count rate: event charge left on the mirror's gate | `make drift`: 6.5 us photon train | Last-event model error 0.15-0.43 % (was 5.3-7.6 %), drift under 0.14 ns (3d679bb) |
| I22 | Armed soon after power-up, dead time out of band; no stated wait | `powerup_wait`: armed 10 us after VDDH and iref | 28.16-31.30 ns over five corners (run 15); 36.7 ns at 4 us, ss_cold; datasheet states 10 us |
