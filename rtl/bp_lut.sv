// Switching-order LUT and the CODE to D register.
`timescale 1ns / 1ps

module bp_lut (
    input  logic            clk,       // free clock: D register
    input  logic            lut_clk,   // gated clock: LUT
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

    // masks of the new order
    always_comb begin
        logic [13:0] acc;
        acc = '0;
        for (int k = 1; k < 8; k++) begin
            acc   = acc | (14'd1 << ord_a[k-1]) | (14'd1 << ord_b[k-1]);
            wr[k] = acc;
        end
    end

    // natural order after reset
    always_ff @(posedge lut_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 1; k < 8; k++) lut[k] <= 14'((1 << (2 * k)) - 1);
        end else if (we) begin
            lut <= wr;
        end
    end

    // D register, zero during a run
    assign sel = (code[7:5] == 3'd0) ? 14'd0 : lut[code[7:5]];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)   d <= '0;
        else if (run) d <= '0;
        else          d <= {code[4:0], sel};
    end
endmodule
