Design notes
============

Each entry is a failure met while building PAVDO, with its cause and the fix.
Figures name the run that made them.

The plan's control law limit-cycles in the loop model
-----------------------------------------------------

The control law of the plan (settle on the second reversal, enter fine mode
with a 32 LSB step, halve at every reversal, P of one step, R = 10) was the
first set run through the loop model (``make loop-model`` with those
parameters, with the decision flop's extra half cycle). It missed 37 of the
sweep's checks, with 231 mV of ripple at tt and 1 mA and 929 mV at ff_cold.
The cause is the 200 pF output. Over a run of equal decisions the output
behaves as a double integrator, so the error keeps growing for a few cycles
after the code has passed its target, and a reversal that halves the step at
once loses the lead needed to stop the next overshoot.

The set chosen then entered fine mode at the first reversal with a 128 LSB step,
halved only after runs of four or fewer, and applied three quarters of the step
(at least 4 LSB) as the proportional term. With R = 12 the sweep of that time
missed only the rail-rejection cases and the 0.1 mA ripple case at ff_cold.

Two variants were tried and dropped. Halving only after two short runs in a row
gave 17 to 27 misses. Letting the fine step grow from the fourth equal decision,
as one review case suggested, gave 12 misses against 5, because a step that
grows that early meets the half-cycle delay and starts the climb of DR1 again.
Growth then waited for the sixth equal decision.

The loop model ran another controller than the one shipped
----------------------------------------------------------

The loop bench forwarded only the parameters given on the command line and
otherwise used its own defaults, which were the plan's. A sweep of one parameter
therefore ran the plan's law for all the others, and its ranking did not hold
for the RTL. The sweep now reads every parameter default from the controller RTL
and passes the whole set to the model.

Whole-unit ripple from the co-simulation library
------------------------------------------------

The first transistor run of ``steady`` at tt regulated at a mean of 0.9965 V but
with 40 mV of ripple. The controller's outputs were one 41-bit vector, and the
shim that vlnggen writes mirrors the bits of a port wider than 32, so the main
array was driven with the wrong units. The wrapper now has two output vectors,
the status (fine and the dither cells, 9 bits) and the 32 switches, and the
d_cosim instance lists them in that order.

Load current with EN low
------------------------

A plain 1 mA current sink pulled VOUT to -7.8 V while EN held every switch off,
and the start from there was not physical. The bench loads now fade out below
about 50 mV with a tanh of VOUT, so the array starts from 0 V as it would on
silicon.

Rail rejection
--------------

Rejection of the 30 mV, 1 MHz rail sine is not met, and the analysis below shows
that this loop cannot meet it.

With the code held still, the rail reaches VOUT through the array's rail gain
over its output admittance. A unit in triode has a rail conductance of
β(V\ :sub:`IN` − V\ :sub:`T`) and an output conductance of
β(V\ :sub:`OUT` − V\ :sub:`T`), so the DC gain is
(V\ :sub:`IN` − V\ :sub:`T`)/(V\ :sub:`OUT` − V\ :sub:`T`). The output pole is
the array's output conductance on the decoupling. With the loop-model values of
each corner at 1 mA:

======== ========= =========== ============ ============ ===================
corner   DC gain   output pole untracked    needed loop  best with 30 ns
                               (held code)  attenuation  of latency
======== ========= =========== ============ ============ ===================
tt       1.47      3.2 MHz     44.6 mV      18.5 dB      11.1 dB
ss_hot   1.22      6.6 MHz     35.6 mV      16.5 dB      13.0 dB
ss_cold  1.26      5.0 MHz     37.8 mV      17.0 dB      12.5 dB
ff_cold  1.70      2.2 MHz     44.8 mV      18.5 dB      11.1 dB
======== ========= =========== ============ ============ ===================

The untracked column is the deviation of the loop model's ``psrr (held)`` case.
The fourth column is what the loop must take off it to leave the 5.3 mV tone
that 15 dB allows. A sampled loop cannot cancel a disturbance faster than its
latency. The comparator samples on the rising edge, the decision flop captures
half a cycle later, the state and switches update on the next rising edge, and
the switches then hold for a cycle, which adds half a cycle on average. That is
about 30 ns. Even a tracker that reproduced the rail's effect exactly, only
30 ns late, leaves a residue of 2 sin(ωτ/2) ≈ 0.19 of the untracked tone at
1 MHz, which is the last column: 11 to 13 dB at best. Reaching 15 dB would need a
latency under about 10 ns, which the half-cycle hold of a 50 MHz sampled loop
alone uses up. A one-bit decision tracks worse than that ideal, since it knows
only the sign of the error. Meeting the row would take a change of architecture,
such as a feedforward of VIN onto the code, or a faster clock.

At 10 MHz, ωτ is 1.9, so no correction arrives in time, and the loop can only
add to the tone. The rejection is then what the output pole gives. That is
1.70/√(1 + (10/2.2)²) ≈ 0.36, or 8.8 dB, at ff_cold, and about 3.5 dB at ss_hot,
where the pole is at 6.6 MHz. The 10 MHz stretch row is out of reach at the slow
corners for the same reason.

Five control laws have been tried on this row:

1. The plan's law (entry step 32 LSB, halving at every reversal, P of one step,
   R = 10). It limit-cycled in the loop model (see the first note) and never
   reached the transistors.
2. The law shipped before this change (growth from two units on up to 64 LSB, a
   lead of three steps, R = 12). Transistors gave 3.5 dB at ss_hot to 8.5 dB
   (psrr at 1 MHz, signoff run, schematic), 6.4 dB at tt, with the loop leaving
   fine mode at the slow corners and 91 mV of deviation at ff_cold.
3. The per-unit capped law (growth capped at 12 LSB a unit, lead at most
   128 LSB, R = 28). The loop model gives 5.4 to 7.3 dB and stays in fine mode
   at every corner. Transistors gave 7.1 to 8.6 dB.
4. Its repair of the second review (design review, R7 to R9). Transistors give
   3.9 to 6.8 dB, because the longer growth run follows the rail less well
   (see Rail rejection lost to the longer growth run).
