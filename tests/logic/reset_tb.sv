`timescale 1ns / 1ps

module reset_tb;

    logic clk, rst_n, start, comp_out;
    logic [4:0] code_in, code_out, trim;
    logic cal_en, comp_clk, done, zero;
    int unknown_outputs = 0;

    cal_engine engine (.*);

    task automatic count_unknown(input string when);
        logic [13:0] outputs;
        outputs = {code_out, trim, cal_en, comp_clk, done, zero};
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index])) begin
                unknown_outputs++;
                $display("unknown output bit %0d %s", index, when);
            end
    endtask

    // every input unknown, then low, then high
    initial begin
        for (int level = 0; level < 3; level++) begin
            logic value;
            value = level == 0 ? 1'bx : level == 1 ? 1'b0 : 1'b1;
            {clk, start, comp_out} = {3{value}};
            code_in = {5{value}};
            rst_n = 1'bx;
            #10 rst_n = 1'b0;
            #10 count_unknown($sformatf("in reset, inputs at %b", value));

            // edges during reset must not disturb it
            repeat (4) begin
                #10 clk = 1'b1;
                #10 clk = 1'b0;
            end
            count_unknown($sformatf("after clock edges in reset, inputs at %b", value));

            #10 rst_n = 1'b1;
            #10 count_unknown($sformatf("after reset, inputs at %b", value));
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
