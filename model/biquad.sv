// runs in Icarus Verilog 13 with -g2012, which takes real ports, strings,
// $fgets and $sscanf; the parameters come from +params=FILE
`timescale 1ns / 1ps

module biquad (
    input  logic       clk,
    input  real        iin,
    input  logic [4:0] code,
    input  logic [4:0] trim,
    input  logic       cal_en,
    input  logic       comp_clk,
    output logic       comp_out,
    output real        iout
);

    real k1, k2, k_damp, a;
    real leak1, leak2, offset1, offset2;
    real gain_out, offset_out, imax, comp_offset;
    real ratio [0:31];
    real dac [0:31];

    real s1 = 0.0;
    real s2 = 0.0;

    // parameter file
    localparam int SCALARS = 12;

    function automatic string scalar_name(input int index);
        case (index)
            0: return "k1";
            1: return "k2";
            2: return "k_damp";
            3: return "a";
            4: return "leak1";
            5: return "leak2";
            6: return "offset1";
            7: return "offset2";
            8: return "gain_out";
            9: return "offset_out";
            10: return "imax";
            default: return "comp_offset";
        endcase
    endfunction

    function automatic void fail(input string message);
        $display("biquad: %s", message);
        $fatal(1);
    endfunction

    task automatic assign_parameter(input string name, input real value, inout bit [SCALARS-1:0] scalars,
                                    inout bit [31:0] ratios, inout bit [31:0] currents);
        int index;
        if ($sscanf(name, "ratio_%d", index) == 1 && index >= 0 && index < 32
                && name == $sformatf("ratio_%0d", index)) begin
            if (ratios[index]) fail({name, " is given twice"});
            ratios[index] = 1;
            ratio[index] = value;
            return;
        end
        if ($sscanf(name, "dac_%d", index) == 1 && index >= 0 && index < 32
                && name == $sformatf("dac_%0d", index)) begin
            if (currents[index]) fail({name, " is given twice"});
            currents[index] = 1;
            dac[index] = value;
            return;
        end
        for (index = 0; index < SCALARS; index++)
            if (name == scalar_name(index)) break;
        if (index == SCALARS) fail({"unknown parameter ", name});
        if (scalars[index]) fail({name, " is given twice"});
        scalars[index] = 1;
        case (index)
            0: k1 = value;
            1: k2 = value;
            2: k_damp = value;
            3: a = value;
            4: leak1 = value;
            5: leak2 = value;
            6: offset1 = value;
            7: offset2 = value;
            8: gain_out = value;
            9: offset_out = value;
            10: imax = value;
            11: comp_offset = value;
        endcase
    endtask

    initial begin
        string path, line, name, rest;
        real value;
        int file, number, fields;
        bit [SCALARS-1:0] scalars;
        bit [31:0] ratios;
        bit [31:0] currents;

        scalars = '0;
        ratios = '0;
        currents = '0;
        if (!$value$plusargs("params=%s", path)) fail("no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0) fail({"cannot read ", path});

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            name = "";
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2) fail($sformatf("%s line %0d is not \"name value\": %s", path, number, line));
            assign_parameter(name, value, scalars, ratios, currents);
        end
        $fclose(file);

        for (int index = 0; index < SCALARS; index++)
            if (!scalars[index]) fail({path, " has no ", scalar_name(index)});
        for (int index = 0; index < 32; index++) begin
            if (!ratios[index]) fail($sformatf("%s has no ratio_%0d", path, index));
            if (!currents[index]) fail($sformatf("%s has no dac_%0d", path, index));
        end
    end

    function automatic real clip(input real state);
        if (state > imax) return imax;
        if (state < -imax) return -imax;
        return state;
    endfunction

    // one period, ending at the end of phase 2
    always @(posedge clk) begin
        real x, alpha1, alpha2, damping, s1_next;
        logic [4:0] active;

        x = cal_en ? 0.0 : iin;
        active = cal_en ? 5'd31 : code;
        alpha1 = k1 * ratio[active];
        alpha2 = k2 * ratio[active];
        damping = k_damp * ratio[active];

        s1_next = clip(s1 * (1.0 - leak1) / (1.0 + damping) + alpha1 * (a * x + s2) + offset1);
        s2 = clip(s2 * (1.0 - leak2) - alpha2 * s1_next + offset2);
        s1 = s1_next;
    end

    assign iout = gain_out * s1 + offset_out + dac[trim];

    // comparator, its offset referred to the output current
    always @(posedge comp_clk)
        comp_out <= (iout + comp_offset < 0.0);

endmodule
