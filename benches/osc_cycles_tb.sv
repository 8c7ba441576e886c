`timescale 1ns / 1ps

module osc_cycles_tb;
    real first_ns = 25.0;   // OSC period while cell 0 is selected
    real other_ns = 25.0;   // OSC period for every other cell

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cal_start = 1'b0;
    logic        osc = 1'b0;
    logic [13:0] muxen;
    logic        oscen, done, err;

    bp_top dut (
        .CLK(clk), .RST_N(rst_n), .CAL_START(cal_start), .CAL_N(4'd14), .N_TARGET(11'd850),
        .CNT_ADDR(4'd0), .CNT_WDATA(11'd0), .CNT_WE(1'b0), .CODE(8'd0), .OSC(osc),
        .D(), .DIS(), .MUXEN(muxen), .OSCEN(oscen), .CAL_DONE(done), .CAL_ERR(err), .CNT_RDATA()
    );

    always #2 clk = ~clk;

    // OSCILLATOR
    // Stops low while OSCEN is low, as the ring does.
    always begin
        if (!oscen) begin
            osc = 1'b0;
            @(posedge oscen);
        end else begin
            #((muxen[0] ? first_ns : other_ns) / 2.0);
            osc = oscen ? ~osc : 1'b0;
        end
    end

    // SEQUENCE EVENTS
    logic [13:0] muxen_last = '0;
    always @(muxen) begin
        for (int k = 0; k < 14; k++)
            if (muxen[k] && !muxen_last[k]) $display("mux %0d %.3f", k, $realtime);
        muxen_last = muxen;
    end

    always @(posedge dut.u_cal.arm) $display("arm %.3f", $realtime);

    initial begin
        if (!$value$plusargs("first_ns=%f", first_ns)) $fatal(1, "osc_cycles_tb: +first_ns= missing");
        if (!$value$plusargs("other_ns=%f", other_ns)) $fatal(1, "osc_cycles_tb: +other_ns= missing");
        #9 rst_n = 1'b1;
        #40 cal_start = 1'b1;
        #12 cal_start = 1'b0;
        fork
            @(posedge done) $display("done %.3f", $realtime);
            @(posedge err) $display("error %.3f", $realtime);
            #60000 $display("timeout %.3f", $realtime);
        join_any
        $finish;
    end
endmodule
