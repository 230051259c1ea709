`timescale 1ns / 1ps

// the calibration engine behind one input and one output vector for ngspice's d_cosim
module cal_cosim (
    input  logic [8:0]  in,
    output logic [13:0] out
);

    cal_engine engine (
        .clk(in[8]),
        .rst_n(in[7]),
        .start(in[6]),
        .code_in(in[5:1]),
        .comp_out(in[0]),
        .code_out(out[12:8]),
        .trim(out[7:3]),
        .cal_en(out[2]),
        .comp_clk(out[1]),
        .done(out[0]),
        .zero(out[13])
    );

endmodule
