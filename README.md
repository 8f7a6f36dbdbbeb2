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

The comparator, the SR latch and the dither cell are drawn (`layout/`), and every
regulator bench simulates them as extracted, with the other blocks as schematics
and the controller co-simulated. Each drawn cell also has a configuration of its
own (`signoff/comparator.toml`, `sr_latch.toml`, `dither_cell.toml`) that ends
SIGNOFF PASS with zero DRC errors, an LVS match and its row met at four corners.

The control law changed in this revision (doc/loop_model.rst). The figures below
come from `signoff sim signoff/pavdo.toml BENCH` runs of this revision at the four
corners (tt, ss_hot, ss_cold, ff_cold), extracted cells. "Worst" is the worst
corner and "where" names it. The rows that are not listed (function, accuracy,
ripple, startup, analog_iq and their own rows) were not rerun here by hand. They
are judged by `signoff run`, whose table lands in
`build/signoff/pavdo/spec/table.md`, and the figures of the previous law are in
the design review.

| row | figure (bench) | limit | worst | where | status |
|---|---|---|---|---|---|
| rejection_1mhz | psrr.rejection_db at 1 MHz | ≥ 15 dB | 7.1 dB | ss_hot | unmet, out of reach by analysis |
| psrr_fine | psrr.main_ns at 1 MHz | 0 ns | 0 ns | all | met |
| psrr_deviation | psrr.deviation_mv at 1 MHz | ≤ 15 mV | 35.4 mV | tt | open |
| undershoot | load_step.undershoot_mv | ≤ 200 mV | 125 mV | ff_cold | met |
| overshoot | load_step.overshoot_mv | ≤ 25 mV | 21.4 mV | ff_cold | met |
| recovery | load_step.recovery_us | ≤ 2 µs | 0.48 µs | ff_cold | met |
| comparator_decision | comparator_decision.decision_ns | ≤ 5 ns | 3.9 ns | ss_hot | met |
| comparator_current | comparator_decision.current_ua | ≤ 5 µA | 5.6 µA | ff_cold | open |
| comparator_threshold | comparator_threshold.threshold_mv | ±4 mV | −0.8 mV | ff_cold | met |
| kickback | comparator_threshold.kick_mv | ≤ 1 mV | 0.19 mV | ff_cold | met |
| comparator_offset | comparator_threshold.threshold_mv, σ of 20 samples | ≤ 4 mV | 3.87 mV | tt | met |
| dither_ratio_mismatch | switch_iv.unit_to_cell_ratio, σ/mean of 20 samples | ≤ 2 % | 1.55 % | tt | met |
| comparator_noise | comparator_noise.noise_uv_rms (estimate from .noise) | ≤ 1000 µV | 372 µV | ss_hot | met |
| clock_edge | clock_buffer.ctrl_edge_ns | ≤ 0.5 ns | 0.41 ns | ss_hot | met |
| capture_delay | clock_buffer.capture_delay_ns | 6 to 14 ns | 10.35 ns | ss_hot | met |

Rail rejection is the open risk of the plan. The loop's latency of about 30 ns
limits even an ideal tracker to 11 to 13 dB at 1 MHz (doc/design_notes.rst, Rail
rejection). The present law keeps the loop in fine mode under the rail sine,
where the previous one swung by whole units. Its review found a whole-unit cycle
at loads between the rows' loads (R7 in doc/design_review.rst), which is not
fixed yet. Everything open is listed with its figure and reason in
`signoff/pending`. The crossings of the specification's ranges that CI leaves
out are in doc/crossings.md (`make crossings`).

## Use

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and `vlnggen` | all benches, with the controller through d_cosim |
| KLayout with IHP's PCells | the drawn cells |
| Verilator | the controller library for d_cosim and the loop model |
| IHP SG13G2 kit 0.3.0 under `$PDK_ROOT` | device models |
| Python 3 with NumPy and pytest | the project's measurements and their tests |

Two commands do the whole set-up on a fresh machine:

```
make sim      # builds the controller and runs the regulator at typical, printing its figures
make check    # what CI runs: tests, the pending list and signoff run on each configuration
```

Other targets are `make loop-model` (the controller RTL around a real-valued plant, over
corners and loads, writing the table of the loop-model document), `make layout` (the
drawn cells into build/layout), `make pictures` (their PNGs in doc/), `make crossings`
(block benches at the crossings outside CI, writing doc/crossings.md) and `make lock`
(copies the locked limits).

Runtime: one full-circuit run costs 38 CPU-seconds per simulated microsecond at tt (steady,
6.3 µs in 241 s on one idle core), against the plan's budget of 20. The time goes into about
210 time points in each 20 ns clock cycle, which the clock edges, the comparator's
regeneration and the controller's 41 output ramps force, at about 3.6 ms each. The solver's
truncation tolerance stays at the XSPICE value of 1, since looser settings made some runs stop
at near-metastable comparator decisions (see the design notes). The complete sign-off run
takes 21 minutes on 8 cores (156 CPU-minutes), and `.ci/run` on a clean clone with an empty
HOME took 22 minutes (158 CPU-minutes), almost all of it in that run. Those figures are from
the revision before the cells were drawn. With the extracted comparator, latch and dither
cells the tt load step (8 µs) took 273 s of wall time as one of eight runs on eight cores,
about 34 s per simulated microsecond, so extraction adds no measurable cost. The extracted
cells add 1.4 to 2.8 fF a net, next to the switch drivers and the clock that set the step.

## Layout of the repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, with the top level `pavdo` and its arrays |
| `layout/` | one KLayout script a drawn cell, and the script of their pictures |
| `rtl/` | the controller and its co-simulation wrapper |
| `model/` | the loop model (real-valued plant and bench) and its sweep |
| `benches/` | ngspice decks of the blocks and of the whole regulator |
| `tools/` | the measurements that turn a bench's waveform into figures, with their FFT |
| `tests/` | tests of the tools |
| `signoff/` | the sign-off configuration, the copied limits and the list of open items |
| `doc/` | design review, loop model and design notes |

The design review of the plan, with the run that covers each finding, is in
`doc/design_review.rst`, and each failure met while building is in `doc/design_notes.rst`.