5. The same law with the window comparators and the coarse array (see Window
   detection and a coarse array). The sine at 1 MHz moves VOUT by 28 to 35 mV,
   well inside both windows (0.800 V and 1.091 V), so no window fires and the
   loop stays in fine mode. Transistors give 4.4 dB at ss_cold to 7.6 dB at
   ff_cold (6.5 dB at tt, 6.4 dB at ss_hot), with a deviation of 27.9 to
   35.3 mV (psrr at 1 MHz, signoff run of the window change on a clean clone,
   extracted comparator, latch and dither cells), against 3.9 to 6.8 dB for
   attempt 4. Since no window fires, the law acts as before; the small gain was
   not traced further. Windows that did act on the rail's error would have to
   sit within about 30 mV of 1.00 V, inside the 0.5 to 0.75 mA step's
   undershoot (R25), which the design review ruled out.

Timestep failures and the cost of a run
---------------------------------------

The first full-circuit runs took about 80 CPU-seconds per simulated
microsecond at tt. XSPICE sets ``trtol`` and ``xtrtol`` to 1, and with both
back at SPICE's usual 7 and the step limited to 2 ns the cost fell to about 15.
At that setting, though, some runs stopped with "timestep too small ... cause
unrecorded", always 2.4 to 4.6 ns after a clock edge. That is while the
comparator and latch resolve a small input. It hit four of seventeen runs at tt,
and five of the 35 full-circuit runs of the first complete sign-off run.

Several changes only moved the failure to another run or left it in place: no
delay on the input bridges instead of 0.2 ns, hysteresis of 0.45 to 0.55 or 0.3
to 0.7 of the supply on those bridges, a looser ``abstol`` and ``vntol``,
``itl4`` of 100, ``maxevtiter`` of 1000, a step limit of 1 ns or 0.5 ns, and
output inverters skewed towards a low threshold. With ``trtol`` at 3 the rate
fell to one run in 45 (one failure in each of two complete sign-off runs).

Saving the comparator's inner nodes at the failures showed two things. With the
first input pair (2 µm wide, 4 µm long), dp and dn rose to 1.6 V, above the 1.2 V
supply, at the start of every evaluation, because the forming channel drew part
of its charge from those two high-impedance drains. The comparator_decision
bench at tt showed the same 1.56 V at every cycle. With the same 8 µm² drawn as
4 µm by 2 µm, dp and dn stay at or below 1.04 V in that bench, and the decision
at 1 mV takes 2.2 ns instead of 3.2 ns at tt. The remaining failures came at
near-metastable decisions (xa and xb near 0.55 V, separating slowly, with both
output inverters starting to switch) taken with steps of 0.3 ns.

With ``trtol`` and ``xtrtol`` at 1 all eight runs that had failed completed, so
the fixture now leaves both where XSPICE puts them. The input bridges kept their
zero delay, since the flops behind them sample half a cycle after the latch
resolves. A run then costs 38 CPU-seconds per simulated microsecond at tt
(steady, 6.3 µs in 241 s on an idle core), against 30 at ``trtol`` 3 and a
budget of 20. The time goes into the time points, about 210 in each 20 ns
cycle (146 at ``trtol`` 3), each costing about 3.6 ms for the PSP devices of the
comparator, latch, clock buffer and switch drivers. The clock edges, the
comparator's regeneration and the 41 controller outputs' 0.2 ns ramps each
force short steps.

The same search showed that d_cosim has an output delay of its own, 1 ns by
default, which had been left unset and added to the loop delay. It is now set to
0.2 ns, and the latch output carries a 3 fF estimate of its wire and flop input.

The fine step outran the rail and its lead flipped whole units
--------------------------------------------------------------

Under the 30 mV, 1 MHz rail sine the previous law (growth from two units on,
up to 64 LSB, a lead of three steps, R = 12) left fine mode at both slow
corners for a quarter of the window and swung VOUT by 87 mV at ff_cold in the
loop model, against 44 mV with the code held still. On transistors (psrr,
ff_cold, schematic) VOUT ran between 0.91 and 1.08 V. The step doubled past the
rate that the rail asks for (about 10 LSB a cycle at ff_cold), and a lead of
three 64 LSB steps moved the applied code by 384 LSB at every reversal.

Capping the lead alone at 16 or 32 LSB made the loop limit-cycle at the entry
step in most steady cases (25 or more misses in the sweep, 157 mV of ripple at
tt and 0.5 mA). With a small lead the runs grow long, so the short-run halving
never fires. A cap of 12 LSB a unit on the entry step as well starved the
descent after the start-up ramp, which overshoots to nine units at 0.5 mA, and
the loop swung by a volt. One set that grew from a run of five settled into an
eight-cycle cycle in which the step doubled from 16 to 32 on the long run and
halved on the short one (26 mV at tt and 1 mA).

The law of that change capped the growth, not the entry, at 12 LSB for each unit
on, and the lead at 128 LSB. Growth started from one unit on, and R was 28. The
loop model (``make loop-model``) then kept every rail case in fine mode, with deviations of
25 to 39 mV against 36 to 45 mV untracked.

Load-step ringing at ff_cold
----------------------------

After the 0.5 to 0.75 mA step at ff_cold the previous law undershot by 165 mV
and then rang to 1.14 V (load_step, ff_cold, schematic). In the loop-model trace
only 1.2 units were on, so growth (which needed two) never started, and the code
moved 1 LSB a cycle for 11 cycles. Main mode then added units up to four, and
the fine mode that followed entered with 128 LSB and a 384 LSB lead. Growth from
one unit on, an entry step of 64 LSB and a main-mode lead of 64 LSB bring the
overshoot to 17 mV in the loop model.

Rows on drawn blocks whose bench uses undrawn cells
---------------------------------------------------

The first configurations of the drawn comparator and dither cell judged them
with the regulator's block benches, which also instantiate the clock buffer and
the unit switch. In kind analog signoff will not pass a row whose bench uses a
cell with no layout, so both rows failed although their figures were met. The
comparator now has a bench of its own (comparator_alone, clocked through 1 kΩ
with the drawn latch as its load), and the dither cell has one for its current
alone. The unit-to-cell ratio and its planted fault stay in the regulator's
configuration, where the unit switch may be a schematic.

