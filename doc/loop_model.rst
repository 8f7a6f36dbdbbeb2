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

These values are the ``corner_defaults`` of the real-number model
(``model/pavdo_analog.sv``). The model bench replaces them with values fitted
at its corner, along with the clock-buffer and driver delays and a decision
time that grows as the overdrive shrinks (see the real-number model's
document). The loop model keeps the typed-in set so that its table compares
one control law with the next. At tt and VOUT = 1.00 V the two sets give the
same unit current within 1 % (211 µA typed in, 210 µA fitted).

The cases
---------

Every corner is run in steady state at 0.1, 0.5, 1 and 2 mA, with the
0.5 to 0.75 mA load step and a 0.1 to 0.35 mA step, with a 30 mV rail sine at
1 MHz at each of those four loads, and with start-ups into 500 Ω and into
0.5 mA. A start-up into 0.1 mA at ff_cold is added for DR2. The steady figures
are taken from 4 to 6 µs after EN (the transistor bench takes 2 to 4 µs).

The plant also carries the two window comparators, which decide with the main
comparator on their taps of VOUT (below 0.800 V and above 1.091 V) after the
same decision time, and the coarse cells of 2, 4 and 8 units behind the switch
drivers' delays. Each corner runs the full-range steps, 0.1 to 2 mA and back
with 1 ns edges, at five phases of the clock (``full_step +N ns``, the step N ns
after 5 µs, where the clock's rising edge comes at 10 ns past each 20 ns). Their
misses are an undershoot or an overshoot above 200 mV and a recovery beyond
2 µs, and a steady case misses (``window``) if a window fires once its window
has opened.

Trains of full-range steps follow, 0.1 to 2 mA and back every 100, 200, 300 and
500 ns for twelve changes, each with and without the rail sine, and a grid of
bursts: the level pairs 0.1 and 2, 0.1 and 1, 1 and 2, 0.1 and 0.5, and 0.5 and
2 mA, each starting from either end, every 50, 100, 200, 300, 500, 1000 and
2000 ns (twelve changes up to 500 ns and six beyond), at five phases of the
clock. Between the capture and the update the bench looks at the first of every
run of window decisions that the array could follow, and a train misses
(``disarmed``) if one of them finds its window's budget empty. It also misses
(``collapse``) if its deepest dip is more than 20 mV below the corner's worst
single full-range step over every nanosecond of the clock period, and
(``recovery``) if VOUT is not back within 15 mV of 1.00 V 2 µs after the last
change, except under the rail sine, where it never is. The table gives one row
for each corner and pair of the grid, with its worst dip and peak and where
they lie. Load steps of three sizes 0.4 to 1.9 µs after EN, once VOUT has
passed 1.00 V but before the loop has first settled, check that the low window
answers them; before the first settle the high window is disarmed by design.

A steady state can depend on how the loop got there, so each corner is also run
at every load from 0.1 to 2 mA in steps of 0.05 mA, once from EN and twice more
arriving from a load 0.25 mA above and below, which changes 1.5 µs after EN.
The table gives one row per corner for these 456 cases (``steady (dense)``),
with the worst ripple and error and every case that misses, written as
``ripple@0.55<0.3`` for 0.55 mA arriving from 0.3 mA.

Each rail case is run twice. The second run (``psrr (held)``) keeps the rail
quiet until the window starts, then holds the code as it stands there, without
its lead, and drives the dither cells from it through a sigma-delta of the
bench's own. Its deviation is what the rail does to VOUT with the code held
still. We call that the untracked figure of the corner and load. At 1 mA it is
38 to 49 mV, which is the array's rail gain over its output admittance at
1 MHz. At 0.1 mA the output pole is slow, so a held code also drifts by a few
millivolts over the window, and the figure there is less clean.

The sweep counts a miss for an error above the 8 mV systematic budget, ripple
above 10 mV at any load, an undershoot above 200 mV or an overshoot above 60 mV
after either load step, a recovery or start-up beyond the rows' limits, a
start-up peak more than 60 mV above 1.00 V (``peak``), rejection below 15 dB at
1 mA, and in every rail case any time outside fine mode (``main``) or a peak
deviation at or above the untracked figure of that load (``deviation``).

``longest_run`` is the longest run of equal decisions in the window, which
R (``EXIT_RUN``) must exceed. ``max_fine_step`` is the largest fine step seen
there. ``overshoot_mv`` is the highest VOUT after the lowest point of the load
step, above the mean before the step. ``cycles_to_main`` counts clock cycles from
the load step to the first move of the main array.

The control law
---------------

In fine mode the step halves at a reversal that ends a run of ``HALVE_RUN`` or
fewer decisions, and at any reversal while it is above its cap. It doubles on
every decision from the ``GROW_RUN``-th of a run on. Growth stops at
``STEP_PER_UNIT`` LSB for each unit on, and at ``MAX_FINE_STEP``. The cap follows
the units because the rail's slope, in LSB a cycle, does. A 30 mV sine at 1 MHz moves the rail by up to 3.8 mV a cycle, and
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

A step grown while many units were on used to stay above the cap of fewer
units, because a run of exactly ``HALVE_RUN`` + 1 decisions neither halves nor
doubles it. At ff_cold and 0.45 mA a step of 64 LSB held a whole-unit cycle of
152 mV that way (design review, R7). Halving whenever the step is above its cap
removes that state.

The growth run depends on the units on. From two units on it is ``GROW_RUN``
(7). With one unit on, settled runs at ff_cold reach 6 and 7 decisions, which
used to grow the step to 12 LSB, halve it again at the next short run and hold
a cycle of 20 to 36 mV between 6 and 12 LSB (R8). There growth waits for
``SINGLE_GROW_RUN`` (9) decisions. With no unit on the step could not grow
before, and the rail sine at 0.1 mA made runs of 28 and returned the loop to
main mode (R9). It now grows after ``EMPTY_GROW_RUN`` (12) decisions up to
``EMPTY_STEP`` (32 LSB). Growth from one unit on stays, for the load step at
ff_cold (R4). Runs of five and six still neither halve nor grow a step, and
at ff_cold that holds a small step in a cycle of up to 18 mV between the
sweep's loads (design review, R13).

R = 28 exceeds the longest run under the rail sine at 1 mA (22, at ss_cold)
by six, and at 0.1 mA (24, at ss_hot) by four.

The parameters are checked at elaboration. A set that would wrap one of the
step, lead, run or reversal registers, or that breaks ``HALVE_RUN`` < each growth
run <= R, stops the build with ``$fatal`` in Verilator, Icarus and Yosys.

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
``GROW_RUN``              7       equal decisions before the fine step doubles
``SINGLE_GROW_RUN``       9       the same with one unit on
``EMPTY_GROW_RUN``        12      the same with no unit on
``STEP_PER_UNIT``         12      growth cap for each unit on (LSB)
``EMPTY_STEP``            32      growth cap with no unit on (LSB)
``MAX_FINE_STEP``         192     largest fine step (LSB)
``EXIT_RUN``              28      R, equal decisions that return to main mode
``WINDOW_FIRST``          8       units of the first low window event
``WINDOW_MAX``            14      units of a later low window event
``WINDOW_SETTLED``        16      fine step at or below which the windows re-arm
``KEEP_SHIFT``            1       a first high event keeps half the units on
``WINDOW_EVENTS``         2       events each way between re-arms
``REARM_CYCLES``          6       updates after the first event that re-arm both
                                  windows
========================= ======= ==============================================

The core of the set was chosen in three random searches of about 150 sets in
all, and then a grid of 48 sets around the best. The searches also tried growth
by half the step instead of doubling and a shrink to a quarter instead of a
half, and neither did better. The grid varied ``STEP_PER_UNIT`` (8, 12, 16),
``MAX_LEAD`` (64, 96, 128, 192), ``MAIN_LEAD`` (64, 128) and R (20, 24), and R
was then raised from 24 to 28 for margin. R = 31 brought whole-step cycles of
32 to 42 mV at 0.1 mA at both slow corners.

The growth runs come from a grid over ``GROW_RUN`` (6 to 9), ``SINGLE_GROW_RUN``
(9, 11) and ``HALVE_RUN`` (4, 5) on the sweep with the dense and arriving steady
cases. 7, 9 and 4 gave the fewest misses. Two other repairs of R8 were tried
and dropped. Blocking growth in the run after a short one kept the step from
following the rail, and the rail cases left fine mode at every corner (62
misses). A larger ``PROPORTIONAL`` (8 or 16) raised the ripple at ff_cold.

On the sweep without the review cases of R13 and R14 the previous law had 24
misses, with whole-unit cycles of up to 152 mV in the dense steady cases at
every corner and the rail at 0.1 mA taking the loop out of fine mode at tt and
ff_cold, and the shipped set had 21 there, both with the plant's earlier corner
values (no switch, clock or decision delays, and no threshold offset). The
plant now carries the values that the model bench fits to the block benches at
each corner, the same as the controller bench's. With them, and with the window
cases, the shipped set has 87 misses in all. They are:

- rejection at 1 mA, at every corner, which is out of reach within this
  architecture (design notes, Rail rejection);
- the start-up peak, at 143 mV into 0.5 mA at tt and 102 to 284 mV at ff_cold
  from 2 to 0.1 mA (design notes, Start-up overshoot at light load);
- the 0.1 to 0.35 mA load step at tt and ff_cold, in undershoot and overshoot
  (design review, R10);
- ripple at 0.1 to 0.25 mA at ff_cold, up to 10.7 mV, where one sigma-delta
  pulse of one dither cell is about 6 mV (DR8) and no ripple row applies;
- R13's lock at tt and 0.1 mA arriving from 0.15 mA (design review, R20);
- the rail deviation at 0.1 mA at tt and ff_cold, where the tracked figure is
  a few millivolts above the untracked one;
- three rail cases of R14, one at ss_hot that leaves fine mode and two at
  ff_cold whose deviation is about twice the held figure;
- the full-range steps, whose undershoot is above 200 mV at every corner and
  phase and whose overshoot is above it at ff_cold and ff_hot_1v3 (design
  notes, Window detection and a coarse array);
- the released load steps, 0.75 to 0.5 and 0.35 to 0.1 mA, whose peak is above
  60 mV at every corner but for the first at the slow corners (35 mV), and
  reaches 187 mV at ff_cold for the release to 0.1 mA. The bench reads a
  release's peak and the dip after it since design review R30;
- nine bursts at tt that end in R20's lock at 0.1 mA and are not back within
  15 mV 2 µs after the last change, and six bursts at tt and ff_hot_1v3 whose
  deepest dip is 2 to 5 mV beyond the collapse margin, where a step comes
  after a release has emptied the array.

No decision of the trains, the bursts or the steps in start-up finds its window
disarmed. The windows' earlier state, which re-armed only once the loop had
settled, took VOUT 856 mV down at ff_cold and 672 mV at tt in the train every
300 ns. A re-arm timer that every event restarted still left high decisions
unanswered in fast trains (design review, R43), and with the timer at 4 updates
instead of 6 the sweep has two more misses.

R13's six steady cases at ff_cold (0.54 to 1.04 mA) stay below 10 mV with the
fitted values, while review_r13 on transistors still gives 16.8 mV at 0.93 mA,
so R13 stays listed. Small changes of the plant or of the controller's first
cycles move some light-load cases in and out of these locks. One run of the
sweep on an intermediate revision of this tree gave 29.4 mV instead of 13.4 mV
in the tt case from 0.15 mA, and 17.7 mV at ff_cold and 0.15 mA arriving from
0.4 mA, so a single light-load case is no proof that a lock is gone.

Results
-------

Run ``make loop-model`` (model, all four corners, shipped parameters):

.. include:: loop_model_table.rst
