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

The shipped set enters fine mode at the first reversal with a 128 LSB step,
halves only after runs of four or fewer, and applies three quarters of the step
(at least 4 LSB) as the proportional term. With R = 12 the sweep misses only the
rail-rejection cases and the 0.1 mA ripple case at ff_cold.

Two variants were tried and dropped. Halving only after two short runs in a row
gave 17 to 27 misses. Letting the fine step grow from the fourth equal decision,
as one review case suggested, gave 12 misses against 5, because a step that
grows that early meets the half-cycle delay and starts the climb of DR1 again.
Growth now waits for the sixth equal decision.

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

Rejection of the 30 mV, 1 MHz rail sine is the highest risk of the plan and is
not met. In the loop model it is 3 to 9 dB at the four corners against the 15 dB
row, and on transistors 3.5 to 8.5 dB (psrr, signoff run, schematic), 6.4 dB at
tt. Even an ideal tracker that followed the rail with the loop's effective
delay of about 30 ns would give only about 13 dB at tt, so the limit is the
loop's latency, not its step. The dedicated decision flop of review case R2 adds
half a cycle to that latency, and a variant without it was not better in the
model with the same parameters. Fine-step growth (from 6 equal decisions, up to
64 LSB) was added to follow the rail slope, and the peak deviation in the psrr
run is bounded by its own row so that a whole-unit cycle cannot pass unseen.
The 1 MHz row and the deviation row stay on the pending list with their
figures, and the 10 MHz stretch row is listed there as unmet.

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
