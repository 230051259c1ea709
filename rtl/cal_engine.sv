module cal_engine (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] code_in,
    input  logic       comp_out,
    output logic [4:0] code_out,
    output logic [4:0] trim,
    output logic       cal_en,
    output logic       comp_clk,
    output logic       done,
    output logic       zero
);

    localparam logic [7:0] SETTLE_LAST = 8'd127;
    localparam logic [7:0] STROBE = 8'd63;
    localparam logic [7:0] DECIDE = 8'd64;
    localparam logic [4:0] NO_TRIM = 5'd16;

    logic [7:0] count;
    logic [2:0] bit_index;
    logic       searching;
    logic       zero_next;

    assign code_out = cal_en ? 5'd31 : code_in;

    // a bit takes 65 periods, 64 for the trial to settle and one for the strobe,
    // so the next trial is applied only once the comparator has decided
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            // a reset raises cal_en between edges, so its count starts at -1
            // to keep the wait at least 128 periods long
            cal_en <= 1'b1;
            searching <= 1'b0;
            count <= '1;
            bit_index <= 3'd4;
            trim <= NO_TRIM;
            comp_clk <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            cal_en <= 1'b1;
            searching <= 1'b0;
            count <= '0;
            bit_index <= 3'd4;
            trim <= NO_TRIM;
            comp_clk <= 1'b0;
            done <= 1'b0;
        end else if (cal_en && !searching) begin
            count <= count + 8'd1;
            if (count == SETTLE_LAST) begin
                searching <= 1'b1;
                count <= '0;
            end
        end else if (cal_en) begin
            count <= count + 8'd1;
            if (count == STROBE)
                comp_clk <= 1'b1;
            if (count == DECIDE) begin
                comp_clk <= 1'b0;
                count <= '0;
                trim[bit_index] <= comp_out;
                if (bit_index == 3'd0) begin
                    cal_en <= 1'b0;
                    searching <= 1'b0;
                    done <= 1'b1;
                end else begin
                    trim[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

    // the reset sets zero as well, so the hold nodes stay at their zero state through the
    // whole reset. The two zero periods lie inside the 128-period wait, not ahead of it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            {zero, zero_next} <= 2'b11;
        else if (start)
            {zero, zero_next} <= 2'b11;
        else
            {zero, zero_next} <= {zero_next, 1'b0};
    end

endmodule