Controller clock load and the analog current
--------------------------------------------

clk_ctrl drove only the co-simulation bridge. The routed controller hangs about
85 flops on it (the synthesised count), 2.8 fF of clock pin each in the typical
library, so the top level now carries 300 fF there with its wire. Driven from
VDDA, that load alone takes about 18 µA at 50 MHz and 1.2 V, which would have
put the analog quiescent current over 25 µA. The controller-clock stage of the
clock buffer now runs from VDDD, whose current belongs to the controller, and
its last inverter is 4 µm by 8 µm in 1 µm fingers (0.41 ns edges at ss_hot,
clock_buffer, schematic).

The routed controller then showed the estimate to be twelve times too heavy.
The flow's clock tree puts one root buffer on clk_ctrl, and the net up to it is
24 fF (flow, clock_pin_ff), so the top level and the clock benches now carry
that figure. The edges fell to 0.10 ns at ss_hot and the driver's current to
3.4 µA at tt (clock_buffer, schematic). We kept the driver's size, since the
capture edge moved by only 0.1 to 0.2 ns (10.06 to 10.13 ns after the
comparator clock at the four corners) and the current is small. In the next
sign-off run rail rejection at 1 MHz read 3.3 dB at ss_cold, now the worst
corner, and 3.9 dB at ss_hot as before (psrr, extracted cells), while the
other regulator rows moved by less than 5 %.

Timestep failure in the threshold bench
---------------------------------------

With that load the comparator_threshold run at tt stopped with "timestep too
small" on clk_in, twice, at different times. A 2 fF wire estimate between the
clock stages only moved the failure. The bench now sets trtol to 1, as XSPICE
does in the regulator decks, and all four corners run (47 s).

Comparator noise at the DC operating point
------------------------------------------

The first noise estimate biased the whole comparator with the clock high. Its
balanced DC point has dp and dn at 0.14 V, so the pair is in triode, and the
input-referred density came out near 265 µV/√Hz. The bench now biases the input
pair and tail as they are while the pair integrates, with the drains 0.4 V below
the supply through noiseless loads. It also took the square root of
inoise_spectrum, which ngspice already gives in V/√Hz. The estimate is 180 to
370 µV rms at the comparator input over a 2 ns window (comparator_noise, four
corners).

Layout of the drawn cells
-------------------------

In the comparator the first routing ran one net of each pair on Metal2 and the
other on Metal3, and their capacitance to clk differed by up to 0.17 fF. Both
nets of each pair now run on Metal2 with one short Metal3 bridge on the axis,
which leaves under 0.04 fF between them. Lone via pads were under the Metal1
area rule and were widened to 0.31 µm. The PCell shifts the gate of a 0.15 µm
device against a 0.3 µm one, so the output inverters' poly did not line up until
the devices were moved by 0.03 µm. In the dither cell the driver's poly strap
stopped 20 nm short of the pass gate, and the gate strap's height now follows
the pass width so that a wider device does not break Metal1 spacing. The latch
bench compared values with < and > inside .control, which ngspice reads as
redirection, and the latch starts metastable at its operating point, so the
bench starts with a reset pulse.

Start-up overshoot at light load
--------------------------------

The waveform of the load_step run at ff_cold (extracted cells, previous law)
shows the start-up into 0.5 mA before the step. VOUT peaks at 1.246 V 0.26 µs
after EN, then rings and stays within 15 mV of 1.00 V only 2.38 µs after EN. At
tt it peaks at 1.142 V and settles in 1.01 µs, and at the slow corners it peaks
at 1.05 to 1.06 V. The startup row (2 mA, 0.60 µs at worst) does not see it.

The main array ramps to six units before the comparator first sees VOUT above
1.00 V. The 64 LSB entry step is above the cap of five units, so it does not
grow, and the code comes down by a quarter unit a cycle for 26 cycles. The
ringing after that was the step stuck above its cap (design review, R7): with
one unit or none on, the step stayed at 64 LSB through runs of five. With R7
fixed it halves at each reversal from there, and the loop model settles that
start-up at ff_cold in 1.08 µs instead of 2.38 µs.

The peak itself is not fixed, and the analysis below shows that the control
law alone cannot fix it. At ff_cold one unit alone carries 0.1 mA with only
57 mV across it, so its steady VOUT is 1.24 V, and only the load and the
divider discharge the 180 pF output, at about 0.6 mV/ns at 0.1 mA. The loop
stops the ramp about 1.5 cycles after VOUT crosses 1.00 V. To stay within
60 mV over those 30 ns, the net charging current at the crossing must stay
below about 0.36 mA, which a code ramp reaches only at about 4.5 LSB a cycle.
At that rate the 24.6 units that 2 mA needs at ss_hot take 27 µs, against the
3 µs of the startup row. Three variants were tried in the loop model and
dropped: a start-up step of 64 or 128 LSB a cycle from EN to the first
reversal, and whole-unit steps down after it before fine mode. The best of
them left 162 mV into 0.5 mA and 243 mV into 0.1 mA at ff_cold, and each added
misses elsewhere.

A real fix needs a path that sinks current during start-up or a reference
that rises slowly, and both are analog blocks outside the plan. The PMOS array
cannot pull VOUT above VIN, so the peak stays inside the 1.1 to 1.3 V range
that the load already sees on the rail. It stays listed, with the loop
model's start-up cases as its record.


Growth after a short run
------------------------

The first repair tried for step pumping at one unit on (design review, R8)
allowed growth only in a run that followed a long one. Under the rail sine the
runs against the trend are short, so the step could no longer follow the rail,
and every rail case at 0.5 to 2 mA left fine mode in the loop model (62
misses against 24 before). The shipped repair lengthens the growth run with
one unit on instead (``SINGLE_GROW_RUN`` = 9).


A fine step held between halving and growth
-------------------------------------------

The second review of the law found that a small fine step can lock at ff_cold
between the rows' loads. A reversal halves the step only after a run of four
or fewer, and growth needs seven decisions (nine with one unit on), so runs of
five and six leave the step where it is. At 0.93 mA a step of 4 LSB with runs
of five swings the code across a dither-cell boundary every ten cycles, 17.0 mV
in the loop model and 16.8 mV on transistors (review_r13, ff_cold, extracted
cells). The R8 repair widened that gap from one run length to two. The three
fixes tried in copies each moved the cycle elsewhere (design review, R13), so it
is listed, not fixed. The 1 mA row's load stays clean in 420 variants of load,
offset and arrival in the loop model.


