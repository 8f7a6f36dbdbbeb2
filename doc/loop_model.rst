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
The sweep counts a miss for an error above the 8 mV systematic budget, ripple
above 10 mV at any load, an undershoot above 200 mV, a recovery or start-up
beyond the rows' limits, and rejection below 15 dB.

``longest_run`` is the longest run of equal decisions in the window, which
R (``EXIT_RUN``) must exceed. ``max_fine_step`` is the largest fine step seen
there. ``cycles_to_main`` counts clock cycles from the load step to the first
move of the main array.

Choice of parameters
--------------------

The shipped set is

========================= ======= ==============================================
parameter                 value   role
========================= ======= ==============================================
``SETTLE_REVERSALS``      1       reversals in main mode before fine mode
``ENTRY_STEP``            128     fine step on entry (LSB)
``PROPORTIONAL``          4       least proportional term (LSB)
``LEAD_QUARTERS``         12      proportional term, in quarters of the step
``MAIN_LEAD``             128     proportional term in main mode (LSB)
``HALVE_RUN``             4       longest run that still halves the step
``GROW_RUN``              6       equal decisions before the fine step doubles
``GROW_UNITS``            2       least units on for growth
``MAX_FINE_STEP``         64      largest fine step (LSB)
``EXIT_RUN``              12      R, equal decisions that return to main mode
========================= ======= ==============================================

A grid over ``LEAD_QUARTERS`` (8, 12), ``GROW_RUN`` (4, 6) and ``EXIT_RUN``
(8, 12) gave 5 to 16 misses, and the set above had the fewest. R = 12 exceeds
every settled run at 1 mA and above (at most 5) and the 11 cycles at
0.1 mA and ff_cold. The ff_cold load step reaches the main array after 11
cycles, 3 more than DR7 asks for, but its undershoot stays at 155 mV. Only the
rail-rejection cases miss, at every corner, together with the ripple at
0.1 mA and ff_cold (10.8 mV, a load at which no ripple row applies).

Results
-------

Run ``make loop-model`` (model, all four corners, shipped parameters):

.. include:: loop_model_table.rst
