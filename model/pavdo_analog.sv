// Real-number model of the PAVDO analog blocks: switch array, output node, divider, comparator and latch.
`timescale 1ns / 1ps

module pavdo_analog #(
    parameter real TIME_STEP_NS = 0.05
) (
    input  logic        clk,        // bench clock, comparator fires on its rising edge
    input  logic        en,
    input  logic [31:0] main_on,
    input  logic [7:0]  dither_on,
    output logic        up
);

    // Corner and bench values, set by the testbench before EN rises
    real vin           = 1.2;       // V, at the pins
    real load_current  = 1.0e-3;    // A
    real beta          = 1.6e-3;    // A/V^2, one unit of eight fingers
    real threshold     = 0.40;      // V, PMOS threshold magnitude
    real capacitance   = 200e-12;   // F, decap plus divider
    real divider_res   = 200e3;     // ohm
    real offset        = 0.0;       // V at VOUT, comparator and divider together
    real decision_ns   = 0.5;       // comparator and latch delay

    real vout = 0.0;
    real array_current = 0.0;
    real units_on = 0.0;

    // Unit current in triode
    function automatic real unit_current(real supply, real output_voltage);
        real vds, overdrive;
        vds = supply - output_voltage;
        overdrive = supply - threshold;
        if (vds <= 0.0) return 0.0;
        if (vds > overdrive) vds = overdrive;
        return beta * (overdrive * vds - vds * vds / 2.0);
    endfunction

    function automatic int count_ones(logic [31:0] bits);
        int total = 0;
        for (int i = 0; i < 32; i++) total += int'(bits[i]);
        return total;
    endfunction

    // Output node, forward Euler
    initial begin
        forever begin
            #(TIME_STEP_NS);
            units_on = real'(count_ones(main_on)) + real'(count_ones({24'd0, dither_on})) / 8.0;
            array_current = units_on * unit_current(vin, vout);
            vout += (array_current - load_current - vout / divider_res)
                    * TIME_STEP_NS * 1e-9 / capacitance;
            if (vout < 0.0) vout = 0.0;
        end
    end

    // Comparator with NOR latch: an unresolved decision keeps the last one
    initial up = 1'b0;

    always @(posedge clk) begin
        if (en) begin
            logic decision;
            decision = (vout + offset) < 1.0;
            #(decision_ns) up = decision;
        end
    end

endmodule
