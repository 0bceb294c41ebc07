# nyaqc design review table

Each finding of the plan's review (`DR1` to `DR9`, read from the shared design review) and each
case of the second review of the plan (`R2-1` to `R2-4`, issue 4) with the test or run that covers
it and its result now. Results name the run that made them; "pending" rows say why.
The runs are `bash .ci/run` on a clean clone with an empty HOME (runs 1-3 on 2026-12-23, run 4 on 2026-12-24):

- run 1, commit 3a413e7: `signoff run` 1753 s, SIGNOFF FAIL on one pending row that could not fail;
- run 2, commit bde031c: whole run 1808 s, SIGNOFF OPEN (adds the benches' operating-point seed);
- run 3, commit 87f01e8: whole run 1768 s, SIGNOFF OPEN (adds the three mismatch rows of case 2);
- run 4, commit 04995e1: whole run 1683 s, SIGNOFF OPEN (the posts' shared dead-time helper, the
  shared power-up include, the controller's pipelines in one block); it made the README's table.

Every figure quoted below from run 1 is the same in runs 2, 3 and 4 to the digits quoted, except
where run 2 is named; run 3 repeats run 2's figures on every row the two share, and run 4's
values.csv equals run 3's.

## First review (DR1 to DR9)

| Finding | What it was | Test or run | Result now |
|---|---|---|---|
| DR1 | `det` polarity: a Schmitt inverter alone gives det = 1 at 0 V, so the channel never arms | `event` (one photon on an armed channel), every corner; `core_blk` | The channel arms, quenches and re-arms at all five corners: dead time 30.08 ns at tt, 28.38-31.09 ns over the corners (run 1) |
| DR2 | An avalanche during reset locked the channel (rst extended by det, R_on 1.5 kOhm) | `retrigger` (second photon at anode 2.0/1.5/1.0/0.5 V of the first reset; rows retrigger_charge, retrigger_counted, retrigger_rearmed), `core_blk` (rows reset_width, reset_width_over_fall) | Charge 0.700-0.723 pC at tt, worst 0.790 pC at ss_hot (limit 0.8); each pair counted 2 and re-armed at every corner; rst 0.62 ns at tt, 0.52-0.75 ns over the corners, at least 2.35 x the anode's fall (`core_blk`; run 1) |
| DR3 | The gated state looked like a detection; a trig could restart a window | `channel` (trig during an open window and in the guard ignored, back-to-back windows; row sim_count_error), `gatectl` (restarts, delay 0/1/2/3/255) | count_error 0 at every corner (12 counted of 12 expected); gatectl 0 failures of 78 checks (run 1) |
| DR4 | The counted window was not the programmed window | `channel` (photons one cycle inside and outside each window edge, right after re-arm), `gatectl` (det_l 3 ns after arm falls; two det_l edges in one clock) | count_error 0 at every corner (run 1); the controller's count window is arm delayed by 2 and 3 cycles, ORed (docs/failures.md) |
| DR5 | One slow bias node fed the ballast and the timing mirror | `channel` (dead time at spacings 35 ns, 100 ns, 1 us; row spacing_dead_time), `holdoff_blk` (kick), row dead_time_sigma (30 mismatch samples) | 30.24 / 30.22 / 30.17 ns at 35 ns / 100 ns / 1 us spacing at tt, 28.47-31.20 ns over the corners (run 1); kick on vbn 0.28% of the ballast's current (`signoff sim ... holdoff_blk --corner tt`). dead_time_sigma 0.84% over 30 mismatch samples at tt (run 2; in run 1 two samples had no operating point: docs/failures.md) |
| DR6 | Off code capacitors rejoined the ramp | `holdoff_blk`: T_ho of the first event after idle and of a second one, at every code | T_ho of codes 00/01/10/11: 17.94/27.96/37.97/47.87 ns; a second event soon after re-arm +0.017 ns at code 01, +0.030 ns at code 11, the worst (`signoff sim ... holdoff_blk --corner tt`). The channel-level `event` at every code is not built: pending (`codes`) |
| DR7 | +-15% untrimmed holds only with the specification's corner pairing | `event` at the five locked corners (row dead_time) | Met on the schematic at all five corners: 28.38 (ff_hot) to 31.09 ns (ss_cold) (run 1). The two off-pairing stretch rows are not built: pending (`offpair`) |
| DR8 | The rate correction used a dead time longer than the blind time | `tools/deadtime.py` prints blind time beside dead time; `tests/test_deadtime.py` (known answers, including an avalanche in reset) | Blind time 29.91 ns against dead time 30.08 ns at tt (run 1). The rate bench and rate correction are not built: pending (`rate`) |
| DR9 | The supply rows could not fail as benched | `supply`: separate vss and vssl, 1 nH + 0.5 Ohm in each, four kit buf_8 cells switching 200 fF each at 250 MHz on VDDL/VSSL, the square wave on VDDL, a clean copy in the same deck | 0 false counts at every corner; dead-time shift 0.012 ns at tt, 0.054 ns at ff_cold, the worst (limit 1 ns); 8 of 8 photons counted (run 2) |

## Second review (issue 4)

Cases found by reading the plan and the specification. Each was run here with the shortest
simulation that shows it (a block bench at one corner where that serves), and each is kept as a
row of the project's configuration, `signoff/nyaqc.toml`.
Issue 4 asked for these cases in `doc/design_review.rst`; the project keeps one review table,
this one, so the cases stand beside the findings they extend.

| Case | What it was | Test or run | Result now |
|---|---|---|---|
| R2-1 | Disarming cancels the hold-off, so the next window re-arms the SPAD ~10 ns after onset | The controller ignores a trig for GUARD_CYCLES = 15 (60 ns) after arm falls (code 11: 46 ns x 1.15 + ~5 ns = 57.9 ns); `gatectl` (trig in the guard ignored, right after it accepted); `channel`: avalanche 3 ns before disarm, the earliest accepted next window (row disarm_rearm, >= 25.5 ns) | Fixed. 64.5 ns onset to re-arm at tt, 64.1 ns at ff_cold, the least (run 1) |
| R2-2 | The reset pulse may end before det falls, starting a hidden hold-off | `core_blk`: det-fall to rst-end margin after the arming reset and the end-of-hold-off reset, and a count of ev rises with no photon (rows reset_outlasts_det_arming, reset_outlasts_det_event, reset_no_spurious_event); `supply`: false counts in the dark | Held for the first cut: the first core had det still high when rst ended (a spurious event at 21.5 ns). Fixed: margins 0.25 / 0.19 ns at tt, 0.18 / 0.10 ns at ss_hot, the least; no spurious ev at any corner (`core_blk`, run 1). With mismatch (rows *_mismatch, 30 fixed-seed samples at tt): margins at least 0.243 / 0.179 ns, no spurious ev in any sample (run 3). Mismatch at the other corners is not run |
| R2-3 | Switching the mirror by its cascode kicks vbn far beyond 1% | `holdoff_blk` (kick, second event 5 ns after re-arm); `retrigger` prints the second event's dead time (row retrigger_dead_time, 25.5-34.5 ns at every corner); `channel` row spacing_dead_time | Held: with the gate fed from vbn the kick was 65% and a second event held off 2.4 ns longer. Fixed by a 1 MOhm gate isolation and an antiphase MOS capacitor: kick 0.28%, +0.017 ns (`holdoff_blk`, tt). The second event's dead time in `retrigger`: 29.01-31.81 ns over the corners (run 1) |
| R2-4 | The supply bench tests only one phase of the noise | `supply`: eight dark windows at eight phases of the 10 ns period, 1.25 ns apart; eight photons at eight phases; sum of false counts, largest dead-time shift | Fixed in the bench (`bench/gen_supply_noise.py`). 0 false counts over the eight dark windows and at most 0.054 ns shift over the eight photons, at every corner (run 2) |
