# PAVDO

PAVDO is a dithered digital LDO hard macro for IHP SG13G2. It holds 1.00 V from a noisy
1.1 to 1.3 V rail for loads of 0.1 to 2 mA, with a clocked bang-bang loop that never
freezes. A StrongARM comparator compares the divided output with a 0.6 V reference at
50 MHz. Once the 32 unit switches have settled, each decision steps an 8-bit fraction
instead, whose top three bits turn on eighth-size dither cells and whose lower five bits
drive a first-order sigma-delta on one more cell. The limit cycle is therefore a fraction
of a unit, and the loop keeps tracking the rail.

```
  VIN ─────────┬───────────────────┬──────────────┐
               │                   │              │
         32 unit switches    8 dither cells       │
               │                   │              │
  VOUT ────────┴─────────┬─────────┴───── decap 200 pF ── load
                         │
                 divider 0.6 (rppd, MIM compensated)
                         │ FB
  VREF ── ref_filter ── comparator (StrongARM) ── SR latch ── up
           10 pF             ▲ clk_cmp                      │
                             │                              ▼
  CLK, EN ───────────── clock_buffer ── clk_ctrl ──► controller (SystemVerilog)
                                                     main_on[31:0], dither_on[7:0]
```

## Results

Every figure below comes from `signoff run signoff/pavdo.toml` on the schematic, with the
controller co-simulated and every analog block as transistors. "Worst" is the worst of the
four corners (tt, ss_hot, ss_cold, ff_cold) and "where" names the corner that gave it. The
mismatch row is ten fixed-seed samples at tt.

| row | figure (bench) | limit | worst | where | status |
|---|---|---|---|---|---|
| function_typical | steady.vout_v | 0.97 to 1.03 V | 0.9994 V | tt | met |
| function | steady.vout_v | 0.97 to 1.03 V | 0.9993 V | ff_cold | met |
| accuracy | load_range.vout_error_mv | ≤ 30 mV | 1.7 mV | ff_cold | met |
| accuracy_mismatch | load_range.vout_error_mv | ≤ 30 mV | 4.2 mV | tt, sample 3 | met |
| ripple | steady.ripple_mv | ≤ 10 mV | 4.8 mV | ff_cold | met |
| ripple_stretch | steady.ripple_mv | ≤ 5 mV | 4.8 mV | ff_cold | met (stretch) |
| undershoot | load_step.undershoot_mv | ≤ 200 mV | 165 mV | ff_cold | met |
| recovery | load_step.recovery_us | ≤ 2 µs | 0.94 µs | ff_cold | met |
| rejection_1mhz | psrr.rejection_db at 1 MHz | ≥ 15 dB | 3.5 dB | ss_hot | open |
| rejection_10mhz | psrr.rejection_db at 10 MHz | ≥ 10 dB | 3.2 dB | ss_cold | missed (stretch) |
| startup | startup.settle_us | ≤ 3 µs | 0.71 µs | ff_cold | met |
| analog_iq | quiescent.analog_iq_ua | ≤ 25 µA | 10.7 µA | tt | met |
| controller_current, model_agreement, controller_bench, reset_test, route_violations, setup_slack, hold_slack | | | | | open, not built |

The project's own rows hold the budgets of the plan and two review cases:

| row | figure (bench) | limit | worst | where | status |
|---|---|---|---|---|---|
| unit_current | switch_iv.unit_ua | ≥ 72 µA | 81.7 µA | ss_hot | met |
| dither_ratio | switch_iv.unit_to_cell_ratio | 7.84 to 8.16 | 8.00 | all | met |
| comparator_decision | comparator_decision.decision_ns | ≤ 5 ns | 3.6 ns | ss_hot | met |
| comparator_current | comparator_decision.current_ua | ≤ 5 µA | 5.6 µA | ff_cold | open |
| comparator_threshold | comparator_threshold.threshold_mv | ±4 mV | −1.0 mV | ff_cold | met |
| kickback | comparator_threshold.kick_mv | ≤ 1 mV | 0.17 mV | ff_cold | met |
| divider_ratio | divider.ratio_error_pct | ±0.2 % | 0.0001 % | all | met |
| divider_current | divider.current_ua | ≤ 6 µA | 5.7 µA | ff_cold | met |
| clock_duty | clock_buffer.duty_cmp_pct | 45 to 55 % | 50.1 % | ss_cold | met |
| settled_error | startup.settled_error_mv | ±8 mV | −1.6 mV | ff_cold | met |
| psrr_deviation | psrr.deviation_mv at 1 MHz | ≤ 15 mV | 90.7 mV | ff_cold | open |
| decision_capture, decision_logic_loads | decision_capture (synthesised RTL) | 1 flop, 0 gates | 1, 0 | | met |

The whole regulator regulates at every corner. Rail rejection is the open risk of the plan:
the loop's latency of about 30 ns limits it to roughly 13 dB at 1 MHz even with ideal
tracking, and the present control law reaches 3.5 to 8.5 dB. Everything open is listed with
its figure and reason in `signoff/pending`.

## Use

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and `vlnggen` | all benches, with the controller through d_cosim |
| Verilator | the controller library for d_cosim and the loop model |
| IHP SG13G2 kit 0.3.0 under `$PDK_ROOT` | device models |
| Python 3 with NumPy and pytest | the project's measurements and their tests |

Two commands do the whole set-up on a fresh machine:

```
make sim      # builds the controller and runs the regulator at typical, printing its figures
make check    # what CI runs: tests, the pending list and signoff run on each configuration
```

Other targets are `make loop-model` (the controller RTL around a real-valued plant, over
corners and loads, writing the table of the loop-model document) and `make lock` (copies
the locked limits).

Runtime: one full-circuit run costs 38 CPU-seconds per simulated microsecond at tt (steady,
6.3 µs in 241 s on one idle core), against the plan's budget of 20. The time goes into about
210 time points in each 20 ns clock cycle, which the clock edges, the comparator's
regeneration and the controller's 41 output ramps force, at about 3.6 ms each. The solver's
truncation tolerance stays at the XSPICE value of 1, since looser settings made some runs stop
at near-metastable comparator decisions (see the design notes). The complete sign-off run
takes 21 minutes on 8 cores (156 CPU-minutes), and `.ci/run` on a clean clone with an empty
HOME took 22 minutes (158 CPU-minutes), almost all of it in that run.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, with the top level `pavdo` and its arrays |
| `rtl/` | the controller and its co-simulation wrapper |
| `model/` | the loop model (real-valued plant and bench) and its sweep |
| `benches/` | ngspice decks of the blocks and of the whole regulator |
| `tools/` | the measurements that turn a bench's waveform into figures, with their FFT |
| `tests/` | tests of the tools |
| `signoff/` | the sign-off configuration, the copied limits and the list of open items |
| `doc/` | design review, loop model and design notes |

The design review of the plan, with the run that covers each finding, is in
`doc/design_review.rst`, and each failure met while building is in `doc/design_notes.rst`.
