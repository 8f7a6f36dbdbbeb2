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
       Row controller_bench (exists): its start-up, clamp and fine-exit cases
       around the real-number model, in Icarus.
   * - DR2
     - A decision at the top of the fraction moved the main register and left
       the fraction alone. Start-up into 0.1 mA at ff_cold emptied the register
       with four dither cells still on, and VOUT settled near 1.16 V.
     - breaks accuracy
     - Every step is saturating arithmetic on the whole code, so a down step
       with the register empty also clears the fraction.
     - Loop-model start-up into 0.1 mA at ff_cold (exists). Row accuracy at
       ff_cold (exists). Row controller_bench (exists): its cases low_end
       (0.1 mA at ff_cold), high_end (2 mA at ss_hot), zero_clamp and
       full_clamp.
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
       Own row comparator_offset, twenty fixed-seed samples of
       comparator_threshold (exists).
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
       Loop-model sweep with the added latency (exists). The flow constrains
       ``up`` as launched by the falling controller clock edge plus the
       comparator and latch delay, and rows setup_slack and hold_slack
       (exist, flow bench) time its capture flop at the slow and fast
       corners.

   * - R3
     - Under the 30 mV, 1 MHz rail sine the loop left fine mode and swung by
       whole units. psrr at ff_cold, schematic: VOUT between 0.91 and 1.08 V,
       91 mV of deviation, against about 45 mV with the code held still. The
       step doubled to 64 LSB where the rail needs about 10 a cycle, and a lead
       of three steps moved the applied code by 384 LSB at every reversal. At
       the slow corners runs passed R = 12.
     - breaks psrr_deviation, hides a limit cycle
     - Fine-step growth is capped at 12 LSB for each unit on (the rail's slope
       in LSB a cycle scales with the units on), the lead at 128 LSB, and R is
       28. Capping the lead alone made the loop limit-cycle (design notes).
     - Loop-model rail cases with the held-code reference (exist, in fine mode
       at every corner). Own row psrr_fine, time outside fine mode under the
       sine (exists), and psrr_deviation (exists).
   * - R4
     - After the load step at ff_cold VOUT undershot by 165 mV and rang to
       1.14 V. With 1.2 units on the step never grew, so the code moved 1 LSB a
       cycle for 11 cycles, then main mode added units to four and fine mode
       re-entered with 128 LSB and a 384 LSB lead.
     - removes margin of undershoot and recovery
     - Growth from one unit on, an entry step of 64 LSB and a main-mode lead of
       64 LSB. The loop model gives 17 mV of overshoot at ff_cold.
     - Loop-model load steps with overshoot (exist). Own row overshoot (exists),
       rows undershoot and recovery (exist).
   * - R5
     - Rejection at 1 MHz is 3.5 to 8.5 dB on transistors against 15 dB.
     - breaks rejection_1mhz
     - None within this architecture. The loop's latency of about 30 ns limits
       even an ideal tracker to 11 to 13 dB (design notes, Rail rejection), so
       the row is listed with three recorded attempts.
     - Row rejection_1mhz (exists, unmet), stretch row rejection_10mhz.
   * - R6
     - clk_ctrl drove only the co-simulation bridge, while the controller hangs
       about 85 flop clock pins on it. Its edges and the delay to the capture
       edge were never bounded, and the real load from VDDA would add about
       18 µA to the analog current.
     - hides a timing and a current budget
     - 300 fF on clk_ctrl in the top level until the flow gives its figure, the
       controller-clock stage on VDDD with a 4 µm by 8 µm last inverter. The
       routed clock net is now 24 fF (flow, clock_pin_ff), and the top level
       and the clock benches carry that figure.
     - Own rows clock_edge and capture_delay at every corner (exist, 0.10 ns
       and 10.06 to 10.13 ns into the routed load), row analog_iq (exists).

   * - R7
     - The fine step can stay above its per-unit cap. A run of exactly five
       decisions neither halves nor doubles it, and a step grown with many
       units on is not cut when units turn off. Loop model, steady from EN:
       152 mV at ff_cold and 0.45 mA (step 64, runs of 5), 83 mV at tt and
       0.54 mA (step 96), 42 mV at ss_cold and 0.36 mA, 32 mV at ss_hot and
       0.2 mA. The sweep's four loads miss it.
     - whole-unit limit cycle between the rows' loads
     - The step also halves at any reversal while it is above its cap. Loop
       model: the four cases give 4.3, 2.3, 1.4 and 1.1 mV and settle at a
       1 LSB step. The same state below the cap is R13.
     - Fixed. Loop-model dense steady cases (exist). Transistors, review_r7 at
       ff_cold (``make review-cases``, extracted cells): 149.8 mV of ripple
       with the previous law, 4.3 mV with this one.
   * - R8
     - At ff_cold with one or two units on, settled runs reach six, the step
       grows and halves again and settles near 6 to 12 LSB. Loop model: 34 mV
       at 0.67 mA steady, 38 mV after a 0.3 to 0.5 mA step.
     - ripple between the rows' loads
     - Growth waits for 9 equal decisions with one unit on and for 7 from two
       units on (was 6). Loop model: 7.1 mV at 0.67 mA and 8.0 mV after the
       step. The ff_cold load step undershoots 141 to 162 mV over 23 step
       instants (86 to 146 before). Blocking growth after a short run was
       tried and dropped (design notes, Growth after a short run).
     - Fixed for its cases, and the general form is R13. Transistors, review_r8
       at ff_cold (0.55 mA arriving from 0.3 mA): 6.6 mV with the previous
       law and 7.1 mV with this one, so the pumping of the model did
       not appear there.
   * - R9
     - With no unit on the step cannot grow, so the rail sine at 0.1 mA makes a
       run of 28 and returns to main mode. Loop model, tt, psrr at 0.1 mA: two
       units switch on at each rail trough, 105 mV of ripple and 81 mV of
       deviation.
     - whole-unit response to the rail at light load
     - With no unit on the step grows after 12 equal decisions, up to 32 LSB.
       Loop model: every corner stays in fine mode at 0.1 mA, 21.4 mV of
       deviation at tt.
     - Fixed at 0.1 mA, and R14 is the rest. Loop-model rail cases at 0.1, 0.5
       and 2 mA (exist). Transistors, review_r9 at tt (psrr at 0.1 mA):
       84.6 mV of deviation and 80 ns in main mode with the previous law,
       18.7 mV and none with this one.
   * - R10
     - A load step of 0.25 mA from light load gets no help for 26 to 29
       cycles. Loop model: 0.1 to 0.35 mA gives 444 mV of undershoot at tt and
       465 mV at ff_cold.
     - breaks the undershoot and recovery figures below 0.5 mA (the rows are
       written for 0.5 to 0.75 mA)
     - R9's growth brings it to 221 mV at tt and 250 mV at ff_cold. Under
       200 mV needs a faster path for a real droop, such as the coarse array
       that later work adds.
     - Open, listed. Loop-model 0.1 to 0.35 mA step (exists).
   * - R11
     - The held-code reference of the rail case depends on the cycle at which
       the code is frozen (44.8 to 61.6 mV at ff_cold for holds 80 ns apart),
       because the snapshot carries that cycle's lead and sigma-delta bit.
     - weakens the R3 check
     - The held case keeps the rail quiet until the hold, holds the code
       without its lead and drives the dither cells through a sigma-delta of
       the bench's own. Over 10 hold instants it moves by at most 1.3 mV at
       1 mA, but by about ±3 mV at 0.1 mA, where the output pole is slow.
     - Fixed at 1 mA, listed for light load. Loop-model held rail cases
       (exist).
   * - R12
     - Wrap-around outside the shipped set: EXIT_RUN of 32 or more, or a step
       parameter of 256 or more, wraps through the casts.
     - minor
     - ``$fatal`` at elaboration for every parameter outside the range of its
       register, and for HALVE_RUN < each growth run <= R. The second review
       found LEAD_QUARTERS unbounded (it overflows at 10,000,000), and it is
       now bounded at 1024.
     - Fixed. tests/test_controller_ranges.py elaborates wrapping sets in
       Icarus, and the loop model stops on them in Verilator.
   * - R13
     - A fine step of 2 to 8 LSB at or below its cap still locks between
       halving (runs of 4 or fewer) and growth (7, or 9 with one unit on),
       because runs of 5 to 6 do neither. Loop model at ff_cold: 17.0 mV at
       0.93 mA from EN (step 4, runs of 5), 17.9 mV at 0.54 mA arriving from
       1.54 mA, 13.1 mV at 0.77 mA. On a 0.01 mA grid 16 cases exceed 10 mV
       against 93 with the previous law, and none exceeds 20 mV against 51.
     - ripple between the rows' loads, 4 % from the ripple row's load
     - None clean yet. Tried in copies: halving after runs of up to 6 (a new
       cycle at step 8), halving after two middle runs in a row (42 mV at
       0.11 mA), one LSB off after a middle run (23 mV at 0.93 mA).
     - Open, listed. Loop-model cases at the loads above (exist). Transistors,
       review_r13 at ff_cold (0.93 mA): 16.8 mV.
   * - R14
     - The rail sine at light load. At ff_cold from 0.1 to 0.5 mA the tracked
       deviation is above the held figure at 19 of 21 loads (68.5 against
       36.1 mV at 0.38 mA), because the 32 LSB cap with no unit on, and its
       96 LSB lead, are far above the 4 LSB a cycle that the rail needs. At
       ss_hot and 0.14 to 0.16 mA one unit's cap of 12 LSB is below the
       18 LSB a cycle that 1.7 units of current need, so runs reach R (43.9
       against 26.4 mV). The previous law stayed in fine mode there.
     - breaks the R3 criterion between the rail loads (the rail row is at
       1 mA)
     - None clean yet. Tried in copies: a cap of 8, 12 or 16 LSB with no unit
       on, and a cap from the units on plus one. Each either left fine mode at
       the slow corners or raised the light-load step's overshoot to 212 mV.
     - Open, listed. Loop-model rail cases at 0.14 and 0.38 mA (exist).
   * - R15
     - Power-up with EN held high. The flops start in any state, and reset came
       only from a falling EN, so the unit count (shown_units) and the main
       array's shift register could disagree, and at a clamp nothing shifted.
       A loop-model copy with random flop states, 40 seeds a case, was still
       wrong at 64 µs: 6 of 40 stuck at 1.24 to 1.29 V with the code at 0
       (ff_cold, 0.1 mA), 6 of 40 stuck at ss_hot and 2 mA (4 of them at 0 V
       with the code full), and 4 of 40 off by 50 to 104 mV at tt and 1 mA.
     - breaks every row after a power-up with EN high
     - The main array shifts the thermometer of the unit count instead of its
       own bits, so the two agree after one update. The code, the step and
       the count are brought into range where they leave the registers. The
       datasheet states the power-up rule (Power-up and sequencing).
     - Controller bench, power-up from random register states in Verilator,
       four corners at 0.1, 1 and 2 mA, 40 seeds each: 478 of 480 within 8 mV
       (window mean, worst 1.48 mV) and 15 mV of ripple from 5 µs. The two
       misses (tt, 0.1 mA, seeds 31 and 35) land in R13's cycle with a 16 LSB
       step and no unit on (29.4 mV) and stay listed (random_start).
   * - R16
     - A reference later than EN. EN gated only the comparator clock and never
       cleared the SR latch, so the controller acted on whatever decision the
       latch held, and the NMOS pair cannot decide with both inputs below about
       0.35 V. At 0.1 mA with VREF at 0 V until 1.2 µs and the latch holding
       up, VOUT reached 1.144 V at tt and 1.245 V at ff_cold with no reference
       at all, and the loop then started in fine mode.
     - breaks sequencing, VOUT up to VIN
     - latch_clear pulls the latch's q (up) to down while EN is low. The
       datasheet states the order of VIN, VREF, CLK and EN.
     - late_reference deck and the latch_clear block bench, on transistors at
       four corners (rows late_reference_off, late_reference_settle and
       latch_clear_delay, held and current).
   * - R17
     - A glitch on EN. EN low reset every register asynchronously with no
       filter. In the loop model a 2 ns low pulse at 2 mA dropped VOUT to
       0.025 to 0.054 V (back within 15 mV 0.5 to 0.69 µs later), and a 20 ns
       pulse at ff_cold and 0.1 mA gave a 1.240 V peak.
     - breaks the output on any EN disturbance
     - EN now passes through the synchroniser, and the registers clear
       synchronously only once two samples in a row were low. The comparator
       clock gate and the latch clear stay direct. A first cut also opened the
       switches at once through a gate on EN, which turned a 2 ns glitch into
       a 20.9 mV dip at 2 mA (design notes), so that gate was dropped.
     - Controller bench: a 2 ns pulse at tt and 2 mA and a 19 ns pulse at
       ff_cold and 0.1 mA keep the code and VOUT within 15 mV; a 41 ns pulse
       clears the registers.
   * - R18
     - The controller bench could not see a limit cycle. Its regulation check
       bounded only the mean and fine mode, around a plant with no threshold
       offset, no decision time and no clock or switch delays. A copy whose
       lead sticks at 128 LSB passed all 62 checks with 30.9 mV of ripple at
       tt and 1 mA, and a step that never halves passed 58 of 62 with 62 to
       81 mV.
     - the logic bench passes faults it exists to catch
     - Every regulation window also bounds the ripple (15 mV, the recovery
       band) and the applied code's swing (below one unit), and the plant
       carries the fitted delays, threshold and decision time of each corner.
       The stuck lead is a second logic fault.
     - Fault controller_lead_stuck: 15 failed checks of 103. A step that never
       halves, run once by hand: 23 failed checks. The shipped RTL: 0.
   * - R19
     - The reset test could not see unknown state. It counted unknown outputs
       only, and Icarus takes an unknown ``if`` as false, so shown_units,
       reversals, last_decision, step or run_length left out of reset gave
       unknown_outputs = 0.
     - the reset test passes faults it exists to catch
     - The test dumps every variable of the controller after the reset has
       acted and counts those that hold an X or Z bit (unknown_state, row
       reset_state). The unit-count logic is four-state, so an unreset count
       shows.
     - tests/test_reset_test.py applies the shown_units slip (unknown_state
       above 0, shown_units listed) and the delta-sigma slip. The shipped RTL:
       0 of 39 variables.
   * - R20
     - A power-up from random states can end in a permanent lock with a
       16 LSB step and no unit on, lead 48 LSB and runs of six each way, which
       neither halve the step (HALVE_RUN 4) nor grow it (EMPTY_GROW_RUN 12).
       At tt and 0.1 mA, 29.4 mV of ripple and 224 LSB of code swing (seeds
       31 and 35 of 40, and 16 of 200 seeds in the reviewer's longer run).
       Normal operation reaches it too: 0.1 mA arriving from 0.15 mA at tt
       gives 29.4 mV in the loop model. With the plant's earlier corner values
       the same case gave 5 mV, so the fitted values expose it.
     - ripple at 0.1 mA, outside the ripple row's load; the window mean
       holds (worst 1.71 mV over 3,040 runs)
     - None yet. It is R13's mechanism outside R13's listed range, and its fix
       belongs to the repair of R13. The misses are a row of their own
       (random_start), listed, and the arrival case is in the loop-model
       sweep.
     - Open, listed. Controller bench (random_start, 2 of 480) and the
       loop-model case at tt, 0.1 mA arriving from 0.15 mA.
   * - R21
     - The fitted corner values changed the loop model as well as the
       controller bench, since both call ``corner_defaults``, while the loop
       model's document still described the earlier typed set (for example
       tt, 0.1 mA ripple 5.06 mV against 2.77 mV, and the tt load step's
       undershoot 87.0 against 97.5 mV).
     - the loop model's record no longer matched its tree
     - The loop-model table was run again on this tree, and the loop-model and
       model documents describe the fitted values. The loop-model figures of
       R7 to R14 above were made with the earlier values.
     - Fixed. ``make loop-model`` (25 misses, listed in the loop-model
       document).
   * - R22
     - The datasheet said that an EN pulse shorter than a period loses at most
       one decision. A 19 ns pulse starting 0.7 ns before CLK falls loses two:
       the first capture reads the cleared latch although the comparator had
       decided up, and the next comparator edge is gated, so the second
       capture reads the cleared latch again (tt, 2 mA, down captured at
       5220.85 and 5240.85 ns). The widths of exactly one and two periods
       depend on the EN flop's aperture.
     - a wrong documented rule; VOUT stayed within the 15 mV band for 19 ns
       pulses at every corner, at 0.1 and 2 mA, over 16 phases
     - The datasheet now says at most two decisions, taken as down, and gives
       the widths as under one period and over two.
     - Controller bench, enable_glitch and enable_period.
   * - R23
     - The benches could not see an enable filter built on the synchroniser's
       first flop. The mutant ``running = en_meta | en_sync`` passed all 103
       checks of the controller bench, and R2's structural check covered
       ``up`` alone.
     - hides a metastability slip of the kind R2 exists for
     - The structural check now also requires EN to load exactly one flop and
       that flop to load exactly one flop and no logic (rows enable_capture,
       enable_logic_loads, enable_sample, enable_sample_logic_loads).
     - Fault enable_unsynchronised (the mutant), caught by
       enable_sample_logic_loads, and tests/test_decision_path.py.
   * - R24
     - In the intended order (VIN, then CLK) the array keeps its power-up
       state until CLK has run four periods with EN low, so VOUT can sit at
       VIN (1.3 V at ff_cold), which the old asynchronous clear prevented. The
       late-reference rule assumed that EN was low while CLK ran, and with EN
       high at power-up and no VREF, a latch that powers up at up raises VOUT
       until FB passes about 0.35 V (VOUT near 0.58 V). The datasheet also
       cited review rows that did not exist yet.
     - documentation, low; VOUT stays at or below VIN
     - The datasheet's sequencing section states each case and cites these
       rows.
     - None needed.
   * - R25
     - The one-bit decision cannot see the size of an error. In load_range of
       the landed macro a 0.1 to 1 mA step over 100 ns took VOUT to 6 to 22 mV
       at every corner and mismatch sample, back within 15 mV only after 0.92
       to 1.33 µs, and a 1 to 2 mA step to 0.54 V at ff_cold. The loop waits
       28 cycles in fine mode before it adds a unit, and then adds two a cycle.
     - breaks any large load step; no row read it, since accuracy reads only
       the window means
     - Two window comparators of the same cell on new divider taps, a coarse
       array of 2, 4 and 8 units with a direct path to its drivers, and window
       events in the law (design notes, Window detection and a coarse array).
       The 0.1 to 2 mA step now falls 347 to 394 mV at the worst of five clock
       phases in the loop model, instead of to 0 V, and recovers within 1 µs.
     - Loop-model full_step cases (``make loop-model``). Rows full_undershoot,
       full_overshoot and full_recovery on load_range at four corners and ten
       mismatch samples. full_undershoot, and full_overshoot at ff_cold, stay
       open (signoff/pending).
   * - R26
     - Start-up into 0.1 mA peaks at 1.284 V at ff_cold, 1.185 V at tt and
       1.09 V at the slow corners (load_range of the landed macro), for the
       same missing size information the other way round.
     - unrated by the specification's rows; the peak stays below VIN
     - None. The windows act only once the loop has settled after EN, since
       the high window's events at the start-up peak made new dips of up to
       230 mV at 2 mA (R33). The analysis of the design notes (Start-up
       overshoot at light load) stands.
     - Rows start_peak_light (load_range) and start_peak_heavy (startup), open
       in signoff/pending.
   * - R27
     - A high event that shed two units left the next low event at half of
       two rounded down to even, zero, which disarmed the low window until the
       loop settled. ff_cold, settled at 1 mA, to 0.25 mA and then to 2 mA
       300 ns later: VOUT at 0 V from 5430 to 5690 ns.
     - breaks the case the windows exist for
     - A halved event never goes below two units for a low event or one unit
       for a high event, and no size disarms a window. Only the budget of two
       events a way bounds them.
     - Loop model, the reviewer's sequences 1 or 2 mA to 0.25 or 0.1 mA and
       back to 2 mA after 200 ns to 2.5 µs: no collapse at the four corners
       once the loop had settled (216 to 453 mV below 1.00 V).
   * - R28
     - A high event kept one eighth of the units, so with seven or fewer on it
       shed every unit, and main mode then went on stepping down. ff_cold, 2 to
       1 mA: VOUT fell to 0.703 V, against 56 mV below 1.00 V without windows.
       With a combined threshold shift of about 43 mV the high window also
       fired at each crest of the rail sine at ff_cold and 2 mA (353 mV).
     - breaks partial releases
     - A high event keeps half the units and leaves the loop in fine mode at
       its entry step.
     - Loop model, releases from 2, 1.5 and 1 mA to 1.5 to 0.1 mA at 25
       instants, four corners: at most 115 mV below 1.00 V. Rail sine at 20
       loads with main offset −15.5 mV and high offset −28 mV at VOUT: fires
       only at ff_cold and 1.7 to 1.9 mA, 105 mV of deviation there.
   * - R29
     - The low tap at 29 of 40 (0.828 V) left 8.5 mV between the row's 0.5 to
       0.75 mA step at ff_cold and the window over 200 step instants, and with
       3σ of main offset the window fired at 36 of them, breaking the 25 mV
       overshoot row.
     - breaks the overshoot row on parts with offset
     - The low tap moved to 30 of 40 (0.800 V), at about 28 mV of the
       full-range undershoot.
     - Loop model, 200 step instants at ff_cold with offsets of 3σ main,
       2σ low window and both, and at tt: no window event, overshoot at most
       24.7 mV.
   * - R30
     - The model's benches read less than the windows do: load_step's
       overshoot counts only after the lowest point, and full_step read neither
       the peak during the step up nor the dip after the release.
     - hides failures like R29
     - The review's sequences, instants and true extremes were run from a
       bench copy for R27 to R29. The transistor load_range reads its extremes
       over the whole interval after each step.
     - Partly: the loop model's own benches still carry the old readings.
   * - R31
     - The full-step table had five clock phases only; at 1 ns spacing the
       undershoot spans 196 to 386 mV, and at tt three phases recovered from
       the release in 2.9 µs by landing in R20's lock at 0.1 mA.
     - low; R20 is listed
     - The transistor step sits at the model's worst phase, 2 ns after a
       rising clock edge.
     - load_range, four corners.
   * - R32
     - The direct path drops for 45 to 100 ps at the capture edge, where the
       comparator resets before the capture flop takes over, and it takes an
       unlatched comparator output to 14 drivers.
     - low; the charge is negligible
     - Fixed with R40: the direct path now takes the window latch's other
       output, which holds across the capture edge.
     - Rows direct_path_capture (0 outputs reached from a rising-edge flop),
       low_window_direct_registers and high_window_direct_registers (0), and
       handover_drop on load_train (R40).
   * - R33
     - Fine mode begins at the first reversal, at the start-up peak, so the
       high window fired during start-up: new dips to 0.844 V (tt, 0.5 mA) and
       0.768 V (ff_cold, 2 mA).
     - medium
     - The windows act only after the loop has first settled (fine step down
       to 16 LSB), so start-up is the previous law's.
     - Loop model start-up cases; rows startup and settled_error.
   * - R34
     - The decision flop captures on the rising edge of clk_ctrl and the
       state loads on its falling edge, so that path has half a period. Its
       setup slack at the slow corner (0.78 ns) was timed against an ideal
       50 % clock, and the datasheet gave no duty range: a 45/55 clock would
       have left about −0.2 ns.
     - breaks the controller's state at the slow corner with a clock that
       the datasheet did not exclude
     - The datasheet gives CLK a duty of 45 to 55 %. The clock buffer moves
       the duty by at most 0.15 % (clock_buffer bench, four corners), and the
       flow times a high phase of 44.5 % (create_clock -waveform), which its
       repair met: 0.14 ns of setup slack at slow, 3.94 ns at fast, 0.12 ns of
       hold, with 2226 cells (2140 at 50 %). The other phase's paths, from the
       comparators to the rising edge, had 5.1 ns at 50 % and are not timed
       at 44.5 %.
     - Rows setup_slack and hold_slack (flow, slow and fast Liberty, 5 %
       derate). Rows function_duty and ripple_duty: steady at ss_hot with CLK
       at 45 %, 1.0012 V and 2.02 mV (signoff sim, drawn cells extracted).
   * - R35
     - route_violations counted the router's DRC errors only. The slow and
       fast corners' slew, capacitance and fanout violators and the router's
       antenna check were not read, so a leftover slew violation would have
       printed 0 and put the slack outside the Liberty tables.
     - a check that could pass what it claims to exclude
     - flow/run.py reads the violator report of each corner between markers
       and requires it empty, and reads the router's last antenna count,
       cross-checked against its report; a missing section fails.
     - Rows flow_violators and flow_antenna (0 and 0 in the flow run with the
       44.5 % clock). tests/test_flow_reports.py feeds run.py a work folder
       with one violator line, one antenna net, a count that its report
       contradicts and each section missing, and each fails.
   * - R36
     - ff at 105 °C and 1.3 V is the worst point of several rows but neither a
       sign-off corner nor a crossing. comparator_decision there gives 6.97 µA
       against the 5.91 µA that the pending list recorded as worst.
     - rows judged away from their worst point
     - The point is a crossing (``make crossings``, ff_hot_1v3) and a corner of
       the loop model, with values fitted by the model bench at that corner.
     - doc/crossings.md and doc/loop_model_table.rst at ff_hot_1v3;
       comparator_current stays open with the 6.97 µA.
   * - R37
     - load_range's 0.1 to 1 mA step over 100 ns, between two measured
       windows, dips 215 to 286 mV and then rises up to 187 mV above the 1 mA
       level at ff_cold, read from the whole waveforms; no row read it.
     - a collapse between measured windows
     - None yet. The rows other_undershoot and other_rebound now read it; it
       has the cause of full_rebound.
     - Rows other_undershoot and other_rebound on load_range, open in
       signoff/pending.
   * - R38
     - The main comparator and both window comparators put a gate on VREF and
       its 10 pF, which the plan sized for one comparator. In steady at ff_cold
       and 1 mA (9 µs, drawn cells extracted) VREF swung 10.2 mV peak to peak
       each cycle, and 3.4 mV with the windows on a node of their own. The
       kickback row read one comparator alone and could not see it: with the
       windows beside it, comparator_threshold gave 1.41 to 1.79 mV of kick at
       the four corners, against the 1 mV row.
     - breaks the kickback row and moves the threshold by 1.0 to 1.6 mV
     - The windows take their reference from window_reference, two of the
       divider's rppd segments in series from VREF onto 8 pF of MIM (80 ns).
       The threshold bench carries both window comparators, clocked, as the
       top level does.
     - Row kickback on comparator_threshold with all three comparators:
       0.16 to 0.20 mV at four corners (CI run, schematic with the drawn cells
       extracted). The ripple at ff_cold did not come back to 4.8 mV
       (design notes, The window front end repaired).
   * - R39
     - Each window could act twice and its budget refilled only once the fine
       step was back at 16 LSB. A step that came before the loop had
       re-settled found no event left. In the loop model 0.1 to 2 mA and back
       every 300 ns took VOUT down by 856 mV at ff_cold and 672 mV at tt, with
       decisions that found their window disarmed.
     - collapse under a train of load steps
     - Both windows re-arm REARM_CYCLES (6) updates after the first event since
       they last armed, whatever follows it, as well as when the loop settles.
       This limits the rate of events rather than their number.
     - Loop model: trains from 0.1 mA at four spacings with and without the
       rail, and bursts of five level pairs both ways at spacings of 50 ns to
       2 µs and five clock phases at five corners, 1,750 runs with no decision
       that finds its window disarmed (doc/loop_model_table.rst). On
       transistors, load_train at ff_cold runs the model's deepest burst
       (0.1 to 2 mA, released and stepped again 200 ns apart): rows
       train_answer (21 ns) and handover_drop.
   * - R40
     - At the controller's rising edge the comparators reset while the capture
       flop took over the direct path, so a low event's coarse cells turned off
       and a high event's shed units came back for the clock insertion delay
       and the flop's clock-to-output delay, over 1 ns in the flow's slow
       report, about 25 mV a nanosecond at ff_cold. The flow hid the path
       behind a multicycle exception.
     - costs tens of millivolts on rows that already fail
     - The direct path takes the window latch's other output, which holds from
       one decision to the next, against the falling-edge flop that holds the
       decision before it. Neither moves at the capture edge. The multicycle
       exception is removed, and the flow times each corner at both ends of
       the duty range (clk_ctrl high for 44.5 and 55.5 % of the period).
     - Rows direct_path_capture, low_window_direct_registers and
       high_window_direct_registers; fault window_direct_capture.patch.
       Flow: setup slack 0.36 ns at slow (2.19 ns at the other duty end), hold
       0.11 ns at fast (CI run). load_train at ff_cold: the drive falls by 0 units
       from a low window's answer to the update that takes it over
       (handover_drop, CI run).
   * - R41
     - The window budgets and ``started`` had no reset. With EN already high
       at power-up they took their power-up values, so the windows could act
       in the first start-up, where R33 showed dips to 0.768 V. random_start
       judged only from 5 µs.
     - breaks start-up from a power-up state
     - Reset leaves both budgets empty. Since no update leaves the main array
       other than the thermometer of its unit count, a mismatch marks a
       power-up state, which holds the windows disarmed and clears their state
       at the first update.
     - Rows random_start_disarmed (0 of 480 power-ups with a window acting
       too early; 48 with the power-up state ignored, fault
       window_power_up_armed.patch) and random_start_dip (136 mV, the law's
       own descent from a power-up state with 26 units on); the controller
       bench's startup case.
   * - R42
     - A load step during start-up, once VOUT had passed 1.00 V but before the
       loop first settled, found both windows disarmed. tt, 0.1 to 2 mA 0.7 µs
       after EN: VOUT stayed below 0.1 V for 340 ns. From 0.4 to 1.9 µs after
       EN, 46 of 270 such steps dipped more than 500 mV, 30 to 0 V, at every
       corner. The previous revision did the same.
     - high; a start-up that collapses
     - The low window arms at its first decision that VOUT is above it, and
       the high window only once the loop has settled, since R33's dips came
       from the high window at the start-up peak.
     - Loop model, steps of three sizes 0.4 to 1.9 µs after EN at five
       corners: no low decision unanswered, deepest 405 mV at ff_hot_1v3
       (doc/loop_model_table.rst, step in start-up).
   * - R43
     - With events restarting the re-arm timer, fast trains still found the
       windows disarmed: 15 of 1,600 runs of a grid of 16 spacings (50 ns to
       2 µs), five level pairs, two phases and the rail, and 46 of 1,440 in a
       grid of 50 to 200 ns, mostly at ff_cold and ff_hot_1v3. Each +8 unit
       low event overshoots into the high window within two or three cycles,
       so a fast train spends the high budget.
     - medium; a high decision unanswered, VOUT above 1.09 V
     - The timer runs from the first event since the windows last armed, and
       later events do not restart it (R39).
     - The reviewer's two grids on the shipped RTL: 0 of 1,600 and 1 of 1,440
       (ff_cold, 130 ns, with the rail, one high decision). With
       REARM_CYCLES at 4 the second grid has none, but the sweep has two
       misses more (train recovery), so 6 stays.
   * - R44
     - The sweep's trains had no starting load, so they ran 0.5 to 2 mA while
       the table called them 0.1 to 2 mA, and only at phase 0 and 100 to
       500 ns. The design notes' 905 and 496 mV for the previous revision
       were 0.5 to 2 mA figures.
     - a table that claims more than it runs
     - The trains start from 0.1 mA, and the burst grid covers the rest
       (R39).
     - doc/loop_model_table.rst.
   * - R45
     - Recovery after a train was printed but not judged. Three trains at tt
       ended in R20's lock, for example 0.1 to 1 mA every 250 ns: a 16 LSB
       step with runs of 6 and 29.3 mV peak to peak for more than 3 µs, where
       the previous revision was back within 15 mV in 0.69 µs.
     - medium; the lock is R20's
     - The sweep judges a train's recovery against 2 µs, except under the
       rail sine, where VOUT stays outside 15 mV for good. The lock itself is
       not fixed.
     - doc/loop_model_table.rst, misses ``recovery`` on trains.
   * - R46
     - The train's collapse criterion compared with the worst of five phases
       of a single step plus 20 mV, but a single step from another state of
       the loop already goes deeper, and a step that follows a release by
       200 ns starts from an emptier array.
     - low; a heuristic that can both miss and flag
     - The reference is the corner's worst single step over every nanosecond
       of the clock period. The transistor train is judged by its answer and
       hand-over instead of its depth.
     - doc/loop_model_table.rst, rows full_step (1 ns phases).
   * - R47
     - At the update that loads a low event, ``low_fast`` falls through
       ``low_before`` while ``add_size`` moves from 8 to 14 and ``kept_units``
       changes. If ``low_before`` is the slower path, ``coarse_on`` can show
       all three cells for a moment.
     - low; a glitch of a few hundred picoseconds on 6 units, about 0.7 pC or
       4 mV on 200 pF at ff_cold, by estimate
     - None. The flow times paths, not glitches. A hazard-free path needs the
       sizes from a register that does not change at that edge.
     - Not covered by a run.
   * - R48
     - The model cleared the window latches when EN fell, but in the circuit
       only ``up`` has a latch_clear, so the window latches keep their last
       decision.
     - low; the budgets are empty after EN low, so no window acts on it
     - The model keeps the latches as the circuit does.
     - controller bench (0 failures), loop-model sweep.
   * - R49
     - The design notes said that every path is timed at both ends of the duty
       range, but no flow result of the other duty end was recorded.
     - low
     - flow/run.py times each corner at both ends and the rows take the
       worst of the four sessions.
     - Rows setup_slack and hold_slack; CI run: slow 0.36 and 2.19 ns, fast
       3.81 and 3.81 ns of setup slack, 0.11 ns of hold at fast.

