// Self-checking controller testbench around the real-number analog model, for Icarus
`timescale 1ns / 1ps

module controller_bench;

    localparam real PERIOD_NS  = 20.0;
    localparam real SAMPLE_NS  = 0.05;
    localparam real TARGET_V   = 1.0;
    localparam real BAND_V     = 0.015;
    localparam real MEAN_V     = 0.008;
    localparam real RIPPLE_V   = 0.015;   // the recovery band; a stuck lead or step cycles at 30 to 80 mV
    localparam int  SWING_LSB  = 256;     // one unit, the cycle that fine mode exists to avoid
    localparam real SETTLE_NS  = 3000.0;
    localparam int  WINDOW_START = 200;   // cycles from the event, 4 us
    localparam int  WINDOW_CYCLES = 100;  // 2 us
    localparam int  CLAMP_REACH = 200;
    localparam int  CLAMP_HOLD = 100;

    logic        clk = 1'b0;
    logic        clk_ctrl;
    logic        en = 1'b0;
    logic        up, plant_up;
    logic        direct = 1'b0;
    logic        direct_up = 1'b0;
    logic [31:0] main_on;
    logic [7:0]  dither_on;
    logic [2:0]  coarse_on;
    logic        fine;
    logic        low, high, low_b, high_b;
    logic        plant_low, plant_high, plant_low_b, plant_high_b;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // With direct set the plant's latches are cut off and the bench drives up itself
    assign up = direct ? direct_up : plant_up;
    logic windows_cut = 1'b0;
    assign {low, high, low_b, high_b} = (direct || windows_cut) ? 4'b0011
                                      : {plant_low, plant_high, plant_low_b, plant_high_b};

    controller dut (.clk(clk_ctrl), .en, .up, .low, .high, .low_b, .high_b, .main_on, .coarse_on, .dither_on, .fine);
    pavdo_analog plant (.clk, .en, .main_on, .dither_on, .coarse_on, .clk_ctrl, .up(plant_up), .low(plant_low),
                        .high(plant_high), .low_b(plant_low_b), .high_b(plant_high_b));

    real supply;

    // Check bookkeeping
    int    failures = 0;
    int    checks = 0;
    string case_name = "reset";

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAILED %s.%s: %s", case_name, name, detail);
        end
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic logic [31:0] thermometer(int count);
        return (count <= 0) ? 32'd0 : 32'hffffffff >> (32 - count);
    endfunction

    function automatic bit is_thermometer(logic [31:0] bits);
        if ($isunknown(bits)) return 1'b0;
        return ((33'(bits) + 33'd1) & 33'(bits)) == 33'd0;
    endfunction

    // Load, band and window, every model step
    real pulse_low_v, pulse_high_v;
    bit  pulse_watch = 1'b0;
    real load_ma = 0.0;
    real leak_ohm = 0.0;
    real last_outside_ns = 0.0;
    real window_sum = 0.0;
    real window_samples = 0.0;
    real window_low = 10.0;
    real window_high = -10.0;
    int  applied_low, applied_high;
    bit  window_fine = 1'b1;
    bit  measuring = 1'b0;

    // Start-up dip: the lowest VOUT from its first rising to 1.00 V until the window. It is read
    // from the fourth update on, as the output invariants are, since the units that a power-up
    // state turns on for the first cycles can lift VOUT through 1.00 V before the start proper.
    bit  start_watch = 1'b0;
    bit  sampling = 1'b0;
    bit  start_below = 1'b0;
    bit  start_reached = 1'b0;
    real start_low = 10.0;

    // Window activity in start-up, for the start cases below
    real   first_settled_ns;
    bit    above_low;
    int    early_coarse, early_sheds, early_events;
    string early_note;

    initial forever begin
        #(SAMPLE_NS);
        // A leak path from the rail into VOUT, a load that no code can hold down
        plant.load_current = load_ma * 1e-3;
        if (leak_ohm > 0.0)
            plant.load_current -= (plant.vin - plant.vout) / leak_ohm;

        if (magnitude(plant.vout - TARGET_V) > BAND_V) last_outside_ns = $realtime;
        if (en === 1'b1 && plant.vout >= plant.low_trip_v + 0.005) above_low = 1'b1;
        if (pulse_watch) begin
            if (plant.vout < pulse_low_v) pulse_low_v = plant.vout;
            if (plant.vout > pulse_high_v) pulse_high_v = plant.vout;
        end
        if (start_watch && sampling && !measuring) begin
            if (plant.vout < TARGET_V) start_below = 1'b1;
            else if (start_below) start_reached = 1'b1;
            if (start_reached && plant.vout < start_low) start_low = plant.vout;
        end
        if (measuring) begin
            window_sum += plant.vout;
            window_samples += 1.0;
            if (plant.vout < window_low) window_low = plant.vout;
            if (plant.vout > window_high) window_high = plant.vout;
            if (fine !== 1'b1) window_fine = 1'b0;
        end
    end

    // Applied code at every update of the window
    always @(negedge clk_ctrl) begin
        #0.5;
        if (measuring) begin
            if (int'(dut.applied) < applied_low) applied_low = int'(dut.applied);
            if (int'(dut.applied) > applied_high) applied_high = int'(dut.applied);
        end
    end

    // Output invariants, 1 ns after every edge of the controller clock
    // Sampling starts at the fourth update. Before it a power-up state can still show, since
    // the registers clear once the synchroniser has seen EN low at three edges. The start-up dip
    // above uses the same flag.
    int    unknown_edges, main_gaps, dither_gaps;
    string unknown_note, main_note, dither_note;

    initial begin
        repeat (4) @(negedge clk_ctrl);
        sampling = 1'b1;
    end

    always @(clk_ctrl) begin
        #1;
        if (sampling) begin
            if ($isunknown(main_on) || $isunknown(dither_on) || $isunknown(fine)) begin
                if (unknown_edges == 0)
                    unknown_note = $sformatf("main_on %b dither_on %b fine %b at %.1f ns",
                                             main_on, dither_on, fine, $realtime);
                unknown_edges++;
            end
            if (!is_thermometer(main_on)) begin
                if (main_gaps == 0) main_note = $sformatf("main_on %b at %.1f ns", main_on, $realtime);
                main_gaps++;
            end
            if (!is_thermometer({25'd0, dither_on[6:0]})) begin
                if (dither_gaps == 0) dither_note = $sformatf("dither_on[6:0] %b at %.1f ns", dither_on[6:0], $realtime);
                dither_gaps++;
            end
        end
    end

    // Sigma-delta against the applied fraction
    // Over 32 updates the ones of dither_on[7] times 32 equal the fraction's sum plus the
    // accumulator's change, so a correct modulator stays within one count of the sum over 32.
    int    sigma_updates = 0, sigma_ones = 0, sigma_sum = 0, sigma_windows, sigma_misses;
    string sigma_note;

    // The fraction is read while it is stable, between the capture and the update.
    int next_fraction;

    always @(posedge clk_ctrl) begin
        #1;
        next_fraction = int'(dut.applied_fraction[4:0]);
    end

    always @(negedge clk_ctrl) begin
        int fraction;
        if (!sampling || dut.running !== 1'b1) begin
            sigma_updates = 0;
            sigma_ones = 0;
            sigma_sum = 0;
        end else begin
            fraction = next_fraction;
            #0.5;
            sigma_sum += fraction;
            sigma_ones += int'(dither_on[7]);
            sigma_updates++;
            if (sigma_updates == 32) begin
                sigma_windows++;
                if (32 * sigma_ones - sigma_sum > 32 || sigma_sum - 32 * sigma_ones > 32) begin
                    if (sigma_misses == 0)
                        sigma_note = $sformatf("%0d ones against a fraction sum of %0d in the window ending %.1f ns",
                                               sigma_ones, sigma_sum, $realtime);
                    sigma_misses++;
                end
                sigma_updates = 0;
                sigma_ones = 0;
                sigma_sum = 0;
            end
        end
    end

    // Runs of equal decisions at the state update
    logic decision_seen = 1'b0;
    int   decision_run = 0;

    always @(negedge clk_ctrl) begin
        decision_run = (dut.decision === decision_seen) ? decision_run + 1 : 1;
        decision_seen = dut.decision;
    end

    // Up pattern while the plant is cut off
    logic [15:0] pattern = 16'hace1;

    always @(posedge clk) begin
        #2;
        if (direct) begin
            direct_up = pattern[0];
            pattern = pattern[0] ? (pattern >> 1) ^ 16'hb400 : pattern >> 1;
        end
    end

    // Case frame
    real enable_ns;

    task automatic begin_case(input string name, input string corner, input real load);
        en = 1'b0;
        case_name = name;
        unknown_edges = 0;
        main_gaps = 0;
        dither_gaps = 0;
        sigma_windows = 0;
        sigma_misses = 0;
        direct = 1'b0;
        leak_ohm = 0.0;
        load_ma = load;
        plant.corner_defaults(corner, supply);
        plant.vin = supply;
        repeat (10) @(posedge clk);
        plant.vout = 0.0;
        @(negedge clk);
        en = 1'b1;
        enable_ns = $realtime;
    endtask

    task automatic end_case();
        check("unknown", unknown_edges == 0, $sformatf("%0d edges with X or Z, first %s", unknown_edges, unknown_note));
        check("main_thermometer", main_gaps == 0, $sformatf("%0d edges, first %s", main_gaps, main_note));
        check("dither_thermometer", dither_gaps == 0, $sformatf("%0d edges, first %s", dither_gaps, dither_note));
        check("sigma_delta", sigma_windows > 0 && sigma_misses == 0,
              $sformatf("%0d of %0d windows missed, first %s", sigma_misses, sigma_windows, sigma_note));
    endtask

    // Mean, ripple, fine mode and applied code swing over a window that opens some cycles from now
    task automatic check_regulation(input int start_cycles);
        real mean_v;
        repeat (start_cycles) @(posedge clk);
        window_sum = 0.0;
        window_samples = 0.0;
        window_low = 10.0;
        window_high = -10.0;
        applied_low = dut.CODE_MAX;
        applied_high = 0;
        window_fine = 1'b1;
        measuring = 1'b1;
        repeat (WINDOW_CYCLES) @(posedge clk);
        measuring = 1'b0;
        mean_v = window_sum / window_samples;
        check("mean", magnitude(mean_v - TARGET_V) <= MEAN_V,
              $sformatf("mean VOUT %.2f mV from 1.00 V, limit %.0f mV", (mean_v - TARGET_V) * 1e3, MEAN_V * 1e3));
        check("ripple", window_high - window_low <= RIPPLE_V,
              $sformatf("VOUT %.2f mV peak to peak, limit %.0f mV", (window_high - window_low) * 1e3, RIPPLE_V * 1e3));
        check("fine", window_fine, "fine mode left in the window");
        check("code_swing", applied_high - applied_low < SWING_LSB,
              $sformatf("applied code swings %0d LSB, limit below %0d", applied_high - applied_low, SWING_LSB));
        $display("window %s: mean %.2f mV, ripple %.2f mV, code swing %0d LSB", case_name, (mean_v - TARGET_V) * 1e3,
                 (window_high - window_low) * 1e3, applied_high - applied_low);
    endtask

    // Code driven to a clamp and held there
    task automatic check_clamp(input int clamp_code, input logic [31:0] main_held, input logic [6:0] dither_held);
        int reached = -1, moved = 0;
        string note;
        for (int cycle = 1; cycle <= CLAMP_REACH && reached < 0; cycle++) begin
            @(negedge clk_ctrl);
            #0.5;
            if (dut.code === 14'(clamp_code)) reached = cycle;
        end
        check("reaches", reached > 0, $sformatf("code %0d after %0d cycles, clamp %0d", dut.code, CLAMP_REACH, clamp_code));

        for (int cycle = 1; cycle <= CLAMP_HOLD; cycle++) begin
            @(negedge clk_ctrl);
            #0.5;
            if (dut.code !== 14'(clamp_code) || main_on !== main_held || dither_on[6:0] !== dither_held) begin
                if (moved == 0)
                    note = $sformatf("code %0d main_on %h dither_on %b at %.1f ns", dut.code, main_on, dither_on, $realtime);
                moved++;
            end
        end
        check("holds", reached > 0 && moved == 0, $sformatf("%0d of %0d cycles off the clamp, first %s", moved, CLAMP_HOLD, note));
    endtask

    // EN pulses
    // A pulse is placed across the controller clock's rising edge, where the synchroniser
    // samples EN, so that one sample sees it low. The code must survive a pulse shorter than a
    // period and clear after two periods, and VOUT must stay in the 15 mV band through a short one.
    int resets_seen;

    always @(negedge clk_ctrl) if (pulse_watch && dut.running === 1'b0) resets_seen++;

    task automatic run_enable_pulse(input string name, input string corner, input real load, input real width_ns,
                                    input bit clears);
        begin_case(name, corner, load);
        repeat (250) @(posedge clk);
        resets_seen = 0;
        pulse_low_v = 10.0;
        pulse_high_v = -10.0;
        pulse_watch = 1'b1;
        @(posedge clk);
        #(PERIOD_NS / 2.0 - 0.7) en = 1'b0;
        #(width_ns) en = 1'b1;
        repeat (50) @(posedge clk);
        pulse_watch = 1'b0;
        if (clears) begin
            check("clears", resets_seen > 0, $sformatf("a %.0f ns pulse left the registers running", width_ns));
        end else begin
            check("holds", resets_seen == 0, $sformatf("a %.0f ns pulse cleared the registers", width_ns));
            check("band", magnitude(pulse_low_v - TARGET_V) <= BAND_V && magnitude(pulse_high_v - TARGET_V) <= BAND_V,
                  $sformatf("VOUT %.1f to %.1f mV from 1.00 V within 1 us of a %.0f ns pulse, band 15 mV",
                            (pulse_low_v - TARGET_V) * 1e3, (pulse_high_v - TARGET_V) * 1e3, width_ns));
        end
        check_regulation(WINDOW_START);
        end_case();
    endtask

    // Power-up with EN high and every register of the controller and the latch at a seeded
    // random value. Verilator randomises the registers (+verilator+rand+reset+2), and the corner
    // and load come as plusargs, one run a seed.
    localparam int RANDOM_START_CYCLES = 250;  // 5 us

    task automatic run_random_start();
        string corner = "tt";
        real   load = 1.0;
        void'($value$plusargs("corner=%s", corner));
        void'($value$plusargs("load_ma=%f", load));
        case_name = "random_start";
        en = 1'b1;
        load_ma = load;
        plant.corner_defaults(corner, supply);
        plant.vin = supply;
        plant.up = 1'($urandom);
        first_settled_ns = -1.0;
        above_low = 1'b0;
        early_coarse = 0;
        early_events = 0;
        start_watch = 1'b1;
        check_regulation(RANDOM_START_CYCLES);
        start_watch = 1'b0;
        $display("start %s: %0d window events and %0d coarse turn-ons too early", case_name, early_events,
                 early_coarse);
        if (start_reached)
            $display("start %s: dip %.2f mV", case_name, (TARGET_V - start_low) * 1e3);
        else
            $display("start %s: never rose to 1.00 V", case_name);
        end_case();
    endtask

    // Window state from EN
    // VOUT starts at 0 V, so the low window decides low through the first cycles of every start,
    // and the high window may fire at the start-up peak. The low window may act only once VOUT has
    // been above it (5 mV past its trip, against the trip's spread at a decision), and the high one
    // only once the loop has first settled: before that no coarse cell turns on and no update
    // turns off more than the two units that main mode may.

    always @(negedge clk_ctrl) begin
        int units_before;
        units_before = $countones(main_on);
        #0.5;
        if (first_settled_ns < 0.0 && en === 1'b1) begin
            if (units_before - $countones(main_on) > 2) begin
                if (early_sheds == 0) early_note = $sformatf("%0d to %0d units at %.1f ns", units_before,
                                                             $countones(main_on), $realtime);
                early_sheds++;
            end
            if (fine === 1'b1 && int'(dut.step) <= dut.WINDOW_SETTLED) first_settled_ns = $realtime;
        end
    end

    always @(coarse_on) if (!above_low && en === 1'b1 && coarse_on !== 3'b000) early_coarse++;

    // Window events too early, read ahead of each update
    always @(negedge clk_ctrl)
        if (en === 1'b1 && ((!above_low && dut.window_low === 1'b1)
                            || (first_settled_ns < 0.0 && dut.window_high === 1'b1)))
            early_events++;

    // Cases
    task automatic run_startup();
        begin_case("startup", "tt", 2.0);
        first_settled_ns = -1.0;
        above_low = 1'b0;
        early_coarse = 0;
        early_sheds = 0;
        early_events = 0;
        repeat (250) @(posedge clk);
        check("disarmed", first_settled_ns > 0.0 && early_coarse == 0 && early_sheds == 0 && early_events == 0,
              $sformatf("first settled at %.1f ns; %0d coarse turn-ons before VOUT passed the low window, %0d sheds before the settle (first %s) and %0d early events",
                        first_settled_ns, early_coarse, early_sheds, early_note, early_events));
        check("settle", last_outside_ns - enable_ns <= SETTLE_NS,
              $sformatf("VOUT last outside 1.00 V +- 15 mV at %.3f us after EN, limit 3 us",
                        (last_outside_ns - enable_ns) * 1e-3));
        end_case();
    endtask

    task automatic run_code_end(input string name, input string corner, input real load);
        begin_case(name, corner, load);
        check_regulation(WINDOW_START);
        end_case();
    endtask

    task automatic run_zero_clamp();
        begin_case("zero_clamp", "tt", 0.5);
        repeat (150) @(posedge clk);
        load_ma = 0.0;
        leak_ohm = 20e3;
        check_clamp(0, 32'd0, 7'd0);
        leak_ohm = 0.0;
        load_ma = 0.5;
        check_regulation(WINDOW_START);
        end_case();
    endtask

    // Full code carries about 2.7 mA at ss_hot
    task automatic run_full_clamp();
        begin_case("full_clamp", "ss_hot", 2.0);
        repeat (150) @(posedge clk);
        load_ma = 4.0;
        check_clamp(dut.CODE_MAX, 32'hffffffff, 7'h7f);
        load_ma = 2.0;
        check_regulation(WINDOW_START);
        end_case();
    endtask

    task automatic run_enable_drop();
        int    high = 0;
        string note;
        begin_case("enable_drop", "tt", 1.0);
        repeat (150) @(posedge clk);
        #3 en = 1'b0;

        // The synchroniser sees EN low at three rising edges, and the next update clears
        repeat (3) @(posedge clk_ctrl);
        @(negedge clk_ctrl);
        #1;
        for (int sample = 0; sample <= 50; sample++) begin
            if (main_on !== 32'd0 || dither_on !== 8'd0 || fine !== 1'b0 || up !== 1'b0) begin
                if (high == 0)
                    note = $sformatf("main_on %h dither_on %b fine %b up %b at %.1f ns", main_on, dither_on, fine,
                                     up, $realtime);
                high++;
            end
            @(clk_ctrl);
            #1;
        end
        check("outputs_low", high == 0, $sformatf("%0d samples with an output or the latch high, first %s", high, note));
        #7 en = 1'b1;
        check_regulation(WINDOW_START);
        end_case();
    endtask

    task automatic run_fine_exit();
        int    exit_cycle = -1, exit_run = 0, units_before = 0, units_after = 0, moved_cycle = -1;
        logic  was_fine;
        string note;
        begin_case("fine_exit", "tt", 0.5);
        // The window decisions are cut off, so that the run alone ends fine mode
        windows_cut = 1'b1;
        repeat (250) @(posedge clk);
        check("fine_before", fine === 1'b1, "not in fine mode before the step");
        load_ma = 2.0;

        // The first decision to see the step is applied at the third update, so a run of
        // EXIT_RUN must end fine mode by update EXIT_RUN + 2
        for (int cycle = 1; cycle <= dut.EXIT_RUN + 2 && exit_cycle < 0; cycle++) begin
            @(negedge clk_ctrl);
            was_fine = fine;
            units_before = $countones(main_on);
            #0.5;
            if (was_fine === 1'b1 && fine === 1'b0) begin
                exit_cycle = cycle;
                exit_run = decision_run;
            end
        end
        if (exit_cycle > 0)
            note = $sformatf("fine mode left after a run of %0d decisions, EXIT_RUN %0d", exit_run, dut.EXIT_RUN);
        else
            note = $sformatf("fine mode not left within %0d cycles of the step", dut.EXIT_RUN + 2);
        check("exit_run", exit_cycle > 0 && exit_run == dut.EXIT_RUN, note);

        // The exit decision steps a whole unit, so the array grows at once or one cycle later
        for (int cycle = 0; cycle <= 1 && exit_cycle > 0 && moved_cycle < 0; cycle++) begin
            if (cycle > 0) begin
                @(negedge clk_ctrl);
                #0.5;
            end
            units_after = $countones(main_on);
            if (units_after > units_before) moved_cycle = cycle;
            units_before = units_after;
        end
        check("main_moves", moved_cycle >= 0, "main array did not grow within one cycle of the exit");
        windows_cut = 1'b0;
        check_regulation(WINDOW_START);
        end_case();
    endtask

    // A step that takes VOUT below the low window. The coarse cells must come on ahead of the
    // update that leaves fine mode, and that update must take their units into the main array
    // and turn them off.
    task automatic run_window_step(input string name, input string corner, input real from_ma, input real to_ma);
        real   coarse_at = -1.0, update_at = -1.0, coarse_after = 0.0;
        int    units_before = 0, units_after = 0, coarse_units = 0;
        begin_case(name, corner, from_ma);
        repeat (250) @(posedge clk);
        check("fine_before", fine === 1'b1, "not in fine mode before the step");
        load_ma = to_ma;

        fork
            begin
                while (coarse_at < 0.0 && $realtime < enable_ns + 8000.0) begin
                    #0.1;
                    if (coarse_on !== 3'b000) begin
                        coarse_at = $realtime;
                        coarse_units = 2 * int'(coarse_on[0]) + 4 * int'(coarse_on[1]) + 8 * int'(coarse_on[2]);
                    end
                end
            end
            begin
                @(negedge fine);
                update_at = $realtime;
            end
            begin
                #500;
            end
        join_any
        disable fork;
        check("coarse_first", coarse_at > 0.0 && (update_at < 0.0 || coarse_at < update_at),
              $sformatf("coarse cells on at %.1f ns, fine mode left at %.1f ns", coarse_at, update_at));
        check("size", coarse_units == dut.WINDOW_FIRST,
              $sformatf("%0d coarse units on, WINDOW_FIRST %0d", coarse_units, dut.WINDOW_FIRST));

        // The update at the next falling edge takes the units over
        if (coarse_at > 0.0) begin
            @(negedge clk_ctrl);
            units_before = $countones(main_on);
            #1;
            units_after = $countones(main_on);
            coarse_after = real'(coarse_on != 3'b000);
        end
        check("hand_over", units_after - units_before == coarse_units && coarse_after == 0.0,
              $sformatf("main array %0d to %0d units at the update, coarse cells %s after it", units_before,
                        units_after, coarse_after != 0.0 ? "still on" : "off"));
        check_regulation(WINDOW_START);
        end_case();
    endtask

    // A train of full-range steps, faster than the loop settles between them. Each first window
    // decision of a run that the array can follow must find its window armed: a low one turns
    // coarse cells on, and a high one turns main units off, before the update that takes it.
    localparam real TRAIN_NS = 300.0;
    localparam int  TRAIN_STEPS = 12;

    task automatic run_window_train(input string name, input string corner);
        int    starts = 0, unanswered = 0;
        string note;
        begin_case(name, corner, 0.1);
        repeat (250) @(posedge clk);
        pulse_low_v = 10.0;
        pulse_high_v = -10.0;
        pulse_watch = 1'b1;
        fork
            for (int change = 0; change < TRAIN_STEPS; change++) begin
                load_ma = (change % 2 == 0) ? 2.0 : 0.1;
                #(TRAIN_NS);
            end
            forever begin
                bit low_start, high_start;
                int units;
                @(posedge clk_ctrl);
                #1;
                units = $countones(dut.main_held);
                low_start = dut.low_decision && !dut.low_before && !dut.high_decision && units < 32;
                high_start = dut.high_decision && !dut.high_before && !dut.low_decision && units > 0;
                if (low_start || high_start) begin
                    starts++;
                    if ((low_start && coarse_on === 3'b000) || (high_start && $countones(main_on) >= units)) begin
                        // the direct path has acted by now, since the decision was latched half a cycle ago
                        if (unanswered == 0)
                            note = $sformatf("%s decision at %.1f ns with %0d units on", low_start ? "low" : "high",
                                             $realtime, units);
                        unanswered++;
                    end
                end
            end
        join_any
        disable fork;
        pulse_watch = 1'b0;
        check("answered", starts > 0 && unanswered == 0,
              $sformatf("%0d of %0d window decisions found their window disarmed, first %s", unanswered, starts, note));
        $display("train %s: %0d window decisions, VOUT from %.3f to %.3f V", case_name, starts, pulse_low_v, pulse_high_v);
        load_ma = 0.1;
        check_regulation(WINDOW_START);
        end_case();
    endtask

    // The plant is cut off and the applied code forced, so the accumulator sees one fraction
    logic [13:0] forced_code = '0;

    task automatic run_sigma_delta();
        logic [13:0] held [8] = '{14'h0000, {6'd1, 8'd1}, {6'd3, 8'd37}, {6'd8, 8'd77},
                                  {6'd16, 8'd144}, {6'd24, 8'd179}, {6'd31, 8'd219}, {6'd32, 8'd255}};
        int    ones, fraction, mismatches = 0;
        string note;
        begin_case("sigma_delta", "tt", 1.0);
        direct = 1'b1;
        repeat (20) @(posedge clk);
        force dut.applied = forced_code;
        foreach (held[index]) begin
            fraction = int'(held[index][4:0]);
            forced_code = held[index];
            // Up to two units a cycle, so 32 units take 16 cycles
            repeat (20) @(negedge clk_ctrl);
            ones = 0;
            for (int cycle = 0; cycle < 32; cycle++) begin
                @(negedge clk_ctrl);
                #0.5;
                ones += int'(dither_on[7]);
                if (main_on !== thermometer(int'(held[index][13:8]))
                        || dither_on[6:0] !== 7'(thermometer(int'(held[index][7:5])))) begin
                    if (mismatches == 0)
                        note = $sformatf("code %0d gives main_on %h dither_on %b", held[index], main_on, dither_on);
                    mismatches++;
                end
            end
            check($sformatf("duty_%0d", fraction), ones >= fraction - 1 && ones <= fraction + 1,
                  $sformatf("%0d ones of dither_on[7] in 32 cycles at fraction %0d", ones, fraction));
        end
        release dut.applied;
        check("held_outputs", mismatches == 0, $sformatf("%0d cycles off the code, first %s", mismatches, note));
        repeat (40) @(posedge clk);
        end_case();
    endtask

    // Case list
    // +list prints the names, +case=NAME runs one case alone, and no plusarg runs them all.
    string case_names [15] = '{"startup", "low_end", "high_end", "zero_clamp", "full_clamp", "enable_drop",
                                "fine_exit", "sigma_delta", "enable_glitch", "enable_period", "enable_reset",
                                "window_step", "window_step_ss", "window_train", "window_train_ff"};

    task automatic run_case(input string name);
        if (name == "startup")            run_startup();
        else if (name == "low_end")       run_code_end("low_end", "ff_cold", 0.1);
        else if (name == "high_end")      run_code_end("high_end", "ss_hot", 2.0);
        else if (name == "zero_clamp")    run_zero_clamp();
        else if (name == "full_clamp")    run_full_clamp();
        else if (name == "enable_drop")   run_enable_drop();
        else if (name == "fine_exit")     run_fine_exit();
        else if (name == "sigma_delta")   run_sigma_delta();
        else if (name == "enable_glitch") run_enable_pulse("enable_glitch", "tt", 2.0, 2.0, 1'b0);
        else if (name == "enable_period") run_enable_pulse("enable_period", "ff_cold", 0.1, 19.0, 1'b0);
        else if (name == "enable_reset")  run_enable_pulse("enable_reset", "tt", 1.0, 41.0, 1'b1);
        else if (name == "window_step")   run_window_step("window_step", "tt", 0.1, 2.0);
        else if (name == "window_step_ss") run_window_step("window_step_ss", "ss_hot", 0.1, 2.0);
        else if (name == "window_train")  run_window_train("window_train", "tt");
        else if (name == "window_train_ff") run_window_train("window_train_ff", "ff_cold");
        else $fatal(1, "no case %s", name);
    endtask

    initial begin
        string only;
        if ($test$plusargs("list")) begin
            foreach (case_names[index]) $display("case %s", case_names[index]);
            $finish;
        end

        if ($test$plusargs("random_start")) run_random_start();
        else if ($value$plusargs("case=%s", only)) run_case(only);
        else foreach (case_names[index]) run_case(case_names[index]);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
