`timescale 1ns / 1ps

module top_sequence_tb;
    parameter int  CYCLES = 300;
    parameter real OSC_PERIOD = 25.0;   // ns

    logic [40:0] inputs [0:CYCLES-1];   // {RST_N, CAL_START, CAL_N, N_TARGET, CNT_ADDR, CNT_WDATA, CNT_WE, CODE}
    logic        clk = 1'b0;
    logic        osc = 1'b0;          // square while OSCEN is high
    logic [40:0] word = '0;
    wire  [31:0] out_high;
    wire  [28:0] out_low;
    wire  [60:0] out = {out_high, out_low};
    wire  [42:0] in = {clk, word, osc};
    int          done_cycle = -1;

    bp_cosim dut (.vin_hi(in[42:11]), .vin_lo(in[10:0]), .vout_hi(out_high), .vout_lo(out_low));

    initial $readmemh("inputs.hex", inputs);

    // CLOCK
    // Rising edges at 2 ns + 4 ns * cycle, as in the deck.
    initial begin
        #2;
        forever begin
            clk = 1'b1;
            #2 clk = 1'b0;
            #2;
        end
    end

    // INPUTS
    // Cycle c's inputs change at 4 ns * c + 0.6 ns; CAL_DONE is looked at in the same instant.
    initial begin
        for (int c = 0; c < CYCLES; c++) begin
            #0.6 word = inputs[c];
            if (done_cycle < 0 && out[12] === 1'b1) done_cycle = c;
            #3.4;
        end
        $display("cal_done_cycle = %0d", done_cycle);
        $display("cal_err = %0d", out[11]);
        $finish;
    end

    // RING
    // Starts off the clock grid so that no OSC edge meets a CLK edge.
    always begin
        if (out[13] !== 1'b1) begin
            osc = 1'b0;
            @(out[13]);
        end else begin
            #0.0131;
            while (out[13] === 1'b1) #(OSC_PERIOD / 2.0) osc = ~osc;
        end
    end
endmodule
