PAVDO datasheet
===============

PAVDO is a digital LDO hard macro for IHP SG13G2 that holds 1.00 V from a noisy
1.1 to 1.3 V rail for loads of 0.1 to 2 mA. A StrongARM comparator compares the
divided output with a 0.6 V reference at 50 MHz, and a SystemVerilog controller
steps 32 PMOS unit switches. Once the array has settled, each decision steps an
8-bit fraction of a unit instead: its top three bits turn on eighth-size dither
cells and a first-order sigma-delta on its lower five bits toggles one more.
The loop stays clocked in steady state, so it keeps tracking the rail, and its
limit cycle is a fraction of a unit.

Two more comparators of the same cell watch a window from 0.800 to 1.091 V on
taps of the feedback divider. When VOUT leaves it, a coarse array of 2, 4 and 8
units is switched on at once, or half the units on are switched off, and the
next update of the controller takes those units over. The windows take their
reference through an RC of their own (10 kΩ, 8 pF), so that their kickback
stays off the main comparator's reference. After EN the low window acts once
VOUT has first been above it, and the high window once the loop has first
settled. Each window may act twice, and both re-arm six updates after the first
event, so a train of load steps finds them armed while a ring between them
stays bounded.

Large load steps
----------------

A 0.1 to 2 mA step with a 1 ns edge, 2 ns after a clock edge, undershoots by
321 to 386 mV (worst at ff_cold) and rebounds by 5 to 142 mV above the settled
level (142 at ff_cold, 46 at tt), where the window's units carry more than the
step. The release back to 0.1 mA overshoots by 93 to 250 mV (worst at ff_cold)
and then dips 13 to 21 mV below the settled level. VOUT is back within 15 mV
within 1.04 µs of either step. A 0.1 to 1 mA step over 100 ns dips 216 to
255 mV and then rises 17 to 183 mV above the 1 mA level (183 at ff_cold). All
from load_range at the four corners, signoff run of ``.ci/run`` of the window
front-end repair, extracted comparator, latch and dither cells; figure
"Full-range load steps" below. A step to 2 mA that comes 200 ns after a release
from 2 mA, itself 200 ns after a step, dips 426 mV at ff_cold, since the
release's high event has emptied the array, and the low window answers it
21 ns after VOUT passes 0.800 V (load_train, same run). The undershoots, the
overshoot at ff_cold, the rebounds and the dip are above the project's own
limits (200 mV for the steps, 15 mV for the rebounds and the dip), since the
windows sit below the undershoot of the specification's 0.25 mA step. At the
fast corners that step's release still reaches the high window, whose event
dips VOUT below the settled level before it settles. Loads that change by more
than about 0.5 mA need their own decoupling. Ramping such a change over a few
microseconds does not keep VOUT within 30 mV while the load moves. The accuracy
figures hold for a settled load.

Operating conditions
--------------------

======================== ==================================================
rail VIN                 1.1 to 1.3 V, also the supply of the controller
output VOUT              1.00 V, on the internal 200 pF decoupling bank
load                     0.1 to 2 mA
temperature              −40 to 105 °C
reference                0.6 V, through 1 kΩ or less
clock                    50 MHz, duty 45 to 55 %, 0 to VIN, through 1 kΩ with
                         200 ps edges
======================== ==================================================

The four sign-off corners are tt (1.2 V, 27 °C), ss_hot (1.1 V, 105 °C),
ss_cold (1.1 V, −40 °C) and ff_cold (1.3 V, −40 °C), with the resistors and MIM
capacitors at the matching extreme.

CLK's duty may be 45 to 55 %. The controller's flow times both ends of the
range, clk_ctrl high for 44.5 % and for 55.5 % of the period with the clock
buffer's distortion of at most 0.15 % (clock_buffer bench), and holds 0.36 ns of
setup slack at the slow corner (2.19 ns at the other end) and 0.11 ns of hold
slack at the fast one (flow bench, 5 % derate, signoff run of ``.ci/run`` of
the window front-end repair). At ss_hot with CLK at 45 %, the edge that leaves
the comparators the least time before the controller captures their decision,
VOUT at 1 mA is 1.0002 V with 2.67 mV of ripple (steady bench, same run,
extracted comparator, latch and dither cells; rows function_duty and
ripple_duty).

Pins
----

======= ====== ================================================================
pin     dir    function and level
======= ====== ================================================================
vin     power  pass devices' source, 1.1 to 1.3 V
vdda    power  comparator, latch and comparator clock, tied to the rail
vddd    power  switch drivers, controller and controller clock, tied to the rail
vss     ground
vout    out    regulated 1.00 V, 0.1 to 2 mA
vref    in     0.6 V reference, filtered inside by 10 pF
clk     in     50 MHz clock, VIN swing, duty 45 to 55 %, the comparator fires on
               its rising edge; must run whenever EN is high, and for four
               periods after EN falls
en      in     enable, active high at VIN level, sampled on the falling edge of
               CLK; low for two samples in a row clears the controller and
               opens every switch, and low at once stops the comparator clock
               and clears the decision latch to down
fine    out    high while the loop runs in fine mode (status only)
======= ====== ================================================================