Where the fixes stand
---------------------

R38 to R41 are the cases of a review of the landed window change. Their fixes
(the windows' own reference node, the direct path on the latches' other
outputs, windows that re-arm at a limited rate, and a window state that starts
disarmed) were reviewed in the loop model before any transistor run, by a
reviewer who had only the specification, the documents and the changed files,
and who ran the loop model, its own copy of the loop bench with an event log,
two grids of load trains and start-up steps, and the controller bench. Its
findings are R42 to R49. That review saw the re-arm timer restarted by every
event; the rate limit of R39 and R43 and the fixes of R42, R44, R45, R46 and
R48 came after it and were checked on the reviewer's own grids and scripts.
It confirmed that no window fires in steady state or under the 100 kHz rail
sine, that no window event comes more than 400 ns after a train, that the
window reference settles 6.9 time constants before the loop first settles at
every corner and load, that the direct path's inputs are only the latches'
other outputs and falling-edge registers, and that EN low clears the budgets.

R25 and R26 are the waveform cases of the landed macro's load_range run. The
window detection and coarse array that answer R25 were reviewed in the loop
model, before any transistor run, by a reviewer who had only the
specification, the documents and the changed files. Its findings are R27 to
R33. It confirmed the thresholds against offset, the unit and coarse currents
at each corner, the analog current with two more comparators (21.0 µA at tt),
that no window fired in steady state in 848 runs with offsets, that each window
decision reaches the state only through its one capture flop, and that the
direct path and the state use the same conditions. The fixes of R27 to R29 and
R33 were then checked on the reviewer's own cases in the loop model. The first
transistor run of the window bench found one more fault, the comparators'
kickback on the bare taps (design notes, Window detection and a coarse array).

