`timescale 1ns / 1ps

module bp_model_sweep_tb;
    logic        CLK = 1'b0;
    logic [18:0] D = '0;
    logic [13:0] DIS = '0, MUXEN = '0;
    logic        OSCEN = 1'b0, OSC;
    real         IOUTP, IOUTN;

    always #2 CLK = ~CLK;

    bp_dac_model model (
        .CLK(CLK), .D(D), .DIS(DIS), .MUXEN(MUXEN), .OSCEN(OSCEN), .OSC(OSC), .IOUTP(IOUTP), .IOUTN(IOUTN)
    );

    function automatic void fail(input string what);
        $display("ERROR %s", what);
        $fatal(1);
    endfunction

    // Each line of the file is one pattern, D[18:0] as a decimal number. D moves after a rising edge
    // and is latched on the falling one.
    initial begin
        string path;
        int    fd, v, n;
        if (!$value$plusargs("patterns=%s", path)) fail("no +patterns=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) fail({"cannot open ", path});
        n = 0;
        $write("sweep");
        while ($fscanf(fd, "%d", v) == 1) begin
            if (v < 0 || v >= (1 << 19)) fail($sformatf("%s: pattern %0d is not a 19-bit number", path, n));
            @(posedge CLK);
            #0.1 D = 19'(v);
            @(negedge CLK);
            #0.01;
            wait (model.events == 0);
            #0.01 $write(" %.6f", 1e6 * (IOUTP - IOUTN));
            n++;
        end
        if (!$feof(fd)) fail($sformatf("%s: pattern %0d is not a number", path, n));
        $fclose(fd);
        $write("\n");
        $display("patterns = %0d", n);
        $finish;
    end
endmodule