The three supplies are separate pins so that the analog current can be
measured alone. The benches tie them together behind 1 Ω of rail resistance.

Power-up and sequencing
-----------------------

The intended order is VIN first, then CLK and VREF in either order, and EN
last. The controller's flops power up in any state and clear only through the
clock, so until CLK has run four periods with EN low the switches keep that
state, and VOUT can sit anywhere up to VIN. The macro tolerates other orders as
follows.

========================= ====================================================
event                     behaviour
========================= ====================================================
EN rises                  the loop starts two falling CLK edges later, from
                          an empty array, and ramps one unit a cycle
EN falls                  the comparator clock stops and the decision latch
                          clears at once; once two falling CLK edges in a row
                          have seen EN low, the controller clears and every
                          switch opens, 50 to 70 ns after EN fell at 50 MHz
EN low shorter than one   never clears the controller; the loop loses at most
CLK period                two decisions, which are taken as down
EN low for one to two     may or may not clear the controller
periods
EN low for longer than    always clears the controller, so this is the
two periods               shortest reset
EN high at power-up       the registers start in any state; once CLK runs, the
                          loop recovers to within 8 mV of 1.00 V (window mean)
                          within 5 µs, and VOUT may reach VIN on the way; at
                          0.1 mA a few states end in R13's cycle of 29 mV
                          (design review, R20)
CLK stopped with EN low   the switches keep the state they had; VOUT is
                          defined only after CLK has run four periods with
                          EN low
VREF after EN             the latch stays cleared and the array empty, so VOUT
                          stays near 0 V until VREF arrives and then starts as
                          it does from EN; this needs EN to have been low
                          while CLK ran
EN high at power-up and   a latch that powers up at up raises VOUT until FB
no VREF                   passes about 0.35 V, where the comparator can
                          decide again (VOUT about 0.58 V)
========================= ====================================================

The figures behind these rules come from the controller bench (random power-up
states, EN pulses) and from the ``late_reference`` deck on transistors, and are
listed with their runs in the design review (R15 to R24).

Electrical characteristics
--------------------------

Every row of the specification and the project's own rows, at each corner, as
the sign-off run named in the table's first line gave them. The source column
says whether a figure comes from transistors or from the real-number model.
signoff calls a transistor run "schematic" when any block in it is a
schematic. The drawn comparator, latch and dither cell always enter as
extracted, and the other blocks are schematics with estimated wire loads. Rows
at one corner are logic or flow figures on which no transistor corner bears,
or the model's comparison at typical.

.. include:: datasheet_table.rst

Rail rejection at 1 MHz (3.3 to 6.9 dB against 15 dB) and the peak deviation under the rail sine are not met. The
loop's latency of about 30 ns limits even an ideal tracker to 11 to 13 dB at
1 MHz, and the design notes (Rail rejection) record the attempts. The open items
are listed with their figures in ``signoff/pending``.

Typical curves
--------------

.. include:: datasheet_figures.rst

Drawn cells
-----------

The comparator, the SR latch and the dither cell are drawn, each with zero DRC
errors and an LVS match in its own sign-off configuration. Their sizes are the
bounding boxes of the GDS that ``make layout`` writes.

=============== ============= ===========
cell            size (µm)     area (µm²)
=============== ============= ===========
comparator      12.32 × 15.25 187.9
sr_latch        4.22 × 4.62   19.5
dither_cell     7.52 × 2.44   18.3
=============== ============= ===========

.. figure:: layout_comparator.png
   :alt: Comparator layout

   Comparator (``make pictures``).

.. figure:: layout_sr_latch.png
   :alt: SR latch layout

   SR latch.

.. figure:: layout_dither_cell.png
   :alt: Dither cell layout

   Dither cell.

Area
----

The macro is not yet drawn as a whole. Its area is set by the decoupling bank,
25 MIM units of 72.97 µm square (133,100 µm² of capacitor). The routed
controller, with the window logic, is 2432 cells and 25,621 µm² of cell area
at 35 % utilisation, timed at both ends of the duty range (flow bench, signoff
run of ``.ci/run`` of the window front-end repair, typical library). It was
2226 cells and 24,253 µm² before the direct path lost its multicycle exception
and the windows their re-arm timer.

Using the model
---------------

``model/pavdo_model.sv`` is the regulator for a top-level SystemVerilog bench:
the controller RTL inside the real-number model of the analog part, with the
rail and the load as real inputs and VOUT as a real output. Its equations, its
ports and the parameters fitted at each corner are in the real-number model's
document. A minimal use is

.. code-block:: systemverilog

   pavdo_model #(.CORNER("tt"), .PARAMETERS("parameters.txt"))
       regulator (.clk, .en, .vin(rail_v), .load_current(load_a), .vout(vout_v), .fine);

with ``model/pavdo_model.sv``, ``model/pavdo_analog.sv`` and ``rtl/controller.sv``
compiled beside the bench (Icarus with ``-g2012`` or Verilator with
``--timing``). Without ``PARAMETERS`` the corner's typed-in values are used.
The model leaves out switching charge, kickback, noise and mismatch, so its
ripple and spurs are those of the loop alone.
