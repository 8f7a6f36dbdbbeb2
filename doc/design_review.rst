Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and who worked concrete cases through it by hand. A
second reading of the plan later added two more cases (R1 and R2). The plan was
fixed for each case below, and each one names the run or test that covers it.
The last column says whether that run exists in the project today.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A fine step that halves on a reversal and doubles after two equal
       decisions climbs back to a whole unit. The half-cycle loop delay puts at
       least one equal decision after every reversal, so at tt and 1 mA the step
       reached a whole unit within 15 cycles and the loop limit-cycled in the
       main array (56 mV at tt, over 100 mV at ff_cold).
     - breaks ripple, start-up and recovery
     - The fine step halves only after a short run, a proportional term P·d is
       added to the applied code, and R equal decisions return the loop to the
       main array. P, R and the entry step come from the loop model.
     - Loop-model sweep (exists). Rows ripple, startup and recovery (exist).
       Controller bench (not built).
   * - DR2
     - A decision at the top of the fraction moved the main register and left
       the fraction alone. Start-up into 0.1 mA at ff_cold emptied the register
       with four dither cells still on, and VOUT settled near 1.16 V.
     - breaks accuracy
     - Every step is saturating arithmetic on the whole code, so a down step
       with the register empty also clears the fraction.
     - Loop-model start-up into 0.1 mA at ff_cold (exists). Row accuracy at
       ff_cold (exists). Controller bench cases at both ends (not built).
   * - DR3
     - At 0.1 mA and ff_cold the output pole is about 26 cycles long, settled
       runs grow to about 15, and the mean sits about 35 mV high.
     - breaks accuracy
     - The proportional term, and clamped decisions do not count toward a run.
     - Loop-model sweep at 0.1 mA and ff_cold (exists). Row accuracy (exists).
   * - DR4
     - The comparator's kickback landed on 1 pF at VREF and on the divider's
       large compensation capacitance at FB, so the two dips differed by 5 to
       9 mV at FB, always in one direction.
     - breaks accuracy_mismatch and startup
     - 10 pF on VREF (ref_filter) and 10 pF on FB (the compensated divider), so
       the kick is common mode.
     - Comparator threshold bench with both real source impedances, rows
       kickback and comparator_threshold at every corner (exist).
   * - DR5
     - The start-up band is 15 mV about 1.00 V itself. The first budget of
       12 mV systematic error plus half the ripple could never enter it.
     - breaks startup
     - Systematic DC error is budgeted at 8 mV at every corner and load.
     - Rows startup and settled_error (exist).
   * - DR6
     - The offset budget used the kit's per-device coefficient for the pair
       and took 1.9σ for the worst of ten samples instead of 2.6σ.
     - removes most margin of accuracy_mismatch
     - Each input device has W·L of 8 µm² or more (4 µm by 2 µm), latch pairs
       are sized, and 2.6σ is allotted to the ten-sample row.
     - Row accuracy_mismatch, ten fixed-seed samples of load_range (exists).
       Comparator offset bench with mismatch samples (not built).
   * - DR7
     - At ff_cold and 0.5 mA the array conductance is about 1.3 mS, so the
       droop after the load step tends to 190 mV with a 140 ns time constant.
     - removes most margin of undershoot
     - The first main-array step must come within 8 cycles of the load step,
       which bounds R, and the R-th equal decision steps a whole unit.
     - Loop-model load step at ff_cold (exists, 11 cycles, see below). Row
       undershoot (exists).
   * - DR8
     - One dither pulse alone is about 6 mV at ff_cold with 180 pF.
     - minor, stretch row
     - None. The 5 mV stretch row is out of reach at ff_cold by construction.
     - Row ripple_stretch (exists, printed only).
   * - R1
     - At ff_cold and 1 mA a 30 mV, 1 MHz rail sine asks the code for about
       10 LSB a cycle. A settled fine step of 1 LSB cannot follow, so either the
       ripple passes untracked or long runs return the loop to whole-unit steps
       at the ripple's rate. The psrr figure reads only the 1 MHz bin, so that
       limit cycle would not show.
     - breaks rejection_1mhz, hides a limit cycle
     - The fine step grows after 6 equal decisions, up to 64 LSB, while two or
       more units are on. A new row bounds the peak VOUT deviation in the psrr
       run at 15 mV. Growth from the fourth decision was tried in the loop model
       and doubled the misses.
     - Row psrr_deviation (exists, unmet). Loop-model psrr cases (exist).
   * - R2
     - The latch output can still move while the controller's step,
       saturation and shift logic evaluate, so some state flops could take one
       decision and others the opposite one, and the code would jump by almost
       a whole unit. Co-simulation cannot show it, and an unconstrained input
       reports positive slack.
     - corrupts the code
     - ``up`` is captured in one flop on the controller clock, and every state
       register updates from that flop half a cycle later. The flow must
       constrain ``up`` for the half-cycle launch plus comparator and latch
       delay. The loop model carries the extra half cycle of latency.
     - Row decision_capture (exists): after synthesis ``up`` loads exactly
       one flop, and a planted second path is reported by the project's test.
       Loop-model sweep with the added latency (exists). Flow input constraint
       and slack rows (not built).

Where the fixes stand
---------------------

The loop-model results (Loop model, Results) are written by
``make loop-model`` from the controller RTL as shipped. With P at three quarters
of the fine step (at least 4 LSB), an entry step of 128 LSB and R = 12, every
steady case at 1 mA stays under 5 mV of ripple and every start-up settles within
1.2 µs. Two figures remain outside the plan's budgets. The first main-array step
after the ff_cold load step comes after 11 cycles rather than 8, although the
undershoot (155 mV in the model) is still inside the 200 mV row. Rail rejection
at 1 MHz is 3 to 9 dB in the model against the 15 dB row, and the peak deviation
in the psrr case is 26 to 87 mV, so R1 is still open. The transistor runs
(signoff run, schematic, four corners) agree: the ff_cold load step gives
165 mV of undershoot and recovers in 0.94 µs, rejection at 1 MHz is 3.5 to
8.5 dB and the peak deviation in the psrr run is 34 to 91 mV.