Rail rejection lost to the longer growth run
--------------------------------------------

The repairs of R7 to R9 cost rail rejection on transistors, which the loop
model did not show. The CI run of this law (psrr at 1 MHz, extracted cells)
gives 3.9 dB at ss_hot, 4.7 at ss_cold, 6.4 at ff_cold and 6.8 at tt, against
7.1 to 8.6 dB with the previous law, while the loop model moved by at most
1.1 dB at any corner and rose at ss_hot. The loop stays in fine mode at every
corner. Two psrr runs at ss_hot with the same deck point at the growth run:
the previous RTL gives 7.1 dB and 25.0 mV of deviation, and this law with
``GROW_RUN`` back at 6 gives 6.7 dB and 20.3 mV. In the loop model that
variant also clears the six steady cases of R13, but it brings back a growth
cycle at tt and 0.45 mA arriving from 0.7 mA (20.8 mV) and at ff_cold and
1.45 mA arriving from 1.7 mA (18.7 mV). It is the starting point of the next
change of the law, which needs its own review, and is not shipped here. The
loop model's rejection is therefore not good enough to choose between laws
within about 3 dB, and a law change must be judged by the transistor psrr run
at every corner.

The model's threshold fit failed on a divider off its ratio
-----------------------------------------------------------

The model bench's first threshold deck ramped VOUT by ±12 mV about 1.000 V, as
the comparator_threshold bench does. With the planted divider fault (one
segment 104 µm long instead of 154 µm) the threshold moved to 1.048 V, outside
the ramp, and the bench stopped with "q does not fall" instead of carrying the
shifted threshold into the model. The node deck now also reads the divider's
DC ratio r, and the ramp is centred on 0.6 / r. Under the fault the fit gives
1.0483 V and the model's mean VOUT error reads 48.2 mV (model bench, ss_hot),
so the own row model_vout_error fails as it should. Without the fault the
centre moves by well under a millivolt and the fitted threshold is unchanged.

The model in Icarus
-------------------

The first cut of the model ran in Verilator, where the loop model is built, but
gave 18 failures in the controller bench under Icarus, with VOUT stuck at 0 V.
Icarus 13 neither compares strings in a ``case`` inside a task called across
the hierarchy (it reported operand width mismatches) nor initialises automatic
variables declared with a value inside a task. The corner table is now an
``if`` chain, and the comparator's and drivers' tasks declare their variables
first and assign them after. Both simulators then give the same start-up, and
the controller bench is back to 0 failures of 62 checks. The loop-model table
moved by 0.01 mV in one held-reference case, from the order of events at
coinciding time steps.

The model's forked delays in Icarus
-----------------------------------

Once the plant took the fitted switch delays (0.09 to 0.24 ns) in place of zero,
the controller bench under Icarus stopped regulating. VOUT sat at 1.06 V with
the code falling, because the array the plant saw was not the one the
controller drove: ``switch_applied`` held ones at bits above 32 and lost bit 0.
Each driver and each comparator decision was a task with a forked delay, and
Icarus loses the task's automatic variables (the bit index, the level) once the
task returns, before the forked thread reads them. The drivers are now one
``always`` block a bit with a nonblocking transport delay, and the comparator
waits out its decision time inside its own ``always`` block, which is safe
because the longest decision (6.3 ns at ss_hot for 1 µV) is shorter than half a
period. Verilator gave the right answer both ways.

An output gate on EN turned a glitch into a dip
-----------------------------------------------

The first cut of the EN filter kept the switches' fast turn-off by gating every
switch control with EN after the registers. A 2 ns EN pulse at tt and 2 mA
then opened the whole array for 2 ns, and the 200 pF fell at 10 mV/ns, 20.9 mV
in all (controller bench, enable_glitch). The gate was dropped. The switches
now open through the synchronous clear, 50 to 70 ns after EN falls, and the
datasheet says that CLK must run until then.

The plant missed its power-up array
-----------------------------------

In the first power-up runs from random register states, two seeds at ss_hot and
2 mA settled 8 and 21 mV low with the code at its maximum and every decision up.
The plant's switch drivers copied a control bit only on a change, so a bit that
powered up at one and stayed there never turned its switch on in the model. The
drivers now copy the power-up value once before they wait for changes.

Two-state counts hid an unreset register
----------------------------------------

The first rewrite of the main array computed the next unit count in ``int``
variables. An ``int`` holds no X, so a unit count left out of the reset came out
as 0 in Icarus before the reset acted, and the new unknown-state count of the
reset test missed it. The count's logic is now four-state, and the test applies
that slip.

The decoded thermometer missed timing and the synchronous reset loaded up
------------------------------------------------------------------------

Decoding the main array from the next unit count put a comparator chain after
the applied code, and the flow's global router stopped on congestion after its
repair found 37 setup violations of up to 1.32 ns at the slow corner. The
array now shifts the thermometer of the registered count, as the old shift
register did, and the bounds on the code, the step and the count act on the
registers, so the path from the decision is as long as before. The next route
met timing with 0.96 ns of setup slack, but the routed netlist showed a gate
on ``up``: the synchronous reset of the decision flop had become an AND in
front of it, which breaks the rule that the latch output reaches one flop and
nothing else. The decision flop now has no reset, because the state ignores it
until the synchroniser releases.

``make sim`` ran more than it printed
-------------------------------------

``make sim`` took 19 minutes and exited 2 on a clean clone: it ran the ten
mismatch samples of load_range and both psrr frequencies, its ``grep`` missed
psrr's figure line (``psrr tt fin=1000000.0: ...``), and every parallel
``signoff sim`` emptied the same default run folder, the one ``make datasheet``
reads. It now runs each regulator bench once at tt with no samples and psrr at
1 MHz alone, each in a folder of its own, and a bench counts as run only when
it printed its figures and gave each of its rows a value. tests/test_make_sim.py
runs the target on one real bench and reads a captured run.

