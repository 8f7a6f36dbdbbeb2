// Top-level use of the PAVDO model: start-up at 1 mA, then a step to 2 mA.
`timescale 1ns / 1ps

module pavdo_model_top;

    logic clk = 1'b0, en = 1'b0, fine;
    real  vin = 1.1, load = 1e-3, vout;

    always #10 clk = ~clk;

    pavdo_model #(.CORNER("ss_hot")) regulator (.clk, .en, .vin, .load_current(load), .vout, .fine);

    initial begin
        #200 en = 1'b1;
        #3000 $display("vout_1ma = %.4f fine_1ma = %b", vout, fine);
        load = 2e-3;
        #2000 $display("vout_2ma = %.4f fine_2ma = %b", vout, fine);
        $finish;
    end

endmodule