R15 to R19 are the cases of a review of the landed macro: its start from any
state and in any order, and logic benches that saw less than they claimed.
Their fixes (the enable filter, the unit count's thermometer, the latch clear,
and the new bounds of the controller bench and the reset test) were then
reviewed before any transistor run by a reviewer who had only the
specification, the documents and the changed files, and who ran the controller
bench, 2,560 more random power-ups and three RTL mutants in Icarus and
Verilator. Its findings are R20 to R24. It confirmed the enable filter's
timing (a 41 ns pulse is sampled low at least twice at any phase, and the
clear time of 50 to 70 ns), the recovery of every state it tried (code above
its maximum, 62 units shown, a zero step, runs above R, and every state of the
three enable flops), and that ``up`` still reaches the state through its one
capture flop.

R3 to R12 were found by a reviewer who had only the specification, the design
documents and the changed RTL and model. Its first report came after the
transistor runs of that law (psrr at 1 MHz and load_step at four corners, with
the comparator, latch and dither cells extracted), which gave 7.1 to 8.6 dB of
rejection, fine mode for the whole rail window at every corner, 22 to 35 mV of
deviation, 55 to 125 mV of undershoot, 5 to 21 mV of overshoot and recovery
within 0.48 µs.

The repairs of R7 to R12 were then made in the loop model and reviewed again,
before any transistor run, by a second reviewer with the same material. It
confirmed R7, R8, R9 and R12 for their cases, R11 at 1 mA, and found R13 and
R14 and the LEAD_QUARTERS bound. The transistor runs of the review cases
(``make review-cases``, extracted cells) came after that review, and the
previous law's figures there come from the same decks with the previous RTL. The law's figures on the rows are those of the CI run in the
README. That run showed a cost that neither review nor the loop model had
found: rail rejection fell to 3.9 to 6.8 dB (design notes, Rail rejection lost
to the longer growth run).
