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

Schematic runs (`signoff run signoff/pavdo.toml`, the co-simulated controller on
transistors) at the typical corner. The rows at the other corners, and every row not met,
are in the sign-off report and in `signoff/pending`.

RESULTS_TABLE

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

Runtime: RUNTIME_TEXT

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
