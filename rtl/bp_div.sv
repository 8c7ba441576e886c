// Unsigned restoring divider, two quotient bits a cycle.
`timescale 1ns / 1ps

module bp_div #(
    parameter int NW = 23,  // numerator and quotient width
    parameter int DW = 11   // divisor width
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic [NW-1:0] num,
    input  logic [DW-1:0] den,
    output logic          busy,
    output logic          done,
    output logic [NW-1:0] quo
);
    localparam int CW = $clog2(NW + 1);

    logic [DW-1:0] rem;
    logic [DW-1:0] dvs;
    logic [CW-1:0] left;
    logic [DW:0]   trial;
    logic          take;

    // two restoring steps in series
    logic [DW:0]   trial2;
    logic          take2;
    logic [DW-1:0] rem1;
    logic [NW-1:0] quo1;

    assign trial  = {rem, quo[NW-1]};
    assign take   = (trial >= {1'b0, dvs});
    assign rem1   = take ? DW'(trial - {1'b0, dvs}) : trial[DW-1:0];
    assign quo1   = {quo[NW-2:0], take};
    assign trial2 = {rem1, quo1[NW-1]};
    assign take2  = (trial2 >= {1'b0, dvs});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rem  <= '0;
            dvs  <= '0;
            quo  <= '0;
            left <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!busy) begin
                if (start) begin
                    rem  <= '0;
                    dvs  <= den;
                    quo  <= num;
                    left <= CW'(NW);
                    busy <= 1'b1;
                end
            end else if (left == CW'(1)) begin
                // odd NW, last bit alone
                rem  <= rem1;
                quo  <= quo1;
                left <= '0;
                busy <= 1'b0;
                done <= 1'b1;
            end else begin
                rem  <= take2 ? DW'(trial2 - {1'b0, dvs}) : trial2[DW-1:0];
                quo  <= {quo1[NW-2:0], take2};
                left <= left - CW'(2);
                if (left == CW'(2)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
