// PAVDO for a top-level bench: the controller RTL inside the real-number model of the analog part.
// The rail and the load come in as reals and VOUT goes out as one. Parameters are the corner's
// typed-in values, or the fitted ones that the model bench writes (blocks/parameters.txt).
`timescale 1ns / 1ps

module pavdo_model #(
    parameter string CORNER = "tt",
    parameter string PARAMETERS = "",
    parameter real   TIME_STEP_NS = 0.05
) (
    input  logic clk,
    input  logic en,
    input  real  vin,
    input  real  load_current,
    output real  vout,
    output logic fine
);

    logic        clk_ctrl, up, low, high, low_b, high_b;
    logic [31:0] main_on;
    logic [7:0]  dither_on;
    logic [2:0]  coarse_on;
    real         supply;

    controller regulator_control (.clk(clk_ctrl), .en, .up, .low, .high, .low_b, .high_b, .main_on, .coarse_on,
                                  .dither_on, .fine);
    pavdo_analog #(.TIME_STEP_NS(TIME_STEP_NS)) analog (.clk, .en, .main_on, .dither_on, .coarse_on, .clk_ctrl, .up, .low,
                                                       .high, .low_b, .high_b);

    initial begin
        analog.corner_defaults(CORNER, supply);
        if (PARAMETERS != "") analog.read_parameters(PARAMETERS, supply);
    end

    // Ports exchanged once a time step
    always #(TIME_STEP_NS) begin
        analog.vin = vin;
        analog.load_current = load_current;
        vout = analog.vout;
    end

endmodule
