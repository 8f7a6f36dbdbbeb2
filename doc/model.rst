Real-number model
=================

The model in ``model/pavdo_analog.sv`` stands for everything of PAVDO that is
not the controller. The controller RTL runs inside it unchanged, so a limit
cycle, a clamp or a mode change in the model comes from the same logic that is
taped out. ``model/pavdo_model.sv`` wraps both for a top-level bench, and the
model bench (``model/model_bench.py``, bench ``model`` in the sign-off
configuration) fits the model to block simulations of the corner it runs at.

Equations
---------

A unit switch is a PMOS at full gate drive in triode,

.. math::

   I_u = \beta \left( (V_{IN} - V_T) V_{DS} - V_{DS}^2 / 2 \right),
   \qquad V_{DS} = V_{IN} - V_{OUT},

with :math:`V_{DS}` limited to :math:`V_{IN} - V_T`. The rail enters through
both the gate drive and :math:`V_{DS}`, which is how a rail sine reaches the
output. A dither cell carries :math:`I_u / k`, where k is the fitted ratio
(8.00 at every corner). With n units and c cells on, the output node integrates

.. math::

   C \frac{dV_{OUT}}{dt} = (n + c/k) I_u - I_{load} - V_{OUT} / R_{div}

by forward Euler in 50 ps steps. Each switch follows its control bit after the
driver's turn-on or turn-off delay. The bench puts 1 Ω of rail resistance in
front of the pins, as the transistor benches do.

The clock buffer delays the bench clock's rising edge to the comparator clock
and inverts it into the controller clock, each edge with its own delay. On each
rising comparator clock edge the comparator sees

.. math::

   \Delta = r \, (V_{th} - V_{OUT})

at FB, where r is the divider ratio and :math:`V_{th}` the VOUT threshold
through the divider and reference filter, offset included. The latch output
takes the sign of Δ after

.. math::

   t_d = t_0 + \tau \ln \frac{1\ \mathrm{mV}}{|\Delta|},

with :math:`|\Delta|` held between 1 µV and 100 mV. A decision that has not
resolved when the comparator clock falls leaves the latch holding the last
one, as the NOR latch does when the StrongARM resets. The controller captures
the latch output on the rising edge of its clock. EN low stops the comparator
clock and clears the latch to down at once, as the latch clear does.

What the model leaves out: the switches' gate charge kicked onto VOUT, the
comparator's kickback and hysteresis (0.14 to 0.20 mV, printed but not used),
noise, mismatch, and the analog blocks' own current.

Parameters
----------

``model/characterise.py`` runs six short decks through the corner's header and
netlist, so the drawn comparator, latch and dither cell enter as extracted and
the other blocks as schematics. It writes ``parameters.txt``, which the model
reads with ``read_parameters``.

===================== ==========================================================
deck                  parameters
===================== ==========================================================
switch I-V            β and V\ :sub:`T` of one unit, fitted over V\ :sub:`IN` =
                      VDD ± 30 mV and V\ :sub:`OUT` = 0.85 to 1.05 V, and k
switch edges          turn-on and turn-off delay from a 0.2 ns control edge
output node           C at 1.00 V (decap, divider, 32 units and 8 cells off, by
                      .ac at 1 MHz), R\ :sub:`div` and r
threshold             V\ :sub:`th` from a ±12 mV ramp about 0.6 / r, as the
                      comparator_threshold bench measures it
decision              t\ :sub:`0` and τ from ±0.1, 1, 10 and 100 mV at FB
clock                 the four clock-buffer delays, into the routed clock net
===================== ==========================================================

The threshold ramp is centred on the divider's own ratio so that a divider off
its ratio moves V\ :sub:`th` instead of leaving it outside the ramp.

When no parameter file is given, ``corner_defaults`` supplies typed-in values
of each corner, the fits of a ``make model`` run at all four corners
(schematic, with the comparator, latch and dither cell extracted), rounded.
They equal the table below to its last digit. The loop model and the
controller bench use these.

.. include:: model_table.rst

Using the model in a top-level bench
------------------------------------

``pavdo_model`` has the regulator's logic pins and takes the rail and the load
as reals:

============== ====== ==========================================================
port           dir    meaning
============== ====== ==========================================================
clk            in     50 MHz bench clock
en             in     enable, active high
vin            in     real, rail at the pins in V
load_current   in     real, load in A
vout           out    real, output in V, updated every 50 ps
fine           out    high while the loop is in fine mode
============== ====== ==========================================================

Compile ``model/pavdo_model.sv``, ``model/pavdo_analog.sv`` and
``rtl/controller.sv`` with the bench (Icarus with ``-g2012``, or Verilator with
``--timing``). Set ``CORNER`` to tt, ss_hot, ss_cold or ff_cold, and, for fitted
values, ``PARAMETERS`` to a ``parameters.txt`` that the model bench wrote at that
corner (``make model`` leaves one for each corner under
``build/model/spec/model/CORNER/blocks/``). ``tests/cases/pavdo_model_top.sv``
is a complete example: start-up at 1 mA and a step to 2 mA at ss_hot.

The model bench
---------------

At each corner the bench fits the parameters, builds the loop bench with
Verilator, and runs:

* the 0.5 to 0.75 mA load step with 1 ns edges at 2.2 µs, for undershoot,
  overshoot and recovery,
* 200 µs at 1 mA, for the mean VOUT, the peak-to-peak ripple and the ripple
  spectrum (Hann window, 5 kHz bins, ``tools/fft.py``) with its largest spur,
* a 30 mV rail sine at 1 mA at 100 kHz, 1 MHz and 10 MHz, for rejection over
  whole periods with the project's tone routine.

At tt it also runs the regulator on transistors through the same step, 3.0 µs
long instead of the load_step bench's 4 µs and beside the fits, and prints
``undershoot_error_pct``, the magnitude of the model's undershoot error against
the transistors'. In the sign-off run of this revision the model undershoots by
104.5 mV and the transistors by 106.7 mV, 2.1 % apart (model bench, tt, drawn
cells extracted, CI run of the window front-end repair). The datasheet's load-step plot overlays the two. A planted
fault (``tests/cases/divider_short_segment.patch``, the divider's lowest eight
segments 12.75 µm long instead of 19.25 µm) moves the fitted threshold to 1.048 V, and the model's
mean VOUT error of 48.2 mV fails the own row model_vout_error (model bench on a
patched copy, ss_hot, an earlier revision). The sign-off run's faults check now
plants it against the divider bench's ratio row, the shortest bench that sees
it, since rerunning the model bench at four corners took 13 of the faults
check's minutes.
