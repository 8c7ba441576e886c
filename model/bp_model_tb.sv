`timescale 1ns / 1ps

module bp_model_tb;
    localparam int TONE = 4096;
    localparam int WARM = 16;            // cycles of the tone before its record, past the D pipeline and the step response
    localparam int CAL_LIMIT = 40000;    // a full calibration takes about 6,500 cycles

    logic        CLK = 1'b0, RST_N = 1'b0, CAL_START = 1'b0, CNT_WE = 1'b0;
    logic [3:0]  CAL_N = 4'd14, CNT_ADDR = 4'd0;
    logic [10:0] N_TARGET = 11'd0, CNT_WDATA = 11'd0;
    logic [7:0]  CODE = 8'd0;
    logic        OSC;
    logic [18:0] D;
    logic [13:0] DIS, MUXEN;
    logic        OSCEN, CAL_DONE, CAL_ERR;
    logic [10:0] CNT_RDATA;
    real         IOUTP, IOUTN;

    int          draws, tones, n_target;
    int          tone [TONE];
    int          seeds [$];

    always #2 CLK = ~CLK;

    bp_top dut (
        .CLK(CLK), .RST_N(RST_N), .CAL_START(CAL_START), .CAL_N(CAL_N), .N_TARGET(N_TARGET),
        .CNT_ADDR(CNT_ADDR), .CNT_WDATA(CNT_WDATA), .CNT_WE(CNT_WE), .CODE(CODE), .OSC(OSC),
        .D(D), .DIS(DIS), .MUXEN(MUXEN), .OSCEN(OSCEN), .CAL_DONE(CAL_DONE), .CAL_ERR(CAL_ERR),
        .CNT_RDATA(CNT_RDATA)
    );

    bp_dac_model model (
        .CLK(CLK), .D(D), .DIS(DIS), .MUXEN(MUXEN), .OSCEN(OSCEN), .OSC(OSC), .IOUTP(IOUTP), .IOUTN(IOUTN)
    );

    function automatic void fail(input string what);
        $display("ERROR %s", what);
        $fatal(1);
    endfunction

    // TASKS
    task automatic reset_logic();
        RST_N = 1'b0;
        repeat (3) @(posedge CLK);
        #0.1 RST_N = 1'b1;
        repeat (3) @(posedge CLK);
        #0.1;
    endtask

    // The code is set after a rising edge, registered on the next one and latched on the falling edge
    // after it; the output is read once the model holds no moving response.
    task automatic settled(input int code, output real diff);
        @(posedge CLK);
        #0.1 CODE = 8'(code);
        @(posedge CLK);
        @(negedge CLK);
        #0.01;
        wait (model.events == 0);
        #0.01 diff = IOUTP - IOUTN;
    endtask

    task automatic sweep(input string tag, input int draw);
        real diff;
        $write("%s %0d", tag, draw);
        for (int c = 0; c < 256; c++) begin
            settled(c, diff);
            $write(" %.6f", 1e6 * diff);
        end
        $write("\n");
    endtask

    task automatic calibrate(input int draw);
        int cycles;
        CAL_START = 1'b1;
        repeat (3) @(posedge CLK);
        #0.1 CAL_START = 1'b0;
        cycles = 0;
        while (CAL_DONE !== 1'b1 && CAL_ERR !== 1'b1 && cycles < CAL_LIMIT) begin
            @(posedge CLK);
            cycles++;
        end
        #0.1;
        if (CAL_DONE === 1'b1)     $display("cal %0d done %0d", draw, cycles);
        else if (CAL_ERR === 1'b1) $display("cal %0d error %0d", draw, cycles);
        else                       $display("cal %0d timeout %0d", draw, cycles);
    endtask

    task automatic print_counts(input int draw);
        $write("counts %0d", draw);
        for (int k = 0; k < 15; k++) begin
            CNT_ADDR = 4'(k);
            repeat (2) @(posedge CLK);
            #0.1 $write(" %0d", CNT_RDATA);
        end
        $write("\n");
    endtask

    // Codes cycle through the tone's period; one sample a cycle, just after the latching edge, holds
    // the code latched a period before.
    task automatic play_tone(input int draw);
        $write("tone %0d", draw);
        for (int n = 0; n < WARM + TONE; n++) begin
            @(posedge CLK);
            #0.1 CODE = 8'(tone[n % TONE]);
            @(negedge CLK);
            #0.01;
            if (n >= WARM) $write(" %.6f", 1e6 * (IOUTP - IOUTN));
        end
        $write("\n");
    endtask

    // SETTINGS
    task automatic read_tone(input string path);
        int fd, v;
        fd = $fopen(path, "r");
        if (fd == 0) fail({"cannot open ", path});
        for (int n = 0; n < TONE; n++) begin
            if ($fscanf(fd, "%d", v) != 1 || v < 0 || v > 255) fail($sformatf("%s: code %0d missing or out of range", path, n));
            tone[n] = v;
        end
        $fclose(fd);
    endtask

    task automatic read_seeds(input string path);
        int fd, v;
        fd = $fopen(path, "r");
        if (fd == 0) fail({"cannot open ", path});
        while ($fscanf(fd, "%d", v) == 1) seeds.push_back(v);
        $fclose(fd);
        if (seeds.size() != draws) fail($sformatf("%s holds %0d seeds for %0d draws", path, seeds.size(), draws));
    endtask

    // DRAWS
    initial begin
        string path;
        if (!$value$plusargs("draws=%d", draws) || draws < 1) fail("no +draws=N");
        if (!$value$plusargs("tones=%d", tones) || tones < 0 || tones > draws) fail("no +tones=N up to the draws");
        if (!$value$plusargs("n_target=%d", n_target) || n_target < 1 || n_target > 2047) fail("no +n_target=N");
        N_TARGET = 11'(n_target);
        if (!$value$plusargs("tone=%s", path)) fail("no +tone=FILE");
        read_tone(path);
        if (!$value$plusargs("seeds=%s", path)) fail("no +seeds=FILE");
        read_seeds(path);
        #0.1;
        for (int k = 0; k < draws; k++) begin
            model.draw(seeds[k]);
            reset_logic();
            sweep("before", k);
            calibrate(k);
            print_counts(k);
            sweep("after", k);
            if (k < tones) play_tone(k);
        end
        $display("draws = %0d", draws);
        $finish;
    end
endmodule
