`timescale 1ns / 1ps

module model_impulse;

    localparam real PERIOD = 3906.25;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic [4:0] code = 5'd0;
    logic [4:0] trim = 5'd16;
    logic cal_en = 1'b0;
    logic comp_clk = 1'b0;
    logic comp_out;
    real iin = 0.0;
    real iout;

    biquad channel (.*);

    task automatic clear();
        channel.s1 = 0.0;
        channel.s2 = 0.0;
    endtask

    task automatic tick(output real sample);
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #0 sample = iout;
    endtask

    initial begin
        string path, mode;
        int file, span, periods, settle, first, last;
        real amplitude, sample;
        real plus [];

        if (!$value$plusargs("out=%s", path)) begin
            $display("model_impulse: no +out=FILE");
            $fatal(1);
        end
        if (!$value$plusargs("mode=%s", mode)) mode = "impulse";
        if (!$value$plusargs("span=%d", span)) span = 16384;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 5e-6;
        if (!$value$plusargs("first=%d", first)) first = 0;
        if (!$value$plusargs("last=%d", last)) last = 31;
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model_impulse: cannot write %s", path);
            $fatal(1);
        end
        $fdisplay(file, "code step response");

        for (int index = first; index <= last; index++) begin
            code = index[4:0];

            // one period of input up and then down, halved difference, so the offsets drop out
            if (mode == "impulse") begin
                periods = span / (index + 1);
                if (periods < 512) periods = 512;
                plus = new[periods];
                foreach (plus[step]) begin
                    if (step == 0) begin
                        clear();
                        iin = amplitude;
                    end
                    tick(plus[step]);
                    iin = 0.0;
                end
                for (int step = 0; step < periods; step++) begin
                    if (step == 0) begin
                        clear();
                        iin = -amplitude;
                    end
                    tick(sample);
                    iin = 0.0;
                    $fdisplay(file, "%0d %0d %.12e", index, step, (plus[step] - sample) / (2.0 * amplitude));
                end
            end

            // a tone at 250 Hz x (code + 1), 2048 periods recorded after the settling
            else if (mode == "tone") begin
                settle = 2048 + span / (index + 1);
                clear();
                for (int step = 0; step < settle + 2048; step++) begin
                    iin = amplitude * $sin(2.0 * PI * 250.0 * (index + 1) * step * PERIOD * 1e-9);
                    tick(sample);
                    if (step >= settle) $fdisplay(file, "%0d %0d %.12e", index, step - settle, sample);
                end
            end

            // a kick and then no input, the output at every period
            else if (mode == "settle") begin
                clear();
                for (int step = 0; step < span; step++) begin
                    iin = step == 0 ? amplitude : 0.0;
                    tick(sample);
                    $fdisplay(file, "%0d %0d %.12e", index, step, sample);
                end
            end

            else begin
                $display("model_impulse: unknown mode %s", mode);
                $fatal(1);
            end
        end
        $fclose(file);
        $finish(0);
    end

endmodule