CI grew to 48 minutes
---------------------

The first ``.ci/run`` of the start-up changes, on a clean clone with an empty
HOME, passed but took 48 minutes and 324 CPU-minutes, against 33 minutes for the
revision before: 2387 s for the regulator's rows and 446 s for its five faults.
The rows' runs add up to 18,305 s, so the eight cores were full, and three
things made it worse. The four late_reference runs started last, because
signoff starts runs in the order of the rows and their rows stood near the end.
The controller bench ran its Icarus cases one after another (about 3 minutes)
with its 480 random power-ups behind them, and both logic faults ran all of it
again. And every regulator bench spent more than half its record settling
before a window that opened 4 µs after EN, where the slowest start (0.1 mA at
ff_cold) settles within 1.7 µs.

The windows now open 2 µs after EN (steady, quiescent), the load step comes at
3 µs and the rail window at 2.5 µs, start-up records to 3.5 µs and load_range
steps at 3.2 and 5.8 µs with windows of 0.8 µs. Each bench prints how long the
loop had been within 15 mV of its window's mean before the window opened
(``settled_margin_us``, and ``fine_margin_us`` for the time in fine mode before
the rail window). The Icarus cases run side by side, the power-ups are a bench
of their own that the faults do not repeat, and the late reference's rows come
first among the project's own rows.


Window detection and a coarse array
-----------------------------------

The one-bit decision gives the sign of the error and not its size, so a
collapse and a 2 mV dip look alike to the law. Before this change a 0.1 to
1 mA step over 100 ns took VOUT down to 6 to 22 mV at every corner (design
review, R25), and a 0.1 to 2 mA step in 1 ns takes it to 0 V in the loop model.
Two more comparators of the same drawn StrongARM cell now watch a window around
1.00 V, and a coarse array answers a large error at once.

.. list-table::
   :header-rows: 1

   * - part
     - what it is
   * - divider
     - 40 equal rppd segments of about 5 kΩ. FB is 24 segments up (0.6 of
       VOUT), the low tap 30 (0.75) and the high tap 22 (0.55). Each tap has
       4 pF of MIM in its own ratio to VOUT and ground.
   * - low window
     - comparator with the reference against the low tap, firing below
       VOUT = 0.6 V / 0.75 = 0.800 V
   * - high window
     - comparator with the high tap against the reference, firing above
       0.6 V / 0.55 = 1.091 V
   * - latches
     - an SR latch for each, as for the main comparator
   * - coarse array
     - cells of 2, 4 and 8 units, each the unit switch's fingers and driver
       repeated
   * - controller inputs
     - ``low`` and ``high`` (latched), ``low_now`` and ``high_now`` (the
       comparator outputs, high from the decision until the comparator resets)

The window comparators decide on the main comparator's clock edge. The
controller captures each latched decision in one flop on its rising edge, as it
captures the main decision, and the state takes it on the falling edge. The
first of a run of low decisions adds 8 units to the code and the thermometer,
the next one 14, and a high decision turns off half the units on. After an
event one way, an event the other way moves half as far, but never less than
two units up or one down. A low event leaves the loop in main mode, a high
event in fine mode at its entry step. Each window may act twice until the loop
has settled again (fine step down to 16 LSB), and neither acts before the loop
has first settled after EN, so start-up is unchanged.

The state acts a cycle after the comparator decides, which is too late for a
collapse, so the decision also reaches the switch drivers directly: first the
comparator's output against the previous captured decision, then the capture
flop against a falling-edge copy of the decision before it. Both end at the
falling edge that loads the state, which moves the same units into the main
array or out of it, so the coarse cells hand over to the main array at one
edge. The direct path drops for up to 0.1 ns at the capture edge (design
review, R32) and reaches drivers only. In the flow its paths from the capture
flops to the outputs have one more cycle, since the comparator outputs already
hold the decision on the drivers when those flops take over.

The first run of the window bench showed every comparison coming out low: the
comparators kick their bare taps (17 kΩ and 9 kΩ) by about 60 mV when they
fire. The 4 pF at each tap holds it, and the window bench then gives thresholds
of 0.799 and 1.089 V, 2.0 ns decisions 20 mV past them, and σ of 1.8 and
4.0 mV over 20 mismatch samples (tt, schematic).

The thresholds were chosen in the loop model (model/sweep.py, fitted corner
values) and against the review's cases (R27 to R29). The low window must stay
clear of the 0.5 to 0.75 mA step, whose undershoot reaches 163 mV at ff_cold
over 200 step instants. Any action of a unit or more there (0.41 mA a unit at
ff_cold) would overshoot that step by far more than the 25 mV of its own row.
The high window must stay clear of the rail sine's deviation (up to 50 mV at
ff_cold and 2 mA) with the main and window offsets together. No window fired in
steady state, under the rail sine without offsets, or on the row's step in the
cases of the review.

Loop-model figures of the full-range steps (0.1 to 2 mA and back, 1 ns edges,
worst of five clock phases): undershoot 359 mV at tt, 351 at ss_hot, 347 at
ss_cold and 394 at ff_cold; overshoot after the release 174, 95, 95 and 256 mV;
recovery within 1.0 µs. The undershoot is the threshold's 200 mV plus the wait
for a decision, up to 20 ns at 9 to 10 mV/ns. A threshold near 1.00 V would
need a first action that suits both 0.25 mA at ff_cold and 1.9 mA at ss_hot,
and one bit cannot tell those apart at its first decision while the unit
current differs by five between the two corners. A second low threshold, or a
coarse cell whose current does not follow the corner, would; so would the
window comparators on both clock phases, paid for by a divider of half the
current, since a third and fourth comparator at 5 µA each would take the analog
current past the specification's 25 µA (11.0 µA before, 21 µA with two). The
release overshoot at ff_cold is set by the gentle high event that R28 needs.
The same sizes overshoot a 0.1 to 0.35 mA step by up to 235 mV at ff_cold
(80 mV before), since 8 units there carry 3.3 mA. These are listed in
signoff/pending.

