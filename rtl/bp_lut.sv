// bp_lut: the switching-order look-up table and the D register.
//
// Eight entries of 14 bits: entry k (k = 0..7) is the mask of the cells of the first k pairs of the
// order (bit n = half cell n); entry 0 is always 0 and is not stored. After reset the order is
// natural, (0,1), (2,3), ... (12,13): entry k = 2^(2k) - 1. `we` (one cycle) writes all seven stored
// entries from the order ord_a/ord_b of bp_sort3s.
// D[13:0] = LUT[CODE[7:5]] and D[18:14] = CODE[4:0] (D[14] the 1-LSB cell, D[18] the 16-LSB cell),
// both registered on the rising CLK edge; while `run` is high (a calibration runs) D is 0, so every
// cell not being measured steers to IOUTN.
// The CODE -> LUT -> D path has its own always blocks: its only inputs from the calibration
// registers are the LUT write (we, ord_a, ord_b) and `run`, which hold still outside calibration,
// so the calibration registers' clock can be gated there.
`timescale 1ns / 1ps

module bp_lut (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            we,
    input  logic [6:0][3:0] ord_a,
    input  logic [6:0][3:0] ord_b,
    input  logic            run,
    input  logic [7:0]      code,
    output logic [18:0]     d
);
    logic [7:1][13:0] lut;
    logic [7:1][13:0] wr;
    logic [13:0]      sel;

    // Masks of the new order: entry k holds the cells of pairs 0..k-1.
    always_comb begin
        logic [13:0] acc;
        acc = '0;
        for (int k = 1; k < 8; k++) begin
            acc   = acc | (14'd1 << ord_a[k-1]) | (14'd1 << ord_b[k-1]);
            wr[k] = acc;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 1; k < 8; k++) lut[k] <= 14'((1 << (2 * k)) - 1);
        end else if (we) begin
            lut <= wr;
        end
    end

    assign sel = (code[7:5] == 3'd0) ? 14'd0 : lut[code[7:5]];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)   d <= '0;
        else if (run) d <= '0;
        else          d <= {code[4:0], sel};
    end
endmodule
