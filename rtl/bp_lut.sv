// Switching-order LUT and the CODE to D register.
`timescale 1ns / 1ps

module bp_lut (
    input  logic        clk,       // free clock: D register
    input  logic        lut_clk,   // gated clock: LUT
    input  logic        rst_n,
    input  logic        we,
    input  logic [13:0] cells,     // one-hot, the two cells of the place written
    input  logic [2:0]  place,
    input  logic        run,
    input  logic [7:0]  code,
    output logic [18:0] d
);
    // Each half cell's entry is the place of its pair in the switching order; the cells of the
    // first k pairs are on for CODE[7:5] = k. The latches reset to 0, so the natural order after
    // reset is kept as a flag until the first sort writes its places.
    logic [13:0][2:0] place_of;
    logic             sorted;
    logic [13:0]      sel;

    bp_file #(.W(3)) u_places (
        .clk(lut_clk), .rst_n(rst_n), .we(we ? cells : 14'd0),
        .wdata(place), .q(place_of), .last()
    );

    always_ff @(posedge lut_clk or negedge rst_n) begin
        if (!rst_n)  sorted <= 1'b0;
        else if (we) sorted <= 1'b1;
    end

    always_comb
        for (int i = 0; i < 14; i++) sel[i] = ((sorted ? place_of[i] : 3'(i / 2)) < code[7:5]);

    // D register, zero during a run
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)   d <= '0;
        else if (run) d <= '0;
        else          d <= {code[4:0], sel};
    end
endmodule
