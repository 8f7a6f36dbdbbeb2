// Loop model: the controller RTL around the real-number analog model, one case a run.
`timescale 1ns / 1ps

module loop_bench #(
    parameter int SETTLE_REVERSALS = 1,
    parameter int ENTRY_STEP       = 64,
    parameter int PROPORTIONAL     = 4,
    parameter int LEAD_QUARTERS    = 12,
    parameter int MAX_LEAD         = 128,
    parameter int MAIN_LEAD        = 64,
    parameter int HALVE_RUN        = 4,
    parameter int GROW_RUN         = 7,
    parameter int STEP_PER_UNIT    = 12,
    parameter int EMPTY_STEP       = 32,
    parameter int EMPTY_GROW_RUN   = 12,
    parameter int SINGLE_GROW_RUN  = 9,
    parameter int MAX_FINE_STEP    = 192,
    parameter int EXIT_RUN         = 28,
    parameter int WINDOW_FIRST     = 8,
    parameter int WINDOW_MAX       = 14,
    parameter int WINDOW_SETTLED   = 16,
    parameter int KEEP_SHIFT       = 1,
    parameter int WINDOW_EVENTS    = 2,
    parameter int REARM_CYCLES     = 6
);

    localparam real PERIOD_NS = 20.0;
    localparam real SAMPLE_NS = 0.05;
    localparam real ENABLE_NS = 200.0;

    logic        clk = 1'b0;
    logic        clk_ctrl;
    logic        en = 1'b0;
    logic        up;
    logic [31:0] main_on, plant_main;
    logic [7:0]  dither_on, plant_dither;
    logic        fine;
    logic [2:0]  coarse_on;
    logic        low, high, low_b, high_b;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    controller #(.SETTLE_REVERSALS(SETTLE_REVERSALS), .ENTRY_STEP(ENTRY_STEP), .PROPORTIONAL(PROPORTIONAL),
                 .LEAD_QUARTERS(LEAD_QUARTERS), .MAX_LEAD(MAX_LEAD), .MAIN_LEAD(MAIN_LEAD),
                 .HALVE_RUN(HALVE_RUN), .GROW_RUN(GROW_RUN), .STEP_PER_UNIT(STEP_PER_UNIT),
                 .EMPTY_STEP(EMPTY_STEP), .EMPTY_GROW_RUN(EMPTY_GROW_RUN), .SINGLE_GROW_RUN(SINGLE_GROW_RUN), .MAX_FINE_STEP(MAX_FINE_STEP), .EXIT_RUN(EXIT_RUN),
                 .WINDOW_FIRST(WINDOW_FIRST), .WINDOW_MAX(WINDOW_MAX), .WINDOW_SETTLED(WINDOW_SETTLED), .KEEP_SHIFT(KEEP_SHIFT), .WINDOW_EVENTS(WINDOW_EVENTS),
                 .REARM_CYCLES(REARM_CYCLES))
        dut (.clk(clk_ctrl), .en, .up, .low, .high, .low_b, .high_b, .main_on, .coarse_on, .dither_on, .fine);
    pavdo_analog plant (.clk, .en, .main_on(plant_main), .dither_on(plant_dither), .coarse_on(holding ? 3'd0 : coarse_on),
                        .clk_ctrl, .up, .low, .high, .low_b, .high_b);

    // Code held still from the window's start, for the untracked rail response
    // The rail stays quiet until the hold, and the held code carries neither the lead nor the
    // cycle's sigma-delta bit, so the reference does not depend on the cycle it was taken at.
    logic hold = 1'b0;
    logic holding = 1'b0;
    logic [13:0] held_code;
    logic [31:0] held_main;
    logic [7:0]  held_dither;
    logic [5:0]  held_sum = '0;

    always @(negedge clk_ctrl)
        if (holding) held_sum <= {1'b0, held_sum[4:0]} + {1'b0, held_code[4:0]};

    always_comb begin
        held_main = (held_code[13:8] == 6'd0) ? 32'd0 : (32'hffffffff >> (32 - int'(held_code[13:8])));
        held_dither = {held_sum[5], 7'((8'd1 << held_code[7:5]) - 8'd1)};
    end

    assign plant_main   = holding ? held_main : main_on;
    assign plant_dither = holding ? held_dither : dither_on;

    // Case settings
    string corner = "tt";
    string parameter_file;
    string bench = "steady";
    real   load_ma = 1.0;
    real   step_from_ma = 0.5, step_to_ma = 0.75;
    real   arrive_from_ma = -1.0;
    real   load_ohm = 0.0;
    real   fin = 1e6;
    real   ripple_v = 0.030;
    real   supply;
    real   rail_ohm = 0.0;
    real   step_us = 5.0, window_us = 2.0;
    real   low_offset_v = 0.0, high_offset_v = 0.0, low_trip = 0.0, high_trip = 0.0;
    // Full-range steps: up at step_ns + phase_ns, down 3 us later, each with a 1 ns edge
    real   phase_ns = 0.0, up_ma = 2.0, down_ns;
    real   full_min = 10.0, full_max = -10.0, up_last_outside = 0.0, down_last_outside = 0.0;
    real   full_rebound = -10.0, full_redip = 10.0;
    real   start_peak = 0.0;
    // Train: the load toggles between step_from_ma and up_ma every train_ns, train_steps times
    real   train_ns = 300.0, train_end_ns;
    int    train_steps = 8;
    bit    rail_on = 1'b0;
    real   train_min = 10.0, train_max = -10.0, train_last_outside = -1.0;
    int    train_index = -1;
    int    unanswered_low = 0, unanswered_high = 0;
    int    low_fires_before = -1, high_fires_before = 0;
    real   stop_ns, window_start, window_stop, step_ns;
    int    wave_file = 0, wave_every = 20, wave_count = 0;
    string wave_name;

    // Measurements over the window
    real   sum_v = 0.0, sum_vin_cos = 0.0, sum_vin_sin = 0.0, sum_out_cos = 0.0, sum_out_sin = 0.0;
    real   v_min = 10.0, v_max = -10.0;
    real   samples = 0.0, fine_samples = 0.0;
    real   pre_sum = 0.0, pre_samples = 0.0, after_min = 10.0, after_max = -10.0;
    real   after_peak = -10.0, after_dip = 10.0;
    real   last_outside_ns = 0.0;
    real   band_center = 1.0;
    real   peak_v = 0.0;
    int    longest_run = 0, run = 0, main_moves = 0, max_step = 0;
    int    cycles_to_main = -1;
    real   deviation_max = 0.0;
    real   trace_v [$];

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        void'($value$plusargs("corner=%s", corner));
        void'($value$plusargs("bench=%s", bench));
        void'($value$plusargs("load_ma=%f", load_ma));
        void'($value$plusargs("load_ohm=%f", load_ohm));
        void'($value$plusargs("fin=%f", fin));
        void'($value$plusargs("offset=%f", plant.offset));
        void'($value$plusargs("step_from_ma=%f", step_from_ma));
        void'($value$plusargs("step_to_ma=%f", step_to_ma));
        void'($value$plusargs("arrive_from_ma=%f", arrive_from_ma));
        void'($value$plusargs("rail_ohm=%f", rail_ohm));
        void'($value$plusargs("step_us=%f", step_us));
        void'($value$plusargs("window_us=%f", window_us));
        void'($value$plusargs("wave_every=%d", wave_every));
        void'($value$plusargs("low_offset=%f", low_offset_v));
        void'($value$plusargs("high_offset=%f", high_offset_v));
        void'($value$plusargs("low_trip=%f", low_trip));
        void'($value$plusargs("high_trip=%f", high_trip));
        void'($value$plusargs("phase_ns=%f", phase_ns));
        void'($value$plusargs("up_ma=%f", up_ma));
        void'($value$plusargs("train_ns=%f", train_ns));
        void'($value$plusargs("train_steps=%d", train_steps));
        if (train_steps < 1 || train_steps > 64) $fatal(1, "train_steps must lie in 1 to 64");
        // +rail_sine, since $test$plusargs matches a prefix and +rail_ohm would pass for +rail
        rail_on = $test$plusargs("rail_sine");
        if ($value$plusargs("wave=%s", wave_name)) begin
            wave_file = $fopen(wave_name, "w");
            if (wave_file == 0) $fatal(1, "cannot write %s", wave_name);
            $fdisplay(wave_file, "time vin vout");
        end
        hold = $test$plusargs("hold");
        plant.corner_defaults(corner, supply);
        if ($value$plusargs("parameters=%s", parameter_file)) plant.read_parameters(parameter_file, supply);
        plant.vin = supply;
        plant.low_offset = low_offset_v;
        plant.high_offset = high_offset_v;
        if (low_trip > 0.0) plant.low_trip_v = low_trip;
        if (high_trip > 0.0) plant.high_trip_v = high_trip;
        plant.low_ratio = 0.6 / plant.low_trip_v;
        plant.high_ratio = 0.6 / plant.high_trip_v;

        step_ns = step_us * 1e3;
        case (bench)
            "steady":  begin window_start = ENABLE_NS + 4000.0; window_stop = window_start + window_us * 1e3; end
            "startup": begin window_start = ENABLE_NS + 4000.0; window_stop = ENABLE_NS + 5000.0; end
            "load_step": begin window_start = step_ns - 1000.0; window_stop = step_ns + 3000.0;
                               load_ma = step_from_ma; end
            "full_step": begin step_ns = step_ns + phase_ns; down_ns = step_ns + 3000.0;
                               window_start = step_ns - 1000.0; window_stop = down_ns + 3000.0;
                               load_ma = step_from_ma; end
            "train":   begin step_ns = step_ns + phase_ns; train_end_ns = step_ns + train_steps * train_ns;
                               window_start = step_ns - 1000.0; window_stop = train_end_ns + 3000.0;
                               load_ma = step_from_ma; end
            "psrr":    begin window_start = 4000.0; window_stop = 4000.0 + 4.0 * 1e9 / fin *
                                                  $ceil(fin * 1e-6); end
            default:   $fatal(1, "unknown bench %s", bench);
        endcase
        stop_ns = window_stop;
        plant.load_current = load_ma * 1e-3;

        #(ENABLE_NS) en = 1'b1;
    end

    // Sampler
    initial begin
        real t, angle, rail;
        forever begin
            #(SAMPLE_NS);
            t = $realtime;

            // rail at the pins, behind the bench's source resistance
            rail = supply;
            if ((bench == "psrr" || rail_on) && !(hold && t < window_start))
                rail = supply + ripple_v * $sin(2.0 * 3.141592653589793 * fin * t * 1e-9);
            plant.vin = rail - rail_ohm * plant.array_current;
            // A steady case can arrive from another load, to reach another state of the loop
            if (bench == "steady" && arrive_from_ma >= 0.0)
                plant.load_current = 1e-3 * ((t < ENABLE_NS + 1500.0) ? arrive_from_ma : load_ma);
            if (load_ohm > 0.0)
                plant.load_current = plant.vout / load_ohm;
            if (bench == "load_step" && t >= step_ns)
                plant.load_current = 1e-3 * ((t >= step_ns + 1.0) ? step_to_ma
                                     : step_from_ma + (step_to_ma - step_from_ma) * (t - step_ns));

            if (bench == "full_step") begin
                if (t < step_ns) plant.load_current = 1e-3 * step_from_ma;
                else if (t < step_ns + 1.0) plant.load_current = 1e-3 * (step_from_ma + (up_ma - step_from_ma) * (t - step_ns));
                else if (t < down_ns) plant.load_current = 1e-3 * up_ma;
                else if (t < down_ns + 1.0) plant.load_current = 1e-3 * (up_ma + (step_from_ma - up_ma) * (t - down_ns));
                else plant.load_current = 1e-3 * step_from_ma;
                if (t > ENABLE_NS && t < step_ns - 1000.0 && plant.vout > start_peak) start_peak = plant.vout;
                if (t >= window_start && t < step_ns) begin pre_sum += plant.vout; pre_samples += 1.0; end
                // each step's first excursion, and the excursion the other way after it
                if (t >= step_ns && t < down_ns) begin
                    if (plant.vout < full_min) begin
                        full_min = plant.vout;
                        full_rebound = plant.vout;
                    end else if (plant.vout > full_rebound) full_rebound = plant.vout;
                    if (magnitude(plant.vout - 1.0) > 0.015) up_last_outside = t;
                end
                if (t >= down_ns) begin
                    if (plant.vout > full_max) begin
                        full_max = plant.vout;
                        full_redip = plant.vout;
                    end else if (plant.vout < full_redip) full_redip = plant.vout;
                    if (magnitude(plant.vout - 1.0) > 0.015) down_last_outside = t;
                end
            end

            if (bench == "train") begin
                train_index = (t < step_ns) ? -1 : int'($floor((t - step_ns) / train_ns));
                if (train_index >= train_steps) train_index = train_steps;
                if (train_index < 0 || train_index >= train_steps)
                    plant.load_current = 1e-3 * ((train_index >= 0 && train_steps % 2 == 1) ? up_ma : step_from_ma);
                else if (t - step_ns - train_index * train_ns < 1.0)
                    plant.load_current = 1e-3 * ((train_index % 2 == 0)
                        ? step_from_ma + (up_ma - step_from_ma) * (t - step_ns - train_index * train_ns)
                        : up_ma + (step_from_ma - up_ma) * (t - step_ns - train_index * train_ns));
                else
                    plant.load_current = 1e-3 * ((train_index % 2 == 0) ? up_ma : step_from_ma);
                if (train_index >= 0) begin
                    if (plant.vout < train_min) train_min = plant.vout;
                    if (plant.vout > train_max) train_max = plant.vout;
                end
                if (t >= train_end_ns && magnitude(plant.vout - 1.0) > 0.015) train_last_outside = t;
            end

            if (bench == "startup" || bench == "load_step") begin
                if (bench == "load_step" && t < step_ns) begin
                    if (t >= window_start) begin pre_sum += plant.vout; pre_samples += 1.0; end
                end else if (bench == "load_step") begin
                    band_center = pre_sum / pre_samples;
                    // The excursion the other way counts only after the first one: a rise after
                    // the lowest point, and a dip after the highest
                    if (plant.vout < after_min) begin
                        after_min = plant.vout;
                        after_max = plant.vout;
                    end else if (plant.vout > after_max) after_max = plant.vout;
                    if (plant.vout > after_peak) begin
                        after_peak = plant.vout;
                        after_dip = plant.vout;
                    end else if (plant.vout < after_dip) after_dip = plant.vout;
                    if (magnitude(plant.vout - band_center) > 0.015) last_outside_ns = t;
                end else if (t > ENABLE_NS) begin
                    if (magnitude(plant.vout - 1.0) > 0.015) last_outside_ns = t;
                    if (plant.vout > peak_v) peak_v = plant.vout;
                end
            end

            if (hold && !holding && t >= window_start) begin
                held_code = dut.code;
                holding = 1'b1;
            end

            if (t >= window_start && low_fires_before < 0) begin
                low_fires_before = plant.low_fires;
                high_fires_before = plant.high_fires;
            end
            if (t >= window_start && t < window_stop) begin
                samples += 1.0;
                sum_v += plant.vout;
                if (plant.vout < v_min) v_min = plant.vout;
                if (plant.vout > v_max) v_max = plant.vout;
                if (fine) fine_samples += 1.0;
                angle = 2.0 * 3.141592653589793 * fin * t * 1e-9;
                sum_vin_cos += plant.vin * $cos(angle);
                sum_vin_sin += plant.vin * $sin(angle);
                sum_out_cos += plant.vout * $cos(angle);
                sum_out_sin += plant.vout * $sin(angle);
                trace_v.push_back(plant.vout);
                if (wave_file != 0 && wave_count % wave_every == 0)
                    $fdisplay(wave_file, "%.6e %.6e %.6e", t * 1e-9, plant.vin, plant.vout);
                wave_count++;
            end

            if (t >= stop_ns) begin
                report();
                $finish;
            end
        end
    end

    // Decision runs and main-array moves, seen by the controller
    logic [31:0] last_main = '0;
    logic        last_up = 1'b0;

    int trace_file = 0;
    string trace_name;
    initial if ($value$plusargs("trace=%s", trace_name)) trace_file = $fopen(trace_name, "w");

    // Window decisions that found their window disarmed
    // Between the capture and the update, the first of a run of window decisions that the array
    // could follow must find a budget left; one that does not is unanswered.
    always @(posedge clk_ctrl) begin
        #1;
        if (bench == "train" && train_index >= 0) begin
            if (dut.low_decision && !dut.low_before && !dut.high_decision && dut.units_now != 6'd32
                    && dut.low_budget == 2'd0)
                unanswered_low++;
            if (dut.high_decision && !dut.high_before && !dut.low_decision && dut.shed_size != 6'd0
                    && dut.high_budget == 2'd0)
                unanswered_high++;
        end
    end

    always @(negedge clk_ctrl) begin
        #0.01;
        if (trace_file != 0)
            $fdisplay(trace_file, "%.2f %.5f %0d %0d %0d %0d %0d %0d %0d %0d%0d%0d %0d", $realtime, plant.vout, dut.decision,
                      fine, int'(dut.code[13:8]), int'(dut.code[7:0]), int'(dut.step), int'(dut.run_length),
                      int'(dut.low_budget), dut.low_decision, dut.high_budget[0], dut.high_decision, dut.low_armed);
        if ($realtime >= window_start && $realtime < window_stop) begin
            if (dut.decision == last_up) run++;
            else run = 1;
            if (run > longest_run) longest_run = run;
            if (main_on != last_main) main_moves++;
            if (fine && int'(dut.step) > max_step) max_step = int'(dut.step);
        end
        if (bench == "load_step" && $realtime > step_ns && cycles_to_main < 0 && main_on != last_main)
            cycles_to_main = int'(($realtime - step_ns) / PERIOD_NS);
        last_up = dut.decision;
        last_main = main_on;
    end

    task automatic report();
        real mean, vin_tone, out_tone;
        mean = sum_v / samples;
        if (wave_file != 0) $fclose(wave_file);
        foreach (trace_v[i])
            if (magnitude(trace_v[i] - mean) > deviation_max) deviation_max = magnitude(trace_v[i] - mean);
        $display("corner = %s", corner);
        $display("bench = %s", bench);
        $display("vout_v = %.5f", mean);
        $display("vout_error_mv = %.2f", (mean - 1.0) * 1e3);
        $display("ripple_mv = %.2f", (v_max - v_min) * 1e3);
        $display("fine_pct = %.1f", 100.0 * fine_samples / samples);
        $display("longest_run = %0d", longest_run);
        $display("max_fine_step = %0d", max_step);
        $display("main_moves = %0d", main_moves);
        $display("low_fires = %0d", plant.low_fires - low_fires_before);
        $display("high_fires = %0d", plant.high_fires - high_fires_before);
        case (bench)
            "startup": begin
                $display("settle_us = %.3f", (last_outside_ns - ENABLE_NS) * 1e-3);
                $display("peak_mv = %.2f", (peak_v - 1.0) * 1e3);
            end
            "load_step": begin
                // A release's first excursion is its peak, and its undershoot the dip after it
                if (step_to_ma < step_from_ma) begin
                    $display("undershoot_mv = %.2f", (band_center - after_dip) * 1e3);
                    $display("overshoot_mv = %.2f", (after_peak - band_center) * 1e3);
                end else begin
                    $display("undershoot_mv = %.2f", (band_center - after_min) * 1e3);
                    $display("overshoot_mv = %.2f", (after_max - band_center) * 1e3);
                end
                $display("recovery_us = %.3f", (last_outside_ns - step_ns) * 1e-3);
                $display("cycles_to_main = %0d", cycles_to_main);
            end
            "full_step": begin
                $display("start_peak_mv = %.2f", (start_peak - 1.0) * 1e3);
                $display("full_undershoot_mv = %.2f", (1.0 - full_min) * 1e3);
                $display("full_overshoot_mv = %.2f", (full_max - 1.0) * 1e3);
                $display("full_rebound_mv = %.2f", (full_rebound - 1.0) * 1e3);
                $display("full_redip_mv = %.2f", (1.0 - full_redip) * 1e3);
                $display("up_recovery_us = %.3f", (up_last_outside - step_ns) * 1e-3);
                $display("down_recovery_us = %.3f", (down_last_outside - down_ns) * 1e-3);
            end
            "train": begin
                $display("train_undershoot_mv = %.2f", (1.0 - train_min) * 1e3);
                $display("train_overshoot_mv = %.2f", (train_max - 1.0) * 1e3);
                $display("train_recovery_us = %.3f", (train_last_outside < train_end_ns) ? 0.0
                                                     : (train_last_outside - train_end_ns) * 1e-3);
                $display("unanswered = %0d", unanswered_low + unanswered_high);
                $display("unanswered_low = %0d", unanswered_low);
                $display("unanswered_high = %0d", unanswered_high);
            end
            "psrr": begin
                vin_tone = 2.0 * $sqrt(sum_vin_cos ** 2 + sum_vin_sin ** 2) / samples;
                out_tone = 2.0 * $sqrt(sum_out_cos ** 2 + sum_out_sin ** 2) / samples;
                $display("vin_tone_mv = %.3f", vin_tone * 1e3);
                $display("vout_tone_mv = %.3f", out_tone * 1e3);
                $display("rejection_db = %.2f", 20.0 * $log10(vin_tone / out_tone));
                $display("deviation_mv = %.2f", deviation_max * 1e3);
            end
            default: ;
        endcase
    endtask

endmodule
