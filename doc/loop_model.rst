Loop model
==========

The loop model runs the controller RTL, exactly as shipped, around a
real-valued plant, and chooses the controller's parameters before any
transistor run. It is built with Verilator and run by ``make loop-model``, which
writes the table below.

The plant
---------

Each unit switch is a PMOS in triode,

.. math::

   I_u = \beta \left( (V_{IN} - V_T) V_{DS} - V_{DS}^2 / 2 \right),
   \qquad V_{DS} = V_{IN} - V_{OUT},

and the array carries :math:`(n + c/8) I_u`, where n units and c dither cells are
on. The output node integrates

.. math::

   C \frac{dV_{OUT}}{dt} = (n + c/8) I_u - I_{load} - V_{OUT} / R_{div}

by forward Euler in 50 ps steps. The comparator samples
:math:`V_{OUT} + V_{os} < 1.00` V on the rising clock edge, and its latch output
moves after the decision time of the corner. The controller captures it on the falling edge and updates
its state half a cycle after that, as in the RTL.

The corner values come from the block benches at each corner (``switch_iv`` for
β and V\ :sub:`T` fitted over V\ :sub:`OUT` from 0.90 to 1.05 V, ``decap`` for C,
``comparator_decision`` for the decision time at 1 mV, and the rppd corner for the
divider).

======== ======= ============== ========= ======= ============ =============
corner   VIN (V) β (mA/V²)      V_T (V)   C (pF)  R_div (kΩ)   decision (ns)
======== ======= ============== ========= ======= ============ =============
tt       1.2     2.00           0.572     200     200          2.2
ss_hot   1.1     1.63           0.549     220     220          3.6
ss_cold  1.1     2.39           0.608     220     220          2.7
ff_cold  1.3     2.41           0.575     180     180          1.5
======== ======= ============== ========= ======= ============ =============

The cases
---------

Every corner is run in steady state at 0.1, 0.5, 1 and 2 mA, with the
0.5 to 0.75 mA load step, with a 30 mV rail sine at 1 MHz and 1 mA, and with a
start-up into 500 Ω. A start-up into 0.1 mA at ff_cold is added for DR2. The
steady figures are taken from 4 to 6 µs after EN, like the transistor bench.

The rail case is run twice at each corner. The second run (``psrr (held)``)
freezes the switch outputs at the start of the window, so its deviation is
what the rail does to VOUT with the code held still. We call that the untracked
figure of the corner. It is 36 to 45 mV, which is the array's rail gain over its
output admittance at 1 MHz.

The sweep counts a miss for an error above the 8 mV systematic budget, ripple
above 10 mV at any load, an undershoot above 200 mV or an overshoot above 60 mV
after the load step, a recovery or start-up beyond the rows' limits, rejection
below 15 dB, and in the rail case any time outside fine mode (``main``) or a
peak deviation at or above the untracked figure (``deviation``).

``longest_run`` is the longest run of equal decisions in the window, which
R (``EXIT_RUN``) must exceed. ``max_fine_step`` is the largest fine step seen
there. ``overshoot_mv`` is the highest VOUT after the lowest point of the load
step, above the mean before the step. ``cycles_to_main`` counts clock cycles from
the load step to the first move of the main array.

The control law
---------------

In fine mode the step halves at a reversal that ends a run of ``HALVE_RUN`` or
fewer decisions, and doubles on every decision from the ``GROW_RUN``-th of a
run on. Growth stops at ``STEP_PER_UNIT`` LSB for each unit on, and at
``MAX_FINE_STEP``. The cap follows the units because the rail's slope, in LSB a
cycle, does. A 30 mV sine at 1 MHz moves the rail by up to 3.8 mV a cycle, and
holding the current against it takes about 10 LSB a cycle at ff_cold (2.4 units
on at 1 mA), 27 at tt (4.7 units) and 100 to 130 at the slow corners (10 to 12
units), so 4 to 11 LSB for each unit on. A cap of 12 LSB a unit lets the step
settle near that rate instead of doubling past it.

The applied code adds three steps in the direction of the last decision, at
least ``PROPORTIONAL`` and at most ``MAX_LEAD``. Over a run the output behaves as
a double integrator, so the lead has to scale with the step to stop the next
overshoot. With a fixed lead of 32 LSB the loop limit-cycled at the entry step
in half the steady cases (see the design notes). The cap of 128 LSB only bounds
what a large step at the slow corners adds at each reversal.

Growth starts from one unit on (``GROW_UNITS``). With two, as before, the load
step at ff_cold, where 1.2 units carry 0.5 mA, moved the code by 1 LSB a cycle
for 11 cycles until main mode took over, and the fine mode that followed rang
to 142 mV of overshoot. With no unit on, settled runs are up to 11 decisions
long, so growth stays off there.

R = 28 exceeds the longest run under the rail sine at 1 mA (22, at ss_cold)
by six. At 0.1 mA, with no unit on, the step cannot grow and the rail sine does
reach R (design review, R9).

Choice of parameters
--------------------

The shipped set is

========================= ======= ==============================================
parameter                 value   role
========================= ======= ==============================================
``SETTLE_REVERSALS``      1       reversals in main mode before fine mode
``ENTRY_STEP``            64      fine step on entry (LSB)
``PROPORTIONAL``          4       least proportional term (LSB)
``LEAD_QUARTERS``         12      proportional term, in quarters of the step
``MAX_LEAD``              128     largest fine-mode proportional term (LSB)
``MAIN_LEAD``             64      proportional term in main mode (LSB)
``HALVE_RUN``             4       longest run that still halves the step
``GROW_RUN``              6       equal decisions before the fine step doubles
``GROW_UNITS``            1       least units on for growth
``STEP_PER_UNIT``         12      growth cap for each unit on (LSB)
``MAX_FINE_STEP``         192     largest fine step (LSB)
``EXIT_RUN``              28      R, equal decisions that return to main mode
========================= ======= ==============================================

It was chosen in three random searches of about 150 sets in all, and then a
grid of 48 sets around the best. The searches also tried growth by half the step
instead of doubling and a shrink to a quarter instead of a half, and neither
did better. The grid varied ``STEP_PER_UNIT`` (8, 12, 16), ``MAX_LEAD`` (64, 96,
128, 192), ``MAIN_LEAD`` (64, 128) and R (20, 24). Of those, 12 LSB a unit with
R = 24 gave the fewest misses (5). R was then raised to 28 for margin. R = 31
brought whole-step cycles of 32 to 42 mV at 0.1 mA at both slow corners. The
set misses only the rejection cases, at every corner, and the ripple at 0.1 mA
and ff_cold (10.8 mV, as with the previous law, at a load where no ripple row
applies).

Against the previous law (growth from two units on, up to 64 LSB, a lead of
three steps with no cap, R = 12), the rail cases now stay in fine mode at every
corner (73 % at worst before), and the peak deviation is below the untracked
figure everywhere (87 mV against 44 at ff_cold before). The overshoot after the
load step fell from 142 to 17 mV at ff_cold and the undershoot from 155 to
139 mV. The first move of the main array now comes 22 cycles after that step,
against the 8 cycles that DR7 asked of the plan, because the fine step carries
the first part of the recovery.

Results
-------

Run ``make loop-model`` (model, all four corners, shipped parameters):

.. include:: loop_model_table.rst
