// Real-number model of the PAVDO analog part, around the controller RTL.
`timescale 1ns / 1ps

module pavdo_analog #(
    parameter real TIME_STEP_NS = 0.05
) (
    input  logic        clk,        // bench clock at the pin
    input  logic        en,
    input  logic [31:0] main_on,
    input  logic [7:0]  dither_on,
    input  logic [2:0]  coarse_on,  // coarse cells of 2, 4 and 8 units
    output logic        clk_ctrl,   // controller clock from the clock buffer
    output logic        up,
    output logic        low,        // latched window decisions
    output logic        high,
    output logic        low_b,      // the latches' other outputs
    output logic        high_b
);

    // Bench values
    real vin          = 1.2;        // V, rail at the pins
    real load_current = 1.0e-3;     // A
    real offset       = 0.0;        // V, added to VOUT at the comparator

    // Switches
    real beta         = 2.00e-3;    // A/V^2, one unit of eight fingers
    real threshold    = 0.572;      // V, PMOS threshold magnitude
    real cell_ratio   = 8.0;        // unit current over dither cell current
    real switch_on_ns = 0.0;
    real switch_off_ns = 0.0;

    // Output node
    real capacitance  = 200e-12;    // F, decap, divider and array drains
    real divider_res  = 200e3;      // ohm

    // Comparator and latch
    real trip_v       = 1.0;        // V at VOUT, through the divider and reference filter
    real feedback_ratio = 0.6;      // FB over VOUT
    real decision_ns  = 2.2;        // decision at 1 mV on FB
    real decision_tau_ns = 0.0;     // regeneration, per e-fold of FB overdrive

    // Window comparators, the same cell on taps of the divider
    real low_ratio    = 0.75;       // tap over VOUT, 30 of the divider's 40 segments
    real high_ratio   = 0.55;       // 22 of 40
    real low_trip_v   = 0.8;        // V at VOUT below which the low window fires, 0.6 / low_ratio
    real high_trip_v  = 1.0909;     // V at VOUT above which the high window fires, 0.6 / high_ratio
    real low_offset   = 0.0;        // V at VOUT, added to the low threshold

    real high_offset  = 0.0;
    int  low_fires = 0, high_fires = 0;

    // Clock buffer, from the bench clock's edges
    real cmp_rise_ns  = 0.0;
    real cmp_fall_ns  = 0.0;
    real ctrl_fall_ns = 0.3;
    real ctrl_rise_ns = 0.3;

    real vout = 0.0;
    real array_current = 0.0;
    real units_on = 0.0;

    // Corner values of the loop model and the controller bench
    // Fitted by the model bench (make model) to the block benches at each corner, on the
    // schematic with the comparator, latch and dither cell extracted.
    task automatic corner_defaults(input string name, output real supply);
        cell_ratio = 8.0;
        feedback_ratio = 0.6;
        // if rather than case, since Icarus cannot compare strings in a case
        if (name == "tt") begin
            supply = 1.2; beta = 1.824e-3; threshold = 0.525; capacitance = 202.5e-12; divider_res = 198.2e3;
            trip_v = 0.9996; decision_ns = 2.367; decision_tau_ns = 0.188;
            switch_on_ns = 0.165; switch_off_ns = 0.116;
            cmp_rise_ns = 0.166; cmp_fall_ns = 0.188; ctrl_fall_ns = 0.254; ctrl_rise_ns = 0.253;
        end else if (name == "ss_hot") begin
            supply = 1.1; beta = 1.508e-3; threshold = 0.511; capacitance = 222.7e-12; divider_res = 221.3e3;
            trip_v = 0.9998; decision_ns = 3.879; decision_tau_ns = 0.343;
            switch_on_ns = 0.241; switch_off_ns = 0.164;
            cmp_rise_ns = 0.231; cmp_fall_ns = 0.259; ctrl_fall_ns = 0.361; ctrl_rise_ns = 0.359;
        end else if (name == "ss_cold") begin
            supply = 1.1; beta = 2.215e-3; threshold = 0.575; capacitance = 222.6e-12; divider_res = 215.9e3;
            trip_v = 0.9998; decision_ns = 2.879; decision_tau_ns = 0.275;
            switch_on_ns = 0.235; switch_off_ns = 0.149;
            cmp_rise_ns = 0.234; cmp_fall_ns = 0.263; ctrl_fall_ns = 0.367; ctrl_rise_ns = 0.368;
        end else if (name == "ff_cold") begin
            supply = 1.3; beta = 2.176e-3; threshold = 0.516; capacitance = 182.2e-12; divider_res = 176.7e3;
            trip_v = 0.9992; decision_ns = 1.571; decision_tau_ns = 0.112;
            switch_on_ns = 0.126; switch_off_ns = 0.089;
            cmp_rise_ns = 0.126; cmp_fall_ns = 0.140; ctrl_fall_ns = 0.188; ctrl_rise_ns = 0.185;
        end else if (name == "ff_hot_1v3") begin
            // ff at 105 C and 1.3 V, a crossing outside CI, fitted by the model bench under
            // signoff sim benches/crossings.toml model --corner ff_hot_1v3
            supply = 1.3; beta = 1.580e-3; threshold = 0.461; capacitance = 183.9e-12; divider_res = 183.4e3;
            trip_v = 0.9994; decision_ns = 2.452; decision_tau_ns = 0.162;
            switch_on_ns = 0.133; switch_off_ns = 0.094;
            cmp_rise_ns = 0.129; cmp_fall_ns = 0.143; ctrl_fall_ns = 0.198; ctrl_rise_ns = 0.192;
        end else
            $fatal(1, "unknown corner %s", name);
    endtask

    // Fitted values from the block benches, one "name = value" a line
    task automatic read_parameters(input string file_name, output real supply);
        int    file, count;
        string name, line;
        real   value;
        file = $fopen(file_name, "r");
        if (file == 0) $fatal(1, "cannot open %s", file_name);
        count = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0) continue;
            if ($sscanf(line, "%s = %f", name, value) != 2) $fatal(1, "unreadable line in %s: %s", file_name, line);
            count++;
            case (name)
                "supply_v":           supply = value;
                "unit_beta":          beta = value;
                "unit_threshold_v":   threshold = value;
                "cell_ratio":         cell_ratio = value;
                "switch_on_ns":       switch_on_ns = value;
                "switch_off_ns":      switch_off_ns = value;
                "node_capacitance_f": capacitance = value;
                "divider_res_ohm":    divider_res = value;
                "divider_ratio":      feedback_ratio = value;
                "threshold_v":        trip_v = value;
                "decision_t0_ns":     decision_ns = value;
                "decision_tau_ns":    decision_tau_ns = value;
                "cmp_rise_ns":        cmp_rise_ns = value;
                "cmp_fall_ns":        cmp_fall_ns = value;
                "ctrl_fall_ns":       ctrl_fall_ns = value;
                "ctrl_rise_ns":       ctrl_rise_ns = value;
                default: ;
            endcase
        end
        $fclose(file);
        if (count == 0) $fatal(1, "no parameters in %s", file_name);
    endtask

    // Unit current in triode, from the rail through the PMOS at full gate drive
    function automatic real unit_current(real supply, real output_voltage);
        real vds, overdrive;
        vds = supply - output_voltage;
        overdrive = supply - threshold;
        if (vds <= 0.0) return 0.0;
        if (vds > overdrive) vds = overdrive;
        return beta * (overdrive * vds - vds * vds / 2.0);
    endfunction

    // Clock buffer
    // EN gates the comparator clock.
    logic clk_cmp = 1'b0;
    initial clk_ctrl = 1'b1;

    always @(posedge clk) begin
        clk_cmp <= #(cmp_rise_ns) en;
        clk_ctrl <= #(ctrl_fall_ns) 1'b0;
    end

    always @(negedge clk) begin
        clk_cmp <= #(cmp_fall_ns) 1'b0;
        clk_ctrl <= #(ctrl_rise_ns) 1'b1;
    end

    always @(negedge en) clk_cmp = 1'b0;

    // Switch drivers
    // Each gate takes its control bit's value once the driver's delay has passed after a change,
    // so a pulse shorter than that delay leaves the gate where it was, as the driver's own gate
    // charge would. The 32 units come first, then the 8 dither cells and the 3 coarse cells.
    logic [42:0] switch_on;
    logic [42:0] switch_applied = '0;

    assign switch_on = {coarse_on, dither_on, main_on};

    for (genvar i = 0; i < 43; i++) begin : driver
        initial switch_applied[i] = switch_on[i];

        always begin
            @(switch_on[i]);
            #(switch_on[i] ? switch_on_ns : switch_off_ns);
            switch_applied[i] = switch_on[i];
        end
    end

    function automatic int count_ones(logic [31:0] bits);
        int total = 0;
        for (int i = 0; i < 32; i++) total += int'(bits[i] === 1'b1);
        return total;
    endfunction

    // Output node, forward Euler
    initial begin
        forever begin
            #(TIME_STEP_NS);
            units_on = real'(count_ones(switch_applied[31:0])) + real'(count_ones({24'd0, switch_applied[39:32]})) / cell_ratio
                       + 2.0 * real'(switch_applied[40] === 1'b1) + 4.0 * real'(switch_applied[41] === 1'b1)
                       + 8.0 * real'(switch_applied[42] === 1'b1);
            array_current = units_on * unit_current(vin, vout);
            vout += (array_current - load_current - vout / divider_res)
                    * TIME_STEP_NS * 1e-9 / capacitance;
            if (vout < 0.0) vout = 0.0;
        end
    end

    // Comparator and NOR latch
    // The decision takes longer the smaller the overdrive on FB, and always less than half a
    // period. One that has not resolved when the comparator resets leaves the latch holding the
    // last decision. EN low clears the latch.
    initial up = 1'b0;

    function automatic real decision_delay(real overdrive);
        real magnitude_v;
        magnitude_v = overdrive < 0.0 ? -overdrive : overdrive;
        if (magnitude_v < 1e-6) magnitude_v = 1e-6;
        if (magnitude_v > 0.1) magnitude_v = 0.1;
        return decision_ns + decision_tau_ns * $ln(1e-3 / magnitude_v);
    endfunction

    real  overdrive;
    logic decision;

    always @(posedge clk_cmp) begin
        overdrive = feedback_ratio * (trip_v - offset - vout);
        decision = overdrive > 0.0;
        #(decision_delay(overdrive));
        if (clk_cmp && en) up = decision;
    end

    always @(en) if (!en) up = 1'b0;

    // Window comparators and their latches
    // Each compares its tap of VOUT with the reference on the main comparator's clock, and its
    // latch holds the decision on both outputs until the next one.
    initial begin low = 1'b0; high = 1'b0; end

    assign low_b = ~low;
    assign high_b = ~high;

    always @(posedge clk_cmp) begin : low_window
        real window_overdrive;
        logic fired;
        window_overdrive = low_ratio * (low_trip_v + low_offset - vout);
        fired = window_overdrive > 0.0;
        #(decision_delay(window_overdrive));
        if (clk_cmp && en) begin
            low = fired;
            if (fired) low_fires++;
        end
    end

    always @(posedge clk_cmp) begin : high_window
        real window_overdrive;
        logic fired;
        window_overdrive = high_ratio * (vout - high_trip_v - high_offset);
        fired = window_overdrive > 0.0;
        #(decision_delay(window_overdrive));
        if (clk_cmp && en) begin
            high = fired;
            if (fired) high_fires++;
        end
    end

    // The window latches have no clear, as in the circuit, so they hold their last decision while
    // EN is low. The controller's window state, cleared with EN, does not act on it.

endmodule
