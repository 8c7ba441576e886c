`timescale 1ns / 1ps

module sort3s_run;
    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [13:0][10:0] counts = '0;
    logic [13:0]       cnt_new = '0;
    logic              start = 1'b0;
    logic              s1_done, busy, done, stale_any, we = 1'b0;
    logic [11:0]       med2;
    logic [6:0][3:0]   ord_a, ord_b;
    logic [7:0]        code = '0;
    logic [18:0]       d;

    always #2 clk = ~clk;

    bp_sort3s u_sort (
        .clk(clk), .rst_n(rst_n), .counts(counts), .cnt_new(cnt_new), .start(start), .abort(1'b0),
        .s1_done(s1_done), .med2(med2), .busy(busy), .done(done), .ord_a(ord_a), .ord_b(ord_b),
        .stale_any(stale_any)
    );

    bp_lut u_lut (
        .clk(clk), .lut_clk(clk), .rst_n(rst_n), .we(we), .ord_a(ord_a), .ord_b(ord_b), .run(1'b0),
        .code(code), .d(d)
    );

    string       path;
    integer      fd, n, value, cycles;
    logic [13:0] mask [0:7];

    initial begin
        if (!$value$plusargs("counts=%s", path)) begin
            $display("ERROR no +counts=FILE");
            $fatal(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("ERROR cannot open %s", path);
            $fatal(1);
        end
        for (int k = 0; k < 14; k++) begin
            n = $fscanf(fd, "%d", value);
            if (n != 1) begin
                $display("ERROR %s: count %0d missing or not a number", path, k);
                $fatal(1);
            end
            if (value < 1 || value > 2047) begin
                $display("ERROR %s: count %0d is %0d, outside 1..2047", path, k, value);
                $fatal(1);
            end
            counts[k] = 11'(value);
        end
        n = $fscanf(fd, "%d", value);
        if (n == 1) begin
            $display("ERROR %s: more than 14 counts", path);
            $fatal(1);
        end
        $fclose(fd);

        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        @(posedge clk);
        cnt_new <= '1;
        @(posedge clk);
        cnt_new <= '0;
        cycles = 0;
        @(posedge clk);
        while (stale_any) begin
            @(posedge clk);
            cycles++;
            if (cycles > 1000) begin
                $display("ERROR currents still stale after 1000 cycles");
                $fatal(1);
            end
        end
        $display("div_cycles = %0d", cycles + 1);

        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        cycles = 1;
        while (!done) begin
            @(posedge clk);
            cycles++;
            if (cycles > 200) begin
                $display("ERROR no sort done after 200 cycles");
                $fatal(1);
            end
        end
        $display("sort_cycles = %0d", cycles);
        we <= 1'b1;
        @(posedge clk);
        we <= 1'b0;

        $write("order =");
        for (int p = 0; p < 7; p++) $write(" (%0d,%0d)", ord_a[p], ord_b[p]);
        $write("\n");

        for (int k = 0; k < 8; k++) begin
            code <= 8'(k << 5);
            @(posedge clk);   // D takes CODE at this edge
            #1;
            if (^d === 1'bx) begin
                $display("ERROR D unknown for CODE %0d", k << 5);
                $fatal(1);
            end
            mask[k] = d[13:0];
        end
        $write("masks =");
        for (int k = 0; k < 8; k++) $write(" %04h", mask[k]);
        $write("\n");
        $finish;
    end
endmodule
