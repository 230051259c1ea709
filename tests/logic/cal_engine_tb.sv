`timescale 1ns / 1ps

module cal_engine_tb;

    localparam real PERIOD = 3906.25;
    localparam int FIRST_STROBE = 128 + 64;
    localparam int BITS = 5;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [4:0] code_in = 5'd0;
    logic [4:0] code_out, trim;
    logic cal_en, comp_clk, done, comp_out, zero;
    real iin = 0.0;
    real iout;

    cal_engine engine (.*);

    biquad channel (
        .clk, .iin, .code(code_out), .trim, .cal_en, .comp_clk, .comp_out, .iout
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    // strobes and the forced code during a calibration
    realtime rise_time, first_strobe;
    int strobes;
    bit code_forced;
    real untrimmed;

    // a reset or a start begins a calibration, also one that is running
    always @(negedge rst_n or posedge cal_en) begin
        rise_time = $realtime;
        strobes = 0;
    end

    always @(posedge clk)
        if (start) begin
            rise_time = $realtime;
            strobes = 0;
        end

    always @(posedge comp_clk) begin
        if (strobes == 0) first_strobe = $realtime;
        strobes++;
        untrimmed = iout - channel.dac[trim];
    end

    always @(negedge clk)
        if (cal_en === 1'b1 && code_out !== 5'd31) code_forced = 1'b0;

    // zero for two edges after a reset or a start, checked every period
    int zero_edges = 0;
    int zero_checks = 0;
    int zero_high_checks = 0;
    realtime zero_edge_time;

    always @(negedge rst_n) begin
        zero_edges = 0;
        zero_edge_time = $realtime;
    end

    always @(posedge clk) begin
        zero_edge_time = $realtime;
        if (rst_n === 1'b1) zero_edges = start === 1'b1 ? 0 : zero_edges + 1;
    end

    // a reset can be applied at this same negative edge, so the check waits for it to settle
    always @(negedge clk) begin
        logic expected;
        #1 expected = rst_n !== 1'b1 || zero_edges < 2;
        check(zero === expected, $sformatf("zero %b at edge %0d after a reset or start", zero, zero_edges));
        zero_checks++;
        if (expected) zero_high_checks++;
    end

    always @(zero)
        check($realtime == zero_edge_time, $sformatf("zero changed to %b between clock edges", zero));

    // a sign-only search ends on the highest code at which the output still
    // sinks, so the residual lies within one DAC step below the comparator's
    // threshold, and the next code up would make the output source
    function automatic bit trim_is_best(input int found, input real offset);
        if (found < 31 && untrimmed + channel.dac[found + 1] + offset < 0.0) return 1'b0;
        if (found > 0 && untrimmed + channel.dac[found] + offset >= 0.0) return 1'b0;
        return 1'b1;
    endfunction

    function automatic int best_code();
        int best = 0;
        for (int code = 1; code < 32; code++)
            if ($abs(untrimmed + channel.dac[code]) < $abs(untrimmed + channel.dac[best])) best = code;
        return best;
    endfunction

    task automatic calibrate(input string name, input bit by_reset, input logic [4:0] user_code,
                             input real output_offset, input real comp_offset, input real old_state);
        logic [4:0] held_trim;
        int periods;
        real residual;

        channel.offset_out = output_offset;
        channel.comp_offset = comp_offset;
        code_in = user_code;
        code_forced = 1'b1;

        // run
        @(negedge clk);
        if (old_state != 0.0) begin
            channel.s1 = old_state;
            channel.s2 = old_state;
        end
        if (by_reset) begin
            rst_n = 1'b0;
            #(PERIOD / 8) check(zero === 1'b1, {name, ": zero low during reset"});
            #(PERIOD / 8) rst_n = 1'b1;
        end else begin
            start = 1'b1;
            @(negedge clk) start = 1'b0;
        end
        check(cal_en === 1'b1 && done === 1'b0, {name, ": calibration did not start"});

        periods = 0;
        while (done !== 1'b1 && periods < 1000) begin
            @(negedge clk);
            periods++;
        end
        check(done === 1'b1 && cal_en === 1'b0, {name, ": calibration did not finish"});

        // search
        check(strobes == BITS, $sformatf("%s: %0d strobes", name, strobes));
        check(first_strobe - rise_time >= FIRST_STROBE * PERIOD - 1.0,
              $sformatf("%s: first strobe %.1f periods after cal_en rose", name,
                        (first_strobe - rise_time) / PERIOD));
        check(trim_is_best(trim, comp_offset), $sformatf("%s: trim %0d for an untrimmed output of %.1f nA",
                                                         name, trim, 1e9 * untrimmed));
        residual = untrimmed + channel.dac[trim];
        $display("%s: trim %0d, residual %.1f nA, smallest residual at trim %0d", name, trim,
                 1e9 * residual, best_code());

        // user code
        check(code_forced, {name, ": code_out was not 31 during calibration"});
        check(code_out === user_code, $sformatf("%s: code_out %0d after calibration", name, code_out));
        code_in = user_code ^ 5'b10101;
        #1 check(code_out === code_in, {name, ": code_out does not follow code_in"});

        // hold, with a signal in the channel
        held_trim = trim;
        for (int period = 0; period < 300; period++) begin
            iin = 4e-6 * $sin(6.283185307 * period / 32.0);
            @(negedge clk);
            if (trim !== held_trim || done !== 1'b1 || cal_en !== 1'b0 || comp_clk !== 1'b0) begin
                check(1'b0, {name, ": trim or done moved after calibration"});
                break;
            end
        end
        iin = 0.0;
        code_in = user_code;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #(PERIOD / 3) rst_n = 1'b1;

        // offsets of either sign, the end codes and beyond
        calibrate("reset, code 0, +320 nA", 1'b1, 5'd0, 320e-9, 0.0, 0.0);
        calibrate("-430 nA", 1'b0, 5'd11, -430e-9, 0.0, 0.0);
        calibrate("+780 nA, trim 0", 1'b0, 5'd31, 780e-9, 0.0, 0.0);
        calibrate("-760 nA, trim 31", 1'b0, 5'd5, -760e-9, 0.0, 0.0);
        calibrate("+1500 nA, beyond trim 0", 1'b0, 5'd20, 1500e-9, 0.0, 0.0);
        calibrate("-1500 nA, beyond trim 31", 1'b0, 5'd15, -1500e-9, 0.0, 0.0);

        // comparator offsets
        calibrate("+110 nA, comparator +20 nA", 1'b0, 5'd3, 110e-9, 20e-9, 0.0);
        calibrate("-215 nA, comparator -20 nA", 1'b0, 5'd3, -215e-9, -20e-9, 0.0);

        // full-scale old state of either sign
        calibrate("-120 nA, old state +Imax", 1'b0, 5'd31, -120e-9, 0.0, channel.imax);
        calibrate("+270 nA, old state -Imax", 1'b0, 5'd0, 270e-9, 0.0, -channel.imax);

        // offsets and leak inside the loop
        channel.offset1 = 2e-9;
        channel.offset2 = -1e-9;
        channel.leak1 = 0.005;
        calibrate("integrator offsets and leak", 1'b0, 5'd9, 50e-9, 0.0, 0.0);

        // a start in the middle of a calibration begins again
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (300) @(negedge clk);
        calibrate("restart during calibration", 1'b0, 5'd7, -330e-9, 0.0, 0.0);

        check(zero_high_checks >= 4 && zero_checks > zero_high_checks, "zero was not checked high and low");

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
