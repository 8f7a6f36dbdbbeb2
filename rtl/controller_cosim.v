// Co-simulation wrapper for ngspice's d_cosim. vlnggen reorders ports and its shim drops the bits
// of a port wider than 32, so the inputs are one vector and the outputs two of at most 32 bits.
module controller_cosim (
    input  wire [2:0]  inputs,    // {en, up, clk}
    output wire [8:0]  status,    // {fine, dither_on[7:0]}
    output wire [31:0] switches   // main_on[31:0]
);

    controller dut (
        .clk       (inputs[0]),
        .up        (inputs[1]),
        .en        (inputs[2]),
        .main_on   (switches),
        .dither_on (status[7:0]),
        .fine      (status[8])
    );

endmodule
