`timescale 1ns / 1ps

module model_probe;

    logic clk = 1'b0;
    logic [4:0] code = 5'd31;
    logic [4:0] trim = 5'd18;
    logic cal_en = 1'b0;
    logic comp_clk = 1'b0;
    logic comp_out;
    real iin = 1e-6;
    real iout;

    biquad channel (.*);

    // one input sample, then the ringing
    initial begin
        repeat (8) begin
            #1953.125 clk = 1'b1;
            #1953.125 clk = 1'b0;
            iin = 0.0;
            $display("iout = %.9e", iout);
        end
        $finish(0);
    end

endmodule
