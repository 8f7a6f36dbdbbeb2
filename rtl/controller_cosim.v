// Co-simulation wrapper for ngspice's d_cosim. vlnggen reorders ports and its shim drops the bits
// of a port wider than 32, so the inputs are one vector and the outputs two of at most 32 bits.
module controller_cosim (
    input  wire [6:0]  inputs,    // {high_b, low_b, high, low, en, up, clk}
    output wire [11:0] status,    // {fine, coarse_on[2:0], dither_on[7:0]}
    output wire [31:0] switches   // main_on[31:0]
);

    controller dut (
        .clk       (inputs[0]),
        .up        (inputs[1]),
        .en        (inputs[2]),
        .low       (inputs[3]),
        .high      (inputs[4]),
        .low_b     (inputs[5]),
        .high_b    (inputs[6]),
        .main_on   (switches),
        .coarse_on (status[10:8]),
        .dither_on (status[7:0]),
        .fine      (status[11])
    );

endmodule
