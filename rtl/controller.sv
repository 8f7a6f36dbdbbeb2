// Loop controller of the PAVDO digital LDO.
// Each comparator decision steps the code C = 256*n + f, by a whole unit in main mode and by a fine
// step once the main array has settled. The fine step halves after short runs, or whenever it is
// above its cap, and doubles on long ones up to a cap that grows with the units on, since the
// rail's slope in LSB a cycle does too.
// The applied code adds a proportional term of three steps, at most MAX_LEAD, and a run of EXIT_RUN
// equal decisions returns to main mode. n drives a thermometer of unit switches, f[7:5] selects
// dither cells and a first-order sigma-delta on f[4:0] toggles the eighth.
// Every register recovers from any power-up state, and EN low clears them synchronously once the
// clock has seen it low at two edges in a row, so a short glitch on EN never clears the code.
// Two window comparators tell the law when VOUT is far below or far above 1.00 V. A low window
// decision turns coarse cells on at once and the next state update moves their units into the main
// array; a high one turns off half of the main array's units at once and the update removes them.
// A low event leaves the loop in main mode, a high one in fine mode. The windows start disarmed.
// The low one arms once VOUT has first been above it and the high one once the loop has settled,
// and both re-arm a set number of updates after the first event since they last armed, which
// limits the rate of events rather than their number.
module controller #(
    parameter int SETTLE_REVERSALS = 1,    // reversals in main mode before fine mode
    parameter int ENTRY_STEP       = 64,   // fine step on entry, two dither cells
    parameter int PROPORTIONAL     = 4,    // least proportional term, LSB
    parameter int LEAD_QUARTERS    = 12,   // proportional term in quarters of the step
    parameter int MAX_LEAD         = 128,  // largest fine-mode proportional term, LSB
    parameter int MAIN_LEAD        = 64,   // proportional term in main mode, LSB
    parameter int HALVE_RUN        = 4,    // longest run before a reversal that halves the step
    parameter int GROW_RUN         = 7,    // equal decisions before the fine step grows
    parameter int STEP_PER_UNIT    = 12,   // growth cap for each unit on, LSB
    parameter int EMPTY_STEP       = 32,   // growth cap with no unit on, LSB
    parameter int EMPTY_GROW_RUN   = 12,   // equal decisions before growth with no unit on
    parameter int SINGLE_GROW_RUN  = 9,    // equal decisions before growth with one unit on
    parameter int MAX_FINE_STEP    = 192,  // growth cap, below one unit
    parameter int EXIT_RUN         = 28,   // R, equal decisions that return to main mode
    parameter int WINDOW_FIRST     = 8,    // units of the first low window decision, even
    parameter int WINDOW_MAX       = 14,   // largest low window decision, the whole coarse array, even
    parameter int WINDOW_SETTLED   = 16,   // fine step at or below which the window sizes start again
    parameter int KEEP_SHIFT       = 1,    // a first high window decision keeps units_now >> KEEP_SHIFT of the units on
    parameter int WINDOW_EVENTS    = 2,    // window decisions that act, each way, between re-arms
    parameter int REARM_CYCLES     = 6     // updates after the first window event that re-arm both windows
) (
    input  logic        clk,
    input  logic        en,
    input  logic        up,
    input  logic        low,        // latched low window decision: VOUT below the window
    input  logic        high,       // latched high window decision: VOUT above the window
    input  logic        low_b,      // the low window latch's other output, low while it holds a low decision
    input  logic        high_b,     // the high window latch's other output, likewise
    output logic [31:0] main_on,
    output logic [2:0]  coarse_on,  // coarse cells of 2, 4 and 8 units
    output logic [7:0]  dither_on,
    output logic        fine
);

    localparam int UNIT = 256;
    localparam int CODE_MAX = 32 * UNIT + 255;

    // Parameter ranges
    // The step, lead, run and reversal registers are 8, 10, 5 and 2 bits wide, and a set outside
    // these ranges would wrap through the casts below instead of failing.
    if (SETTLE_REVERSALS < 1 || SETTLE_REVERSALS > 3) begin : settle_range
        $fatal(1, "SETTLE_REVERSALS must lie in 1 to 3");
    end
    if (ENTRY_STEP < 1 || ENTRY_STEP > 255 || EMPTY_STEP < 1 || EMPTY_STEP > 255
            || MAX_FINE_STEP < 1 || MAX_FINE_STEP > 255 || STEP_PER_UNIT < 1 || STEP_PER_UNIT > 255) begin : step_range
        $fatal(1, "fine steps and caps must lie in 1 to 255 LSB");
    end
    if (PROPORTIONAL < 0 || LEAD_QUARTERS < 0 || LEAD_QUARTERS > 1024 || MAX_LEAD < PROPORTIONAL || MAX_LEAD > 1023
            || MAIN_LEAD < 0 || MAIN_LEAD > 1023) begin : lead_range
        $fatal(1, "leads must lie in 0 to 1023 LSB, with PROPORTIONAL at most MAX_LEAD and LEAD_QUARTERS at most 1024");
    end
    if (WINDOW_FIRST < 2 || WINDOW_FIRST > WINDOW_MAX || WINDOW_FIRST % 2 != 0 || WINDOW_MAX > 14 || WINDOW_MAX % 2 != 0
            || WINDOW_SETTLED < 1 || WINDOW_SETTLED > 255) begin : window_range
        $fatal(1, "window decisions must be even, with WINDOW_FIRST at most WINDOW_MAX and WINDOW_MAX at most 14");
    end
    // A high event must keep fewer units than it finds and may keep none, and the budget is 2 bits
    if (KEEP_SHIFT < 1 || KEEP_SHIFT > 6 || WINDOW_EVENTS < 1 || WINDOW_EVENTS > 3) begin : event_range
        $fatal(1, "KEEP_SHIFT must lie in 1 to 6 and WINDOW_EVENTS in 1 to 3");
    end
    if (REARM_CYCLES < 2 || REARM_CYCLES > 63) begin : rearm_range
        $fatal(1, "REARM_CYCLES must lie in 2 to 63");
    end
    if (EXIT_RUN < 2 || EXIT_RUN > 31) begin : exit_range
        $fatal(1, "EXIT_RUN must lie in 2 to 31");
    end
    if (HALVE_RUN < 1 || HALVE_RUN >= GROW_RUN || HALVE_RUN >= SINGLE_GROW_RUN || HALVE_RUN >= EMPTY_GROW_RUN
            || GROW_RUN > EXIT_RUN || SINGLE_GROW_RUN > EXIT_RUN || EMPTY_GROW_RUN > EXIT_RUN) begin : run_range
        $fatal(1, "runs must hold HALVE_RUN < each growth run <= EXIT_RUN");
    end

    // Enable synchroniser and filter
    // EN is sampled on the rising edge, and the registers clear synchronously once two samples in
    // a row were low. A low pulse shorter than a period therefore never clears the code. The cost
    // is that the switches open three edges after EN falls, and only while the clock runs.
    logic en_meta, en_sync, en_last;
    logic running;

    always_ff @(posedge clk) begin
        en_meta <= en;
        en_sync <= en_meta;
        en_last <= en_sync;
    end

    assign running = en_sync | en_last;

    // Decision register
    // The latch output is captured by this one flop only, half a cycle after the comparator
    // fires, and the state follows on the falling edge. A late decision then reaches every
    // state flop with one value. The flop has no reset, since a synchronous one would put a
    // gate on up, and the state ignores it until running.
    logic decision;

    always_ff @(posedge clk) decision <= up;

    // Window decisions
    // Each latched window decision is captured by one flop, like the main decision, and only that
    // flop feeds the state. A second flop on the falling edge keeps the decision before it, since
    // only the first of a run of equal window decisions acts: VOUT has not answered an event by the
    // next decision. Until the state update, the direct path below holds the decision on the switch
    // drivers.
    logic low_decision, high_decision;
    logic low_before, high_before;

    always_ff @(posedge clk) begin
        low_decision  <= low;
        high_decision <= high;
    end

    always_ff @(negedge clk) begin
        low_before  <= low_decision;
        high_before <= high_decision;
    end

    // State
    logic [13:0] code;
    logic [5:0]  shown_units;
    logic        last_decision;
    logic        fine_mode;
    logic [1:0]  reversals;
    logic [7:0]  step;
    logic [4:0]  run_length;
    logic [4:0]  delta_sigma;
    logic [31:0] main_held;
    logic [1:0]  low_budget, high_budget;
    logic        after_low, after_high;
    logic [5:0]  last_amount;
    logic [5:0]  event_cycles;
    logic        low_opened;

    // Registers brought into range
    // Only an unreset power-up leaves a code above its maximum, a zero step or more than 32
    // units. The bounds act on the registers, off the path from the decision.
    logic [13:0] code_now;
    logic [7:0]  step_now;
    logic [5:0]  units_now;
    logic [31:0] units_thermometer;

    // Thermometer of a unit count: the lowest count bits set
    function automatic logic [31:0] thermometer(input logic [5:0] count);
        for (int index = 0; index < 32; index++) thermometer[index] = count > 6'(index);
    endfunction

    always_comb begin
        code_now  = (code > 14'(CODE_MAX)) ? 14'(CODE_MAX) : code;
        step_now  = (step == 8'd0) ? 8'd1 : step;
        units_now = (shown_units > 6'd32) ? 6'd32 : shown_units;
        units_thermometer = thermometer(units_now);
    end

    // Mode and step
    logic       reversal, clamped;
    logic       window_low, window_high;
    logic [7:0] next_step;
    logic [4:0] next_run;
    logic       next_fine;
    logic [1:0] next_reversals;
    logic [8:0] step_size;

    assign reversal = decision != last_decision;

    // Growth cap and run
    // With one unit or none on, settled runs are longer because the output pole is slow there, so
    // growth waits for a longer run.
    int step_cap, grow_run;

    always_comb begin
        if (code_now[13:8] == 6'd0) begin
            step_cap = EMPTY_STEP;
            grow_run = EMPTY_GROW_RUN;
        end else begin
            step_cap = (STEP_PER_UNIT * int'(code_now[13:8]) < MAX_FINE_STEP) ? STEP_PER_UNIT * int'(code_now[13:8])
                                                                            : MAX_FINE_STEP;
            grow_run = (code_now[13:8] == 6'd1) ? SINGLE_GROW_RUN : GROW_RUN;
        end
    end

    // Decisions against a clamp count neither as reversals nor toward a run
    assign clamped = decision ? (code_now == 14'(CODE_MAX)) : (code_now == 14'd0);

    always_comb begin
        next_step      = step_now;
        next_run       = run_length;
        next_fine      = fine_mode;
        next_reversals = reversals;

        if (clamped) begin
            // hold
        end else if (reversal) begin
            next_run = 5'd1;
            if (fine_mode) begin
                // A trend has long runs one way, so only a short run halves the step. A step
                // grown with more units on is cut back once they have turned off.
                if ((run_length <= 5'(HALVE_RUN) || int'(step_now) > step_cap) && step_now > 8'd1)
                    next_step = step_now >> 1;
            end else if (int'(reversals) + 1 >= SETTLE_REVERSALS) begin
                next_fine      = 1'b1;
                next_step      = 8'(ENTRY_STEP);
                next_reversals = 2'd0;
            end else begin
                next_reversals = reversals + 2'd1;
            end
        end else begin
            next_run = (run_length < 5'(EXIT_RUN)) ? run_length + 5'd1 : run_length;
            if (fine_mode && int'(next_run) >= grow_run && int'(step_now) < step_cap)
                next_step = (int'(step_now) * 2 > step_cap) ? 8'(step_cap) : step_now << 1;
            if (fine_mode && next_run >= 5'(EXIT_RUN)) begin
                // Back to main mode; this decision already steps a whole unit
                next_fine      = 1'b0;
                next_reversals = 2'd0;
                next_run       = 5'd0;
            end
        end

        step_size = next_fine ? {1'b0, next_step} : 9'(UNIT);

        // A low event leaves the loop in main mode, to follow a load that may still be rising, and
        // a high event in fine mode at its entry step, so that main mode does not go on removing
        // units that the remaining load may need
        if (window_low || window_high) begin
            next_fine      = window_high;
            next_reversals = 2'd0;
            next_run       = 5'd0;
            next_step      = 8'(ENTRY_STEP);
        end
    end

    // Window events
    // The first of a run of low window decisions adds units, and the first of a run of high ones
    // turns off all but units_now >> KEEP_SHIFT of the units on. An armed window may act
    // WINDOW_EVENTS times: a low decision adds WINDOW_FIRST units the first time and WINDOW_MAX
    // after that. Both windows re-arm once the loop has settled, that is once its fine step has come
    // down to WINDOW_SETTLED, or REARM_CYCLES updates after the first event since the last re-arm,
    // since under a rail sine or a train of load steps the step may stay above WINDOW_SETTLED for
    // good. The timer is not restarted by later events, so steps closer than REARM_CYCLES still
    // find a window armed, and a window can act at most WINDOW_EVENTS times in REARM_CYCLES
    // updates. Reset leaves both budgets empty. The low window arms at its first decision that VOUT
    // is above it, so that a load step during start-up is answered, and the high window only once
    // the loop has first settled, since at the start-up peak it would shed units that the loop
    // still needs. A decision that the array cannot follow, low with every unit on or high with
    // none, is no event.
    logic [3:0] add_size;
    logic [5:0] shed_size;
    logic       settled;

    // After an event the other way, a window decision moves half as far as that event did
    logic [5:0] half_last, half_shed;

    assign half_last   = last_amount >> 1;
    assign add_size    = after_high ? ((half_last > 6'd14) ? 4'd14 : (half_last < 6'd2) ? 4'd2 : 4'({half_last[5:1], 1'b0}))
                       : (low_budget == 2'(WINDOW_EVENTS)) ? 4'(WINDOW_FIRST) : 4'(WINDOW_MAX);
    // A shed never exceeds the units on, so that none is shed with none on (a power-up state)
    assign half_shed   = (half_last == 6'd0) ? 6'd1 : half_last;
    assign shed_size   = after_low ? ((half_shed > units_now) ? units_now : half_shed)
                                   : units_now - (units_now >> KEEP_SHIFT);
    logic low_armed, high_armed;
    logic power_up_state;

    // Every update leaves the main array at the thermometer of its unit count, so a mismatch is a
    // power-up state. With EN already high at power-up no clear comes, and the windows, which may
    // have powered up armed, are held disarmed and cleared at the first update instead.
    assign power_up_state = main_held != units_thermometer;
    assign low_armed   = ~power_up_state & (units_now != 6'd32) & (low_budget != 2'd0) & (add_size != 4'd0);
    assign high_armed  = ~power_up_state & (shed_size != 6'd0) & (high_budget != 2'd0);
    assign window_low  = low_decision & ~low_before & ~high_decision & low_armed;
    assign window_high = high_decision & ~high_before & ~low_decision & high_armed;
    assign settled     = next_fine && int'(next_step) <= WINDOW_SETTLED;

    // Re-arm
    logic rearm;

    assign rearm = settled | ((after_low | after_high) & (int'(event_cycles) >= REARM_CYCLES - 1));

    // Saturating step on the whole code
    // A window event moves the code and the thermometer at once by its units.
    logic [13:0] step_code, next_code;
    logic [5:0]  window_units;

    always_comb begin
        if (decision)
            step_code = (int'(code_now) + int'(step_size) > CODE_MAX) ? 14'(CODE_MAX) : code_now + 14'(step_size);
        else
            step_code = (code_now < 14'(step_size)) ? 14'd0 : code_now - 14'(step_size);

        if (window_low) begin
            next_code = (int'(code_now) + int'(add_size) * UNIT > CODE_MAX) ? 14'(CODE_MAX)
                                                                            : code_now + 14'(int'(add_size) * UNIT);
            window_units = (int'(units_now) + int'(add_size) > 32) ? 6'd32 : units_now + 6'(add_size);
        end else if (window_high) begin
            next_code = (int'(code_now) < int'(shed_size) * UNIT) ? 14'd0 : code_now - 14'(int'(shed_size) * UNIT);
            window_units = units_now - shed_size;
        end else begin
            next_code = step_code;
            window_units = units_now;
        end
    end

    // Applied code with the proportional term
    logic [9:0]  lead;
    logic [13:0] applied;
    logic [5:0]  applied_units;
    logic [7:0]  applied_fraction;
    logic [5:0]  sigma_sum;

    always_comb begin
        if (!next_fine)
            lead = 10'(MAIN_LEAD);
        else if (int'(next_step) * LEAD_QUARTERS / 4 > MAX_LEAD)
            lead = 10'(MAX_LEAD);
        else if (int'(next_step) * LEAD_QUARTERS / 4 > PROPORTIONAL)
            lead = 10'(int'(next_step) * LEAD_QUARTERS / 4);
        else
            lead = 10'(PROPORTIONAL);

        if (decision)
            applied = (int'(next_code) + int'(lead) > CODE_MAX) ? 14'(CODE_MAX) : next_code + 14'(lead);
        else
            applied = (int'(next_code) < int'(lead)) ? 14'd0 : next_code - 14'(lead);

        applied_units    = applied[13:8];
        applied_fraction = applied[7:0];
        sigma_sum        = {1'b0, delta_sigma} + {1'b0, applied_fraction[4:0]};
    end

    // Registers, on the falling edge
    always_ff @(negedge clk) begin
        if (!running) begin
            code          <= '0;
            shown_units   <= '0;
            last_decision <= 1'b1;
            fine_mode     <= 1'b0;
            reversals     <= '0;
            step          <= 8'(ENTRY_STEP);
            run_length    <= '0;
            delta_sigma   <= '0;
            low_budget    <= '0;
            high_budget   <= '0;
            after_low     <= 1'b0;
            after_high    <= 1'b0;
            last_amount   <= '0;
            event_cycles  <= '0;
            low_opened    <= 1'b0;
            main_held     <= '0;
            dither_on     <= '0;
        end else begin
            code        <= next_code;
            if (!clamped) last_decision <= decision;
            fine_mode   <= next_fine;
            reversals   <= next_reversals;
            step        <= next_step;
            run_length  <= next_run;
            delta_sigma <= sigma_sum[4:0];
            // An event in the same update as a re-arm keeps its own bookkeeping, and the re-arm
            // follows at the next update without one
            if (power_up_state) begin
                low_budget   <= '0;
                high_budget  <= '0;
                after_low    <= 1'b0;
                after_high   <= 1'b0;
                event_cycles <= '0;
                low_opened   <= 1'b0;
            end else if (window_low || window_high) begin
                if (window_low) low_budget <= low_budget - 2'd1;
                if (window_high) high_budget <= high_budget - 2'd1;
                after_low    <= window_low;
                after_high   <= window_high;
                last_amount  <= window_low ? 6'(add_size) : shed_size;
                event_cycles <= (after_low || after_high) ? event_cycles + 6'd1 : '0;
            end else if (rearm) begin
                low_budget   <= 2'(WINDOW_EVENTS);
                high_budget  <= 2'(WINDOW_EVENTS);
                after_low    <= 1'b0;
                after_high   <= 1'b0;
                event_cycles <= '0;
            end else if (after_low || after_high) begin
                event_cycles <= event_cycles + 6'd1;
            end else if (!low_opened && !low_decision) begin
                low_budget <= 2'(WINDOW_EVENTS);
            end
            if (!power_up_state && !low_decision) low_opened <= 1'b1;
            // Thermometer of the main array, up to two places a cycle
            // It shifts the thermometer of the unit count rather than its own bits, so a
            // power-up state in which the two disagree lasts one update.
            if (window_low || window_high) begin
                main_held <= thermometer(window_units);
                shown_units <= window_units;
            end else if (applied_units >= units_now + 6'd2) begin
                main_held <= {units_thermometer[29:0], 2'b11};
                shown_units <= units_now + 6'd2;
            end else if (applied_units > units_now) begin
                main_held <= {units_thermometer[30:0], 1'b1};
                shown_units <= units_now + 6'd1;
            end else if (applied_units + 6'd2 <= units_now) begin
                main_held <= {2'b00, units_thermometer[31:2]};
                shown_units <= units_now - 6'd2;
            end else if (applied_units < units_now) begin
                main_held <= {1'b0, units_thermometer[31:1]};
                shown_units <= units_now - 6'd1;
            end else begin
                main_held <= units_thermometer;
                shown_units <= units_now;
            end

            dither_on[6:0] <= 7'((8'd1 << applied_fraction[7:5]) - 8'd1);
            dither_on[7]   <= sigma_sum[5];
        end
    end

    // Direct path to the switch drivers
    // A low decision holds the coarse cells of add_size on, and a high one holds the top shed_size
    // units of the main array off. The path takes the window latch's other output, which holds the
    // decision from the comparator's decision to its next one, against the falling-edge flop, which
    // still holds the decision before it. Neither input moves at the capture edge, so the path
    // holds across it. It ends at the falling edge that loads the state, where the flop takes the
    // new decision and the state takes the coarse cells' units into the main array, or removes
    // the shed units. It gates drivers only and never reaches a register, and its sizes and
    // conditions come from registers that change only at that edge.
    logic        low_fast, high_fast;
    logic [31:0] kept_units;

    // shed_size is at most units_now
    assign kept_units = thermometer(units_now - shed_size);

    // The budgets, which EN low clears at the next falling edge, stand for running here, since a
    // rising-edge flop on this path would leave it half a period to the outputs
    assign low_fast  = low_armed & ~low_b & ~low_before;
    assign high_fast = high_armed & ~high_b & ~high_before;
    assign coarse_on = (low_fast & ~high_fast) ? add_size[3:1] : 3'b000;
    assign main_on   = (high_fast & ~low_fast) ? (main_held & kept_units) : main_held;
    assign fine = fine_mode;

endmodule
