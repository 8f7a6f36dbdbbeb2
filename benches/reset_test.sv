// Reset test of the controller: outputs and variables left X or Z once EN has been asserted low
`timescale 1ns / 1ps

// tools/reset_test.py names a file in its own folder
`ifndef RESET_TEST_VCD
`define RESET_TEST_VCD "reset_test.vcd"
`endif

module reset_test;

    localparam real PERIOD_NS = 20.0;
    localparam int  RESET_CYCLES = 16;
    localparam int  SETTLE_CYCLES = 4;
    localparam int  RUN_CYCLES = 4000;

    logic        clk = 1'b0;
    logic        en;
    logic        up = 1'b0;
    logic        low = 1'b0, high = 1'b0;
    logic [31:0] main_on;
    logic [2:0]  coarse_on;
    logic [7:0]  dither_on;
    logic        fine;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    controller dut (.clk, .en, .up, .low, .high, .low_b(~low), .high_b(~high), .main_on, .coarse_on, .dither_on, .fine);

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
        // Window decisions now and then, one way at a time
        low = pattern[8] & pattern[3] & ~pattern[12];
        high = pattern[8] & pattern[4] & pattern[12];
    end

    // Samples 1 ns after every edge, once the reset has acted
    bit sampling = 1'b0;
    int samples = 0;
    int unknown_bits = 0;

    always @(clk) begin
        #1;
        if (sampling) begin
            samples++;
            for (int index = 0; index < 32; index++) unknown_bits += int'($isunknown(main_on[index]));
            for (int index = 0; index < 8; index++) unknown_bits += int'($isunknown(dither_on[index]));
            for (int index = 0; index < 3; index++) unknown_bits += int'($isunknown(coarse_on[index]));
            unknown_bits += int'($isunknown(fine));
        end
    end

    // EN falls from unknown, as at power-up
    // The synchroniser samples EN low at 10 and 30 ns, running falls at 50 ns and the registers
    // clear at 60 ns. The outputs are sampled and every variable of the controller is dumped from
    // 90 ns on, and any X or Z bit in the dump counts, whether or not it reaches an output.
    initial begin
        #5 en = 1'b0;
        repeat (SETTLE_CYCLES + 1) @(posedge clk);
        sampling = 1'b1;
        $dumpfile(`RESET_TEST_VCD);
        $dumpvars(0, dut);
        repeat (RESET_CYCLES - SETTLE_CYCLES) @(posedge clk);
        #7 en = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
        #2;
        $display("cycles_checked = %0d", samples / 2);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
