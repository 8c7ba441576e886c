// Unsigned radix-4 restoring divider, two quotient bits a cycle.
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
    // The first cycle takes one bit alone while 3d is registered, so the width is made odd: an even
    // numerator gets a leading zero.
    localparam int QW = NW + 1 - (NW % 2);
    localparam int CW = $clog2(QW + 1);

    logic [QW-1:0] q;          // numerator bits shift out at the top, quotient bits in at the bottom
    logic [DW-1:0] rem;
    logic [DW-1:0] d1;
    logic [DW+1:0] d3;
    logic [CW-1:0] left;       // two-bit steps still to go
    logic          first;

    assign quo = q[NW-1:0];

    // ONE-BIT STEP
    logic [DW:0] t1;
    logic        take1;
    assign t1    = {rem, q[QW-1]};
    assign take1 = (t1 >= {1'b0, d1});

    // TWO-BIT STEP
    // The remainder stays below d, so t2 is below 4d; each difference has a borrow bit on top.
    logic [DW+2:0] t2, s1, s2, s3;
    logic [1:0]    digit;
    logic [DW-1:0] rem2;
    assign t2 = {1'b0, rem, q[QW-1 -: 2]};
    assign s1 = t2 - {2'b00, d1};
    assign s2 = t2 - {1'b0, d1, 1'b0};
    assign s3 = t2 - {1'b0, d3};

    assign digit = !s3[DW+2] ? 2'd3 : !s2[DW+2] ? 2'd2 : !s1[DW+2] ? 2'd1 : 2'd0;
    assign rem2  = !s3[DW+2] ? s3[DW-1:0] : !s2[DW+2] ? s2[DW-1:0] : !s1[DW+2] ? s1[DW-1:0] : t2[DW-1:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q     <= '0;
            rem   <= '0;
            d1    <= '0;
            d3    <= '0;
            left  <= '0;
            first <= 1'b0;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!busy) begin
                if (start) begin
                    q     <= QW'(num);
                    rem   <= '0;
                    d1    <= den;
                    left  <= CW'((QW - 1) / 2);
                    first <= 1'b1;
                    busy  <= 1'b1;
                end
            end else if (first) begin
                rem   <= take1 ? DW'(t1 - {1'b0, d1}) : t1[DW-1:0];
                q     <= {q[QW-2:0], take1};
                d3    <= {2'b00, d1} + {1'b0, d1, 1'b0};
                first <= 1'b0;
            end else begin
                rem  <= rem2;
                q    <= {q[QW-3:0], digit};
                left <= left - 1'b1;
                if (left == CW'(1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
