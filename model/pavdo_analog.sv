// Real-number model of the PAVDO analog part, around the controller RTL.
`timescale 1ns / 1ps

module pavdo_analog #(
    parameter real TIME_STEP_NS = 0.05
) (
    input  logic        clk,        // bench clock at the pin
    input  logic        en,
    input  logic [31:0] main_on,
    input  logic [7:0]  dither_on,
    output logic        clk_ctrl,   // controller clock from the clock buffer
    output logic        up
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

    // Clock buffer, from the bench clock's edges
    real cmp_rise_ns  = 0.0;
    real cmp_fall_ns  = 0.0;
    real ctrl_fall_ns = 0.3;
    real ctrl_rise_ns = 0.3;

    real vout = 0.0;
    real array_current = 0.0;
    real units_on = 0.0;

    // Corner values of the loop model
    // Unit switch fitted to the switch_iv bench (triode, VOUT 0.90 to 1.05 V), decap bench
    // capacitance, the divider's rppd corner and the comparator_decision bench's delay at 1 mV.
    task automatic corner_defaults(input string name, output real supply);
        // if rather than case, since Icarus cannot compare strings in a case
        if (name == "tt") begin
            supply = 1.2; beta = 2.00e-3; threshold = 0.572; capacitance = 200e-12;
            divider_res = 200e3; decision_ns = 2.2;
        end else if (name == "ss_hot") begin
            supply = 1.1; beta = 1.63e-3; threshold = 0.549; capacitance = 220e-12;
            divider_res = 220e3; decision_ns = 3.6;
        end else if (name == "ss_cold") begin
            supply = 1.1; beta = 2.39e-3; threshold = 0.608; capacitance = 220e-12;
            divider_res = 220e3; decision_ns = 2.7;
        end else if (name == "ff_cold") begin
            supply = 1.3; beta = 2.41e-3; threshold = 0.575; capacitance = 180e-12;
            divider_res = 180e3; decision_ns = 1.5;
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
    logic clk_cmp = 1'b0;
    initial clk_ctrl = 1'b1;

    // A zero delay assigns at once, as a plain wire would.
    always @(posedge clk) begin
        if (cmp_rise_ns > 0.0) fork #(cmp_rise_ns) clk_cmp = 1'b1; join_none
        else clk_cmp = 1'b1;
        fork #(ctrl_fall_ns) clk_ctrl = 1'b0; join_none
    end

    always @(negedge clk) begin
        if (cmp_fall_ns > 0.0) fork #(cmp_fall_ns) clk_cmp = 1'b0; join_none
        else clk_cmp = 1'b0;
        fork #(ctrl_rise_ns) clk_ctrl = 1'b1; join_none
    end

    // Switch drivers
    // Each gate follows its control bit after the driver's delay, so one bit's edges keep their order.
    // The 32 units come first, then the 8 dither cells.
    logic [39:0] switch_on;
    logic [39:0] switch_applied = '0;

    assign switch_on = {dither_on, main_on};

    task automatic drive(input int index, input logic level);
        real delay;
        delay = level ? switch_on_ns : switch_off_ns;
        if (delay > 0.0) fork #(delay) switch_applied[index] = level; join_none
        else switch_applied[index] = level;
    endtask

    for (genvar i = 0; i < 40; i++) begin : driver
        always @(switch_on[i]) drive(i, switch_on[i]);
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
            units_on = real'(count_ones(switch_applied[31:0])) + real'(count_ones({24'd0, switch_applied[39:32]})) / cell_ratio;
            array_current = units_on * unit_current(vin, vout);
            vout += (array_current - load_current - vout / divider_res)
                    * TIME_STEP_NS * 1e-9 / capacitance;
            if (vout < 0.0) vout = 0.0;
        end
    end

    // Comparator and NOR latch
    // The decision takes longer the smaller the overdrive on FB. One that has not resolved when
    // the comparator resets leaves the latch holding the last decision.
    int decision_count = 0;
    initial up = 1'b0;

    function automatic real decision_delay(real overdrive);
        real magnitude_v;
        magnitude_v = overdrive < 0.0 ? -overdrive : overdrive;
        if (magnitude_v < 1e-6) magnitude_v = 1e-6;
        if (magnitude_v > 0.1) magnitude_v = 0.1;
        return decision_ns + decision_tau_ns * $ln(1e-3 / magnitude_v);
    endfunction

    task automatic decide();
        real  overdrive, delay;
        logic decision;
        int   this_decision;
        overdrive = feedback_ratio * (trip_v - offset - vout);
        delay = decision_delay(overdrive);
        decision = overdrive > 0.0;
        decision_count++;
        this_decision = decision_count;
        fork
            begin
                #(delay);
                if (clk_cmp && decision_count == this_decision) up = decision;
            end
        join_none
    endtask

    always @(posedge clk_cmp)
        if (en) decide();

endmodule