Three attempts were made at the full-range undershoot in the loop model. Windows
at −40 and +43 mV on the main comparator's edge with a fixed 12-unit cell gave
211 to 240 mV at the worst phase, limit-cycled at tt and ff_cold, and fired on
the 0.5 to 0.75 mA step, which then overshot by 90 mV at tt and 144 mV at
ff_cold. A second low comparator on the other clock phase brought the worst
undershoot under 200 mV (130 to 155 mV) with the same cost on the row's step,
and it would need a divider of half the current to keep the analog current
under 25 µA. The shipped window at 0.800 V leaves every earlier row as it was
and gives 347 to 394 mV.

The transistor runs show the hand-over as well (load_range, signoff sim at the
four corners, drawn cells extracted). After the step to 2 mA the coarse units
overshoot the deficit where a unit is strong: VOUT rebounds 138 mV above its
settled 2 mA level at ff_cold and 44 mV at tt, against 7 mV at the slow
corners. After the release VOUT comes down from its peak in fine mode and
passes its settled level once, by 12 to 21 mV. Neither is the hand-over
between the coarse cells and the main array, which moves the same units at one
edge; both are the size of the window events. The rows full_rebound and
full_redip hold them to the recovery's 15 mV band and stay open in
signoff/pending, as full_undershoot does, since they share its cause.

The same CI run gives 7.45 mV of ripple at ff_cold and 1 mA (steady, extracted
cells), against 4.8 mV before the window comparators; the ripple row's 10 mV is
met, the 5 mV stretch row is not. The whole steady run at ff_cold shows a
regular cycle of about ±3.5 mV once settled, with no window event. Its cause is
not traced yet; the window comparators' kicks on the shared reference filter
and the tap capacitors on the divider are the candidates.


The window front end repaired
-----------------------------

Four faults of the window change are fixed here: the windows' kick on the main
reference, a gap in the direct path at the capture edge, windows that stayed
disarmed under a train of load steps, and a window state that could power up
armed. A review of the fixes found more, and they are design review R38 to R49.

**Kick on VREF.** The window comparators shared VREF and its 10 pF with the main
comparator. Every evaluation kicks each input gate, so VREF took three kicks
while FB took one. In the steady run at ff_cold VREF swung by about 10 mV each
cycle, against 3.4 mV with the windows moved off it (signoff sim, steady,
ff_cold, extracted cells, VREF saved for this). With the window comparators
beside it, the main comparator's threshold bench gives 1.41 to 1.79 mV of
differential kick until the decision at the four corners, against the 1 mV of
the kickback row, and a threshold 1.0 to 1.6 mV high (signoff sim,
comparator_threshold, schematic with the drawn cells extracted). That bench had
no window comparators before, so no row saw it.

The windows now take their reference from a node of their own
(``window_reference``): two of the divider's 5 kΩ rppd segments in series from
VREF onto 8 pF of MIM. Each window comparator kicks this node and its own 4 pF
tap, and the two kicks on 8 pF match one on 4 pF, so the kick stays common mode
for the windows. What reaches VREF through 10 kΩ is about a tenth of it. The
threshold bench, which now carries the window comparators as the top level
does, gives 0.15 to 0.19 mV of kick and a threshold of −0.20 to +0.40 mV at the
four corners (0.16 to 0.20 mV in the CI run). The node settles with 80 ns, so after a late reference it is
within 1 % of VREF before the loop can first settle and arm the high window. A
slower node would arm it with its threshold still low: at 92 % of VREF it trips
at 1.003 V.

The ripple that grew from 4.8 to 7.45 mV at ff_cold with the window change was
put down to this kick, but the kick is not its cause. The steady run at ff_cold
gave 7.19 mV with no window comparators at all, 4.77 mV with them on a
reference of their own and 7.45 mV with them on VREF (signoff sim, steady,
ff_cold, three copies of the tree, before the re-arm below). With this
revision's controller and the windows on their own reference it gives 7.19 mV
again, with gear and with trapezoidal integration alike. At ff_cold the loop
hunts in a triangle of ±2 to ±3.5 mV about three cycles long, with single
dither pulses of about 6 mV among it, and the peak to peak of one 2 µs window
moves by a few millivolts as that pattern lines up differently. The kick did
move the mean, from 0.9993 to 1.0006 V. The stretch row (5 mV) stays unmet.

**Direct path across the capture edge.** The direct path took the comparator's
own output while it evaluated and the capture flop after the capture edge. At
that edge the comparator resets as the flop takes over, so the path dropped for
45 to 100 ps in the co-simulation (design review, R32) and for the clock
insertion and clock-to-output delay in silicon, and a flop of the rising edge
reached the switch drivers through logic. The path now takes the window latch's
other output, qb, which holds the decision from one comparator decision to the
next, against the falling-edge flop, which holds the decision before it until
the update. Neither moves at the capture edge. The capture flops reach the
drivers only through the state registers, so the flow needs no multicycle path,
and every path of the controller is timed at both ends of CLK's duty range. The
structural check counts the outputs that a rising-edge flop reaches through
logic (0, against 35 before) and the registers that qb reaches (0). With the
multicycle path gone the flow's global router overflowed at 40 % utilisation
after the timing repair, and at 35 % it routes clean with 0.36 ns of setup
slack at slow and 0.11 ns of hold slack at fast (flow bench, CI run).

**Windows disarmed by a train of steps.** Each window could act twice and then
waited for the loop to settle, that is for its fine step to come down to
16 LSB. A train of full-range steps faster than that ran both budgets out. In
the loop model 0.1 to 2 mA and back every 300 ns took VOUT 856 mV down at
ff_cold and 672 mV at tt, with window decisions that found their window
disarmed. Under the rail sine the fine step can stay above 16 LSB for good. A
first repair re-armed both windows ``REARM_CYCLES`` updates after the last
event, but each low event of eight units overshoots into the high window within
two or three cycles, so under a fast train every event restarted the timer and
the high budget still ran out (R43). The timer now runs from the first event
since the windows last armed, and later events do not restart it. A window can
then act twice in every six updates, which bounds a ring between the windows
without a count. In the loop model's bursts (five level pairs, both ways, 50 ns
to 2 µs apart, five clock phases, five corners, 1,750 runs) no decision finds
its window disarmed, and no case without a train moves. On transistors,
load_train at ff_cold runs the model's deepest burst, 0.1 to 2 mA released and
stepped again 200 ns apart: the first step dips 241 mV and the second 426 mV
(230 and 430 mV in the model), because the second finds the array emptied by
the release's high event, and each is answered 21 ns after VOUT passes the low
window (signoff sim, load_train, ff_cold, drawn cells extracted).

