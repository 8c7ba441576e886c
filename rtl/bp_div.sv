// Radix-4 restoring divider shared by the cell currents and the probe's M.
`timescale 1ns / 1ps

module bp_div (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,   // also abandons a division under way
    input  logic        recip,   // 2^22 / den, else num / den
    input  logic [13:0] num,
    input  logic [10:0] den,
    output logic        busy,
    output logic        last,    // quo holds the whole quotient in this cycle
    output logic [22:0] quo
);
    // Numerator bits leave q at the top and quotient bits enter at the bottom, two a cycle, after a
    // first cycle that registers 3d. A reciprocal starts past the leading numerator bits that stay
    // below den, a single one loaded as the first remainder: den of bit length L needs 24 - L
    // quotient bits, rounded up to even. That start is taken from the registered den in the first
    // cycle, so den's multiplexer ends at a register. The last step's quotient is passed on before
    // it is registered, so that the next division starts on the same edge.
    logic [23:0] q;
    logic [10:0] rem;
    logic [10:0] d1;
    logic [12:0] d3;
    logic [3:0]  left;       // two-bit steps still to go
    logic        first, recip_q;

    // START
    logic [23:0] q0;
    logic [10:0] rem0;
    logic [3:0]  left0;

    always_comb begin
        q0    = '0;
        rem0  = '0;
        left0 = 4'd12;
        if (d1[10] || d1[9])      begin rem0 = 11'd256; left0 = 4'd7;  end
        else if (d1[8] || d1[7])  begin rem0 = 11'd64;  left0 = 4'd8;  end
        else if (d1[6] || d1[5])  begin rem0 = 11'd16;  left0 = 4'd9;  end
        else if (d1[4] || d1[3])  begin rem0 = 11'd4;   left0 = 4'd10; end
        else if (d1[2])           begin rem0 = 11'd1;   left0 = 4'd11; end
        else                            q0   = 24'h400000;
    end

    // TWO-BIT STEP
    // The remainder stays below d, so t2 is below 4d; each difference has a borrow bit on top.
    logic [13:0] t2, s1, s2, s3;
    logic [1:0]  digit;
    logic [10:0] rem2;
    assign t2 = {1'b0, rem, q[23:22]};
    assign s1 = t2 - {3'b000, d1};
    assign s2 = t2 - {2'b00, d1, 1'b0};
    assign s3 = t2 - {1'b0, d3};

    assign digit = !s3[13] ? 2'd3 : !s2[13] ? 2'd2 : !s1[13] ? 2'd1 : 2'd0;
    assign rem2  = !s3[13] ? s3[10:0] : !s2[13] ? s2[10:0] : !s1[13] ? s1[10:0] : t2[10:0];

    assign last = busy && !first && (left == 4'd1);
    assign quo  = {q[20:0], digit};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q     <= '0;
            rem   <= '0;
            d1    <= '0;
            d3    <= '0;
            left    <= '0;
            first   <= 1'b0;
            recip_q <= 1'b0;
            busy    <= 1'b0;
        end else if (start) begin
            q       <= {num, 10'b0};
            rem     <= '0;
            d1      <= den;
            left    <= 4'd7;
            first   <= 1'b1;
            recip_q <= recip;
            busy    <= 1'b1;
        end else if (busy && first) begin
            d3    <= {2'b00, d1} + {1'b0, d1, 1'b0};
            first <= 1'b0;
            if (recip_q) begin
                q    <= q0;
                rem  <= rem0;
                left <= left0;
            end
        end else if (busy) begin
            rem  <= rem2;
            q    <= {q[21:0], digit};
            left <= left - 1'b1;
            if (last) busy <= 1'b0;
        end
    end
endmodule
