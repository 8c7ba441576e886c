// Fourteen-entry latch file, each entry written through its own clock gate.
`timescale 1ns / 1ps

module bp_file #(
    parameter int W = 11
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [13:0]        we,      // entry written at the next edge
    input  logic [W-1:0]       wdata,
    output logic [13:0][W-1:0] q,
    output logic [W-1:0]       last     // the data of the last write, a register
);
    // The data is registered at the edge that ends the write cycle, and the entry's latches are open
    // while the clock is high after that edge. A write is therefore seen from the next cycle on, as
    // with flip-flops, and the data is still while the latches close. The data register is clocked
    // only for a write.
    logic [W-1:0] wq;
    logic         wclk;

    assign last = wq;

    sg13g2_lgcp_1 u_cg_data (.GCLK(wclk), .CLK(clk), .GATE(we != 14'd0));

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) wq <= '0;
        else        wq <= wdata;
    end

    for (genvar k = 0; k < 14; k++) begin : g_entry
        logic open;

        sg13g2_lgcp_1 u_cg (.GCLK(open), .CLK(clk), .GATE(we[k]));

        for (genvar b = 0; b < W; b++) begin : g_bit
            sg13g2_dlhrq_1 u_latch (.Q(q[k][b]), .D(wq[b]), .GATE(open), .RESET_B(rst_n));
        end
    end
endmodule