**A start with the windows armed.** The budgets had no reset, so with EN already
high at power-up they kept their power-up values. Reset now empties them, and a
power-up state is recognised at the first update, since no update leaves the
main array other than the thermometer of its unit count. The mismatch holds the
windows disarmed and clears their state. Of 480 random power-ups none has a
window act too early, and 48 do with the power-up state ignored (the planted
fault window_power_up_armed.patch). The review then showed that a load
step during start-up, after VOUT had passed 1.00 V but before the loop first
settled, found both windows disarmed and took VOUT to 0 V in 30 of 270 cases
(R42). The low window now arms at its first decision that VOUT is above it, and
the high one only once the loop has settled, since R33's dips came from the high
window at the start-up peak. A start from a power-up state can still dip, by
136 mV at worst, when the power-up state had many units on and the law works
them off from the rail (random_start_dip). With the windows left armed from
power-up, in an earlier state of this change, that figure was 73 mV, since the
high window sheds such units at once, but then the windows can act on the
start-up peak as in R33.


The model bench's rail sine switched on by its source resistance
----------------------------------------------------------------

The loop bench's trains take an optional rail sine, first switched by a plusarg
``+rail``. ``$test$plusargs`` matches a prefix, so the model bench's
``+rail_ohm=1.0`` switched the 30 mV sine on in every model run of the bench.
At tt the model's step from 0.5 mA then hunted by ±20 mV and never recovered,
and the sign-off run failed the model rows (model bench, tt, first clean-clone
run of this revision). The plusarg is now ``+rail_sine``, and the model's step
gives 105.0 mV of undershoot and 0.39 µs of recovery, as before. The sweep never
passes ``+rail_ohm``, so its table was not touched.

Steps of 1e-18 s at a near-metastable decision
----------------------------------------------

With trapezoidal integration, one of the 58 regulator runs of the first
clean-clone run of this revision (load_range, tt, mismatch sample 5) took a
dozen steps below 1e-15 s at 2.89 µs, while a decision resolved. ngspice went on
and the run completed, but its record printed times with 11 digits, so several
rows repeated a time and measure.py refused the record. The regulator decks now
write their records with ``numdgt`` at 15. No run stopped with "timestep too
small", and every other run's smallest step was above 1e-14 s.

Read with the finer record, the same sample had settled only 0.089 µs before
load_range's 1 mA window: its step to 1 mA dipped to 0.78 V, the low window
answered it and VOUT settled 0.59 µs after the step's end, where the deck had
allowed for 0.53 µs. The run and the window are 0.1 µs longer, and that sample's
margin is 0.19 µs (CI run of this revision).

Switches stuck on in the real-number plant
------------------------------------------

With the direct path, main_on can carry pulses shorter than the gap between a
driver's on and off delays. The plant applied each edge as a transport delay,
so such a pulse ended with the later-scheduled edge winning, and a switch stayed
on with its control bit low. In the controller bench a unit stuck on held VOUT
at 1.113 V with the code at zero (enable_drop). Each driver now takes its
control bit's value once its delay has passed after a change, so a pulse
shorter than the delay leaves the gate where it was, as the driver's gate
charge does. The review of the window change found the same effect at random
power-ups under Verilator.


The direct path broke the controller's setup time
-------------------------------------------------

The first flow run with the window logic gave −2.39 ns of setup slack at the
slow corner: the outputs were timed to the falling edge only, and the capture
flops and EN's synchroniser reached them through the direct path from the
rising edge, half a period earlier. The capture flops' paths to the outputs now
have one more cycle in controller.sdc, since the comparator outputs already hold
the decision there when the flops take over, and the direct path no longer uses
``running``. The flow then gives 0.83 ns at slow and 0.12 ns of hold at fast.


Run time of CI, revision by revision
------------------------------------

The README gives the run time of the present revision only. Earlier runs, as
the README recorded them at the time:

