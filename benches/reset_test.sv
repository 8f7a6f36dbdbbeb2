// Reset test of the controller: output bits left X or Z once EN has been asserted low
`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD_NS = 20.0;
    localparam int  RESET_CYCLES = 16;
    localparam int  RUN_CYCLES = 4000;

    logic        clk = 1'b0;
    logic        en;
    logic        up = 1'b0;
    logic [31:0] main_on;
    logic [7:0]  dither_on;
    logic        fine;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    controller dut (.clk, .en, .up, .main_on, .dither_on, .fine);

    // Up pattern
    // Runs of 1 to 4 and of 1 to 64 equal decisions alternate at random, so the code
    // reaches fine mode, main mode and both clamps.
    logic [15:0] pattern = 16'hace1;
    int          run_left = 1;

    function automatic logic [15:0] next_pattern(logic [15:0] value);
        return value[0] ? (value >> 1) ^ 16'hb400 : value >> 1;
    endfunction

    always @(negedge clk) begin
        #5;
        run_left--;
        if (run_left == 0) begin
            pattern = next_pattern(pattern);
            run_left = pattern[8] ? 1 + int'(pattern[1:0]) : 1 + int'(pattern[5:0]);
            up = ~up;
        end
    end

    // Samples 1 ns after every edge, from the first edge after EN goes low
    bit sampling = 1'b0;
    int samples = 0;
    int unknown_bits = 0;

    always @(clk) begin
        #1;
        if (sampling) begin
            samples++;
            for (int index = 0; index < 32; index++) unknown_bits += int'($isunknown(main_on[index]));
            for (int index = 0; index < 8; index++) unknown_bits += int'($isunknown(dither_on[index]));
            unknown_bits += int'($isunknown(fine));
        end
    end

    // EN starts unknown so that its fall to 0 is an edge the reset sees
    initial begin
        #5 en = 1'b0;
        @(clk);
        sampling = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        #7 en = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
        #2;
        $display("cycles_checked = %0d", samples / 2);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
