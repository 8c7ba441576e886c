`timescale 1ns / 1ps

module sort3s_run;
    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [13:0][10:0] counts = '0;
    logic              new_v = 1'b0;
    logic [3:0]        new_k = '0;
    logic              start = 1'b0;
    logic              done, sort_fail, stale_any, lut_we;
    logic [13:0]       lut_cells;
    logic [2:0]        lut_place;
    logic [7:0]        code = '0;
    logic [18:0]       d;

    always #2 clk = ~clk;

    // The count file, as the logic's latch file writes it: a count is seen from the cycle after.
    logic [13:0][10:0] written = '0;
    always @(posedge clk) counts <= written;

    task automatic fail(input string what);
        $display("ERROR %s", what);
        $fatal(1);
    endtask

    logic CLK;
    assign CLK = clk;

`define BP_SORT u_sort
`include "benches/file_reads.svh"

    // The median check is held off so that any 14 counts give an order; the logic benches judge it.
    initial force u_sort.chk_fail = 1'b0;

    bp_sort3s u_sort (
        .clk(clk), .rst_n(rst_n), .counts(counts), .new_v(new_v), .new_k(new_k), .new_count(counts[new_k]),
        .m_start(1'b0), .m_num('0), .m_den('0), .m_done(), .m_val(), .start(start), .done(done),
        .fail(sort_fail), .stale_any(stale_any), .lut_we(lut_we), .lut_cells(lut_cells), .lut_place(lut_place)
    );

    bp_lut u_lut (
        .clk(clk), .lut_clk(clk), .rst_n(rst_n), .we(lut_we), .cells(lut_cells),
        .place(lut_place), .run(1'b0), .code(code), .d(d)
    );

    string       path;
    integer      fd, n, value, cycles;
    logic [13:0] mask [0:7];
    int          pos [0:13];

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
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        @(posedge clk);

        // STORE
        // one count a clock, as the count port takes them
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
            written[k] = 11'(value);
            @(posedge clk);
            new_v <= 1'b1;
            new_k <= 4'(k);
        end
        @(posedge clk);
        new_v <= 1'b0;
        n = $fscanf(fd, "%d", value);
        if (n == 1) begin
            $display("ERROR %s: more than 14 counts", path);
            $fatal(1);
        end
        $fclose(fd);

        // Currents and ranks, counted from the edge that stores the last count.
        cycles = 1;
        @(posedge clk);
        while (stale_any) begin
            @(posedge clk);
            cycles++;
            if (cycles > 1000) begin
                $display("ERROR currents still stale after 1000 cycles");
                $fatal(1);
            end
        end
        $display("div_cycles = %0d", cycles);

        // SORT
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        cycles = 1;
        while (!done) begin
            @(posedge clk);
            cycles++;
            if (sort_fail || cycles > 100) begin
                $display("ERROR no sort done after %0d cycles (fail %0d)", cycles, sort_fail);
                $fatal(1);
            end
        end
        $display("sort_cycles = %0d", cycles);
        @(posedge clk);

        // Order from the LUT's places, each pair's smaller current first.
        for (int p = 0; p < 14; p++) pos[u_sort.perm[p]] = p;
        $write("order =");
        for (int q = 0; q < 7; q++) begin
            int a, b;
            a = -1;
            b = -1;
            for (int i = 0; i < 14; i++)
                if (u_lut.place_of[i] == 3'(q)) begin
                    if (a < 0) a = i;
                    else b = i;
                end
            if (a < 0 || b < 0) begin
                $display("\nERROR place %0d does not hold two cells", q);
                $fatal(1);
            end
            if (pos[b] < pos[a]) $write(" (%0d,%0d)", b, a);
            else                 $write(" (%0d,%0d)", a, b);
        end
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

        // Every current is back in the file once the overwritten slots are divided again.
        cycles = 0;
        while (u_sort.dirty != 14'd0 || u_sort.dv_busy) begin
            @(posedge clk);
            cycles++;
            if (cycles > 300) begin
                $display("ERROR slots still dirty 300 cycles after the sort");
                $fatal(1);
            end
        end
        @(posedge clk);
        for (int k = 0; k < 14; k++)
            if (u_sort.cur[k] !== 25'((1 << 22) / counts[k])) begin
                $display("ERROR current %0d is %0d after the sort, %0d expected", k, u_sort.cur[k],
                         (1 << 22) / counts[k]);
                $fatal(1);
            end
        $finish;
    end
endmodule