Before the window comparators, one full-circuit run cost 38 CPU-seconds per simulated microsecond at tt (steady,
6.3 µs in 241 s on one idle core), against the plan's budget of 20. The time goes into about
210 time points in each 20 ns clock cycle, which the clock edges, the comparator's
regeneration and the controller's 41 output ramps force, at about 3.6 ms each. The solver's
truncation tolerance stays at the XSPICE value of 1, since looser settings made some runs stop
at near-metastable comparator decisions (Timestep failures and the cost of a run). The complete sign-off run
takes 21 minutes on 8 cores (156 CPU-minutes), and ``.ci/run`` on a clean clone with an empty
HOME took 22 minutes (158 CPU-minutes), almost all of it in that run. Those figures are from
the revision before the cells were drawn. With them drawn, ``.ci/run`` on a clean clone with an
empty HOME took 22 minutes again, 22 of them in the regulator's sign-off run. With the extracted comparator, latch and dither
cells the tt load step (8 µs) took 273 s of wall time as one of eight runs on eight cores,
about 34 s per simulated microsecond, so extraction adds no measurable cost. The extracted
cells add 1.4 to 2.8 fF a net, next to the switch drivers and the clock that set the step. With the controller's flow, its
bench and its reset test added, ``.ci/run`` on a clean clone with an empty HOME took 38 minutes,
35 of them in the regulator's sign-off run (2110 s for its rows, 106 s for its two faults),
against the 30 that CI aims at. The transistor benches at four corners still take most of it,
and the flow (about 5 minutes on one thread) and the controller bench (about 2 minutes) run
beside them. With the real-number model's bench (2.5 minutes at tt, where its
transistor load step runs beside the fits, and 1.5 minutes at the other corners) and its
planted divider fault added, and the four configurations run side by side, ``.ci/run`` on a
clean clone with an empty HOME took 37 minutes (1912 s for the regulator's rows, 303 s for its
three faults), and 36 and 37 minutes (1878 s and 1911 s for the rows, 250 s and 269 s for the
faults) in two more runs once the transistor step ran beside the fits, with the same figures. That is still over the aim: the 38 regulator runs of 6 to 7 minutes each fill
the eight cores for about 32 minutes, and shortening their windows would move the figures that
the locked rows judge.
With the start from any state (EN filter, latch clear, late reference, random power-ups) the
first clean-clone run took 48 minutes and 324 CPU-minutes. With the regulator windows opened once
the loop has settled, the controller bench's cases side by side and the random power-ups a bench
of their own, ``.ci/run`` on a clean clone with an empty HOME took 25 minutes (1241 s for the
regulator's rows), and 32 minutes (1573 s for the rows, 331 s for the five faults) for the
revision after it, which fixed only the model bench, on a machine that ran a controller flow and
loop-model sweeps beside it.

The first clean-clone run of the window change took about 58 minutes. With
load_range cut to 6.8 µs, the window bench's coarse sweep and the shorter psrr
runs at 10 MHz, the next took 50 minutes and 312 CPU-minutes on a machine that
was by then about 1.8 times slower for the same run (a psrr run at 10 MHz, tt,
171 s in the morning and 311 s in the afternoon, with either controller). A second run of the revision that
only updated the documents and the pending list gave the same figures in 56 minutes and 381
CPU-minutes.

The revision with the shorter runs took 48 minutes (2881 s for ``make
check``, 2376 s of it the regulator's rows and about 7 minutes its faults) and
309 CPU-minutes, on a machine about 8 % slower than for the run before it
(load_range at tt: 92 against 85 CPU-seconds per simulated microsecond). Three
attempts at the 39-minute aim are recorded here:

1. The window change's own cuts (load_range from 9.2 to 6.8 µs, the window
   bench's coarse sweep, psrr at 10 MHz from 6.5 to 3.5 µs): 50 and 56
   minutes, 312 and 381 CPU-minutes.
2. This revision's cuts, each checked on its waveforms at tt (and load_range and
   steady at ff_cold) before the run and each window held by an own row to
   open 0.1 µs or more after settling: load_range's levels in 6.0 µs with
   0.3 µs windows (settling margins 0.21 to 0.39 µs), load_step's step at
   2.5 µs in a 4 µs run, psrr at 10 MHz from 1.8 µs (the tone read from 1.4 µs
   and from 2.5 µs differs by 0.03 to 0.38 dB on the previous run's records),
   steady's window from 1.6 µs after EN (the ripple in 0.2 µs slices is at its
   steady size by 1.4 µs after EN at the four corners; a window from 1.1 µs
   read 8.3 mV at tt against 2.9 mV, so it was not kept), start-up to 3 µs,
   the model's transistor step at 2.2 µs in 3 µs, the comparator threshold
   ramp at 0.4 mV a clock (tt threshold −0.20 against −0.30 mV at 0.2 mV a
   clock, within the 0.2 mV that the model fit's note gives for shorter
   ramps) and the window bench's fine sweep at 2 mV a clock. About a tenth of
   the CPU time, which the slower machine took back: 48 minutes.
3. The solver: on the first 1.5 µs of load_range at tt, ``xtrtol`` at 7 gives
   39 % fewer Newton iterations, ``method=trap`` 23 %, and both together 55 %,
   with VOUT within 0.15 mV of the reference run throughout. Neither is used:
   a looser truncation tolerance stopped runs at near-metastable decisions
   (Timestep failures and the cost of a run above), and the workplace's notes
   on the tools say that the kit's MOS models often stop with "timestep too
   small" under anything but gear with reltol at 1e-4. ``abstol`` at 1e-10
   saves 3 %, ``itl4`` and ``trtol`` alone nothing (XSPICE holds trtol at 1).

Where the time goes: about 45 % of the regulator runs' time is the 14
load_range runs, whose ten mismatch samples the locked accuracy row needs;
every regulator run spends 1.6 to 2.2 µs starting up before its first
window; and half of a run's time points fall within 0.5 ns of a clock edge,
where the clock buffer, the three comparators and the switch drivers switch.
The next revision, which added the steady run at the edge of the clock's duty
range and the flow's tighter clock, took 41 minutes (2444 s for ``make check``,
2040 s for the regulator's rows, 359 s for its faults) and 266 CPU-minutes on
the same machine running faster again (load_range at tt: 76 CPU-seconds per
simulated microsecond), with the same figures to the last digit. The aim
stays open.

The window front-end repair aimed at 30 minutes and 200 CPU-minutes on a clean
clone, against 41 and 266. Its first clean-clone run took 49 minutes and 298
CPU-minutes and failed the model rows and one load_range sample (The model
bench's rail sine switched on by its source resistance, and Steps of 1e-18 s
at a near-metastable decision, above). The second took 37 minutes and 267
CPU-minutes (15,936 s user and 95 s system, 2254 s for ``make check``,
1975 s for the regulator's rows, 188 s for its eight faults), and a third,
with only the documents changed, 36 minutes and 259 CPU-minutes with the same
figures. Two more attempts at the aim are recorded here, after the three
above:

4. Trapezoidal integration in the regulator decks and in the comparator
   threshold and window benches (a quarter fewer time points at tt for the
   same figures: steady at ff_cold gave 0.99934 V and 7.1925 mV with either
   method), shorter load_step (3.7 µs, step at 2.2 µs), startup (2.5 µs) and
   quiescent (2.9 µs) runs, each with its window's settled margin printed
   and held: load_range cost 54 instead of 76 CPU-seconds per simulated
   microsecond at tt. What this revision added took most of it back: both
   window comparators in the threshold bench's 24 runs (24 minutes against
   10), load_train (4), the longer load_range (0.1 µs for the slowest
   sample) and the random power-ups' own fault.
5. The divider fault aimed at the divider bench's ratio row instead of the
   model bench at four corners, which had taken 13 of the faults check's
   minutes: faults in 188 s against 359 s.

The figures did not move with the integration method beyond the solver's own
noise. One run in 58 took steps of 1e-18 s at a near-metastable decision, and
none stopped. The rest of the gap to 200 CPU-minutes is in the runs that the
locked rows need: the ten load_range samples alone are 61 CPU-minutes.
