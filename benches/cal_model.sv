`timescale 1ns / 1ps

module cal_model;

    localparam real PERIOD = 3906.25;
    localparam real FULL_SCALE = 5e-6;
    localparam int WINDOW = 64;
    localparam int LONGEST = 8192;

    // the output counts as settled once it moves less than this over a window
    localparam real STILL = 1e-12;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [4:0] code_in = 5'd31;
    logic [4:0] code_out, trim;
    logic cal_en, comp_clk, done, comp_out, zero;
    real iin = 0.0;
    real iout;

    cal_engine engine (.*);

    biquad channel (
        .clk, .iin, .code(code_out), .trim, .cal_en, .comp_clk, .comp_out, .iout
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    initial begin
        int periods;
        real previous, trimmed, untrimmed;

        // reset between edges, then the search
        #1 rst_n = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        periods = 0;
        while (done !== 1'b1 && periods < 1000) begin
            @(negedge clk);
            periods++;
        end
        if (done !== 1'b1) $fatal(1, "cal_model: the calibration did not finish in %0d periods", periods);
        if (^trim === 1'bx) $fatal(1, "cal_model: trim is unknown after the calibration");

        // settle at the user code
        previous = iout;
        periods = 0;
        do begin
            previous = iout;
            repeat (WINDOW) @(negedge clk);
            periods += WINDOW;
        end while (!($abs(iout - previous) < STILL) && periods < LONGEST);
        if (!finite(iout)) $fatal(1, "cal_model: the output is not finite");
        if (!($abs(iout - previous) < STILL))
            $fatal(1, "cal_model: the output still moves by %.3g A after %0d periods", iout - previous, periods);

        // the trim DAC adds its current after the loop, so the output at trim 16 is the same state
        trimmed = iout;
        untrimmed = iout - channel.dac[trim] + channel.dac[16];
        $display("offset_pct = %.4f", 100.0 * trimmed / FULL_SCALE);
        $display("offset_before_pct = %.4f", 100.0 * untrimmed / FULL_SCALE);
        $display("seen_pct = %.4f", 100.0 * (trimmed + channel.comp_offset) / FULL_SCALE);
        $display("trim = %0d", trim);
        $display("settled_periods = %0d", periods);
        $finish(0);
    end

endmodule
