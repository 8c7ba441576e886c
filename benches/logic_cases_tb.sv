`timescale 1ns / 1ps

module logic_cases_tb;
    localparam int N_TARGET_INITIAL = 50;
    localparam int COUNT_ENTRIES = 14;
    localparam int RUN_CYCLES = 60000;

    logic OSC = 1'b0;

`include "benches/bp_ports.svh"

    // RING MODEL
    // The ring runs at per[k] ns while OSCEN and MUXEN[k] are high. Its edges fall on odd picoseconds,
    // never on a CLK edge, so every count is decided.
    real per [0:13];     // 0 stops the ring for that cell
    int  sel;

    function automatic int lowest(input logic [13:0] v);
        lowest = -1;
        for (int k = 13; k >= 0; k--) if (v[k]) lowest = k;
    endfunction

    always begin
        if (!(OSCEN === 1'b1) || MUXEN == 14'd0 || $isunknown(MUXEN)) begin
            OSC = 1'b0;
            @(OSCEN or MUXEN);
        end else begin
            sel = lowest(MUXEN);
            if (per[sel] <= 0.0) begin
                OSC = 1'b0;
                @(OSCEN or MUXEN);
            end else begin
                #0.001;
                while (OSCEN === 1'b1 && lowest(MUXEN) == sel) begin
                    #(per[sel] / 2.0) OSC = ~OSC;
                end
            end
        end
    end

    function automatic void set_ring(input real base, input int seed);
        // within 4 % of base, pattern turned by seed
        for (int k = 0; k < 14; k++) per[k] = base * (1.0 + 0.006 * (((k * 5 + seed) % 13) - 6));
    endfunction

    function automatic int ideal_count(input int k, input int m);
        ideal_count = $rtoi(2.0 * m * per[k] / 4.0 + 0.5);
    endfunction

    // WINDOWS
    // A window must last the expected M (8 for the probe) and count within 2 of 2 * M * per / 4 ns.
    int  window_errors = 0;
    int  windows = 0;
    bit  dump = 0;
    real arm_time;

    always @(posedge dut.u_cal.arm) begin
        arm_time = $realtime;
        if (dump) $display("arm = %0.3f", arm_time);
    end

    always @(posedge OSC) if (dump && dut.u_cal.arm) $display("osc_rise = %0.3f", $realtime);

    always @(posedge CLK) begin
        if (window_closes()) begin
            int  want;
            real ideal;
            int  k;
            k = dut.u_cal.mcell;
            want = periods_expected();
            ideal = 2.0 * want * per[k] / 4.0;
            windows++;
            if (dump) $display("window = %0d %0d", want, dut.u_meas.count);
            if (periods != want || dut.u_meas.count > ideal + 2.0 || dut.u_meas.count < ideal - 2.0) begin
                window_errors++;
                $display("check: cell %0d window over %0d periods (want %0d), count %0d (ideal %0.2f)",
                         k, periods, want, dut.u_meas.count, ideal);
            end
            if (dut.u_cal.probe) take_probe();
        end
    end

    // RUNS
    task automatic calibrate(input int n, input int m_write, output int result, output int cycles);
        start_run(n, m_write);
        cycles = 3;    // counted from the rise of CAL_START
        wait_result(result, cycles);
    endtask

    // CASES
    logic [7:0][13:0] nat;

    // partial calibration over the stored M
    task automatic case_partial();
        int result, cycles, v;
        logic [7:0][13:0] kept;

        // no M stored
        calibrate(2, -1, result, cycles);
        if (result != 2) fail("CAL_N = 2 with no M stored did not give CAL_ERR");
        if (windows != 0) fail("a window was measured with no M stored");
        expect_masks(nat, "after the refused run");

        // full run
        N_TARGET = 11'd50;
        calibrate(14, -1, result, cycles);
        if (result != 1) fail("full run did not end in CAL_DONE");
        port_read(14, v);
        if (v != m_expect) fail($sformatf("stored M %0d, the probe gives %0d", v, m_expect));
        $display("full_m = %0d", v);

        // ring 10 % faster, stored M reused
        set_ring(24.868 / 1.1, 0);
        calibrate(2, -1, result, cycles);
        if (result != 1) fail("partial run after a full one did not end in CAL_DONE");
        port_read(14, v);
        if (v != m_expect) fail("a partial run changed the stored M");

        // M written through the port
        set_ring(24.868, 3);
        port_write(14, 6);
        m_expect = 6;
        N_TARGET = 11'd75;    // a partial run must not probe with it
        calibrate(3, -1, result, cycles);
        if (result != 2) fail("partial run over M = 6 beside counts over M = 4 passed the median check");
        for (int k = 3; k < 14; k++) begin
            port_read(k, v);
            port_write(k, (v * 6 + 2) / 4);
        end
        calibrate(3, -1, result, cycles);
        if (result != 1) fail("partial run over M = 6 with counts scaled to 6 did not end in CAL_DONE");

        // full run that dies after its probe, M cleared
        read_masks(kept);
        N_TARGET = 11'd50;
        per[5] = 0.0;
        calibrate(14, -1, result, cycles);
        if (result != 2) fail("full run with a dead ring did not give CAL_ERR");
        expect_masks(kept, "after the failed full run");
        port_read(14, v);
        if (v != 0) fail($sformatf("stored M is %0d after a full run failed half way, want 0", v));
        set_ring(24.868, 0);
        calibrate(2, -1, result, cycles);
        if (result != 2) fail("partial run after a failed full run was not refused");
        calibrate(14, -1, result, cycles);
        if (result != 1) fail("full run after repair did not end in CAL_DONE");
        if (probes != 3) fail($sformatf("%0d probes in 3 full runs and 4 partial ones", probes));
        $display("windows = %0d", windows);
        $display("partial_m_err = %0d", window_errors + failures);
    endtask

    // count-port writes back to back
    task automatic case_b2b();
        int    result, cycles, v, fd, n;
        int    bcount [1:13];
        string path;

        if (!$value$plusargs("counts=%s", path)) refuse("no +counts=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) refuse($sformatf("cannot open %s", path));
        for (int k = 1; k < 14; k++) begin
            n = $fscanf(fd, "%d", v);
            bcount[k] = v;
            if (n != 1) refuse($sformatf("%s: count of cell %0d missing", path, k));
        end
        $fclose(fd);

        // 12 counts and M, then CAL_N = 2 at once
        set_ring(24.868, 5);
        m_expect = 4;
        for (int k = 2; k < 14; k++) port_write(k, bcount[k]);
        port_write(14, 4);
        calibrate(2, -1, result, cycles);
        if (result != 1) fail("b2b A: no CAL_DONE");
        $display("b2b_a_cycles = %0d", cycles);
        print_counts_masks("b2b_a");

        // 13 counts, then CAL_N = 1
        do_reset();
        port_write(14, 4);
        repeat (400) @(posedge CLK);
        #1;
        for (int k = 1; k < 14; k++) port_write(k, bcount[k]);
        calibrate(1, -1, result, cycles);
        if (result != 1) fail("b2b B: no CAL_DONE");
        $display("b2b_b_cycles = %0d", cycles);
        print_counts_masks("b2b_b");

        // cell 13 rewritten 5 cycles into its own division
        repeat (400) @(posedge CLK);
        #1;
        port_write(13, 20);
        repeat (5) @(posedge CLK);
        #1;
        port_write(13, bcount[13]);
        calibrate(2, -1, result, cycles);
        if (result != 1) fail("b2b C: no CAL_DONE");
        print_counts_masks("b2b_c");
        $display("b2b_fail = %0d", window_errors + failures);
    endtask

    // run after a finished sort, judged on its own median
    task automatic case_resort();
        int result, cycles;
        int low_pair [1:13] = '{850, 850, 850, 850, 850, 700, 700, 850, 850, 850, 850, 850, 850};
        int high_one [1:13] = '{1074, 848, 818, 853, 898, 897, 894, 828, 881, 834, 878, 869, 889};
        logic [7:0][13:0] kept;

        // cells 6 and 7 low, the same passing run twice
        m_expect = 4;
        port_write(14, 4);
        for (int k = 1; k < 14; k++) port_write(k, low_pair[k]);
        per[0] = 425.0;
        calibrate(1, -1, result, cycles);
        if (result != 1) fail("resort A: the first run did not end in CAL_DONE");
        calibrate(1, -1, result, cycles);
        if (result != 1) fail("resort A: the same run again did not end in CAL_DONE");

        // counts 30 % above those of the run before, all within 20 % of their own median
        for (int k = 1; k < 14; k++) port_write(k, low_pair[k] * 13 / 10);
        per[0] = 552.5;
        calibrate(1, -1, result, cycles);
        if (result != 1) fail("resort C: counts 30 % above the last run's were judged on its median");

        // cell 1 23 % above the median, from reset
        do_reset();
        port_write(14, 4);
        for (int k = 1; k < 14; k++) port_write(k, high_one[k]);
        per[0] = 408.0;
        calibrate(1, -1, result, cycles);
        if (result != 2) fail("resort B: cell 1 off the median passed from reset");

        // the same counts after a clean run
        do_reset();
        port_write(14, 4);
        for (int k = 1; k < 14; k++) port_write(k, low_pair[k]);
        per[0] = 425.0;
        calibrate(1, -1, result, cycles);
        if (result != 1) fail("resort B: the clean run did not end in CAL_DONE");
        read_masks(kept);
        for (int k = 1; k < 14; k++) port_write(k, high_one[k]);
        per[0] = 408.0;
        calibrate(1, -1, result, cycles);
        if (result != 2) fail("resort B: cell 1 off the median passed after a clean run");
        expect_masks(kept, "resort B: after the median error");
        $display("resort_err = %0d", window_errors + failures);
    endtask

    // M written on the start edge
    task automatic case_m_on_start();
        int result, cycles, v, seen;

        // counts over 11 beside a stored M of 10
        set_ring(24.868, 2);
        port_write(14, 10);
        for (int k = 2; k < 14; k++) port_write(k, ideal_count(k, 11));
        m_expect = 11;
        calibrate(2, 11, result, cycles);
        if (result != 1) fail("M = 11 on the start edge: no CAL_DONE");
        port_read(14, v);
        if (v != 11) fail($sformatf("M = 11 on the start edge: stored M is %0d", v));

        // no M stored, M = 4 on the start edge
        do_reset();
        for (int k = 1; k < 14; k++) port_write(k, ideal_count(k, 4));
        m_expect = 4;
        seen = windows;
        calibrate(1, 4, result, cycles);
        if (result != 1 || windows != seen + 1) fail("M = 4 on the start edge over an empty M: not run");

        // M = 0 on the start edge over a stored M of 4
        seen = windows;
        calibrate(1, 0, result, cycles);
        if (result != 2 || windows != seen) fail("M = 0 on the start edge: the run was not refused");

        // a full run takes the probe's M over the written one
        calibrate(14, 9, result, cycles);
        if (result != 1) fail("full run with M written on the start edge: no CAL_DONE");
        port_read(14, v);
        if (v != m_expect) fail($sformatf("full run: stored M %0d, the probe gives %0d", v, m_expect));
        $display("m_on_start_err = %0d", window_errors + failures);
    endtask

    // CLOCK GATES
    // Both gates must be closed two rising edges after CAL_DONE or CAL_ERR rose.
    bit watch_gates = 0;
    int gate_checks = 0;

    always @(posedge CAL_DONE or posedge CAL_ERR) begin
        if (watch_gates) begin
            repeat (2) @(posedge CLK);
            #0.5;
            gate_checks++;
            if (dut.u_cg_cal.GATE !== 1'b0) fail("the calibration clock gate is open two cycles after the run");
            if (dut.u_cg_lut.GATE !== 1'b0) fail("the LUT's clock gate is open two cycles after the run");
        end
    end

    // CONVERSION
    task automatic convert_gated(input string what);
        logic [7:0][13:0] m;
        bit wrong;
        read_masks(m);
        mark_gates();
        for (int c = 0; c < 200 && !wrong; c++) put_code(c * 37 + 5, m, what, wrong);
        CODE = 8'd0;
        expect_gates_held(what);
    endtask

    // idle count-port write
    // The current must be in the current file with nothing stale 14 rising edges after the write is
    // taken, and the gate must close again.
    task automatic case_idle_write();
        int cells [4]  = '{3, 0, 13, 7};
        int values [4] = '{850, 1, 2047, 52};
        int k, c, divided, cal0;
        int took [4];

        for (int n = 0; n < 4; n++) begin
            k = cells[n];
            c = values[n];
            repeat (40) @(posedge CLK);
            #1;
            if (dut.u_cg_cal.GATE !== 1'b0) fail("the calibration clock gate is open while idle");
            CNT_ADDR  = 4'(k);
            CNT_WDATA = 11'(c);
            CNT_WE    = 1'b1;
            @(posedge CLK);
            #1 CNT_WE = 1'b0;
            divided = 0;
            for (int e = 1; e <= 14 && divided == 0; e++) begin
                @(posedge CLK);
                #1;
                if (dut.u_sort.cur[k] === 23'((1 << 22) / c) && dut.stale_any === 1'b0) divided = e;
            end
            took[n] = divided;
            if (divided == 0) fail($sformatf("count %0d of cell %0d not divided within 14 cycles", c, k));
            repeat (2) @(posedge CLK);
            #1;
            cal0 = gated_edges;
            repeat (50) @(posedge CLK);
            #1;
            if (gated_edges != cal0) fail($sformatf("%0d gated clock edges after the division", gated_edges - cal0));
        end
        $display("idle_write_cycles = %0d %0d %0d %0d", took[0], took[1], took[2], took[3]);
        $display("idle_write_err = %0d", failures);
    endtask

    // clock gates after CAL_DONE and CAL_ERR
    task automatic case_gate_off();
        int result, cycles;

        watch_gates = 1;
        set_ring(24.868, 1);
        m_expect = 4;
        port_write(14, 4);
        for (int k = 1; k < 14; k++) port_write(k, ideal_count(k, 4));
        calibrate(1, -1, result, cycles);
        if (result != 1) fail("partial run: no CAL_DONE");
        convert_gated("after a partial run");

        port_write(5, ideal_count(5, 4) * 13 / 10);
        calibrate(1, -1, result, cycles);
        if (result != 2) fail("a count 30 % off the median passed");
        convert_gated("after a median error");

        N_TARGET = 11'd50;
        calibrate(14, -1, result, cycles);
        if (result != 1) fail("full run: no CAL_DONE");
        convert_gated("after a full run");
        if (gate_checks != 3) fail($sformatf("%0d gate checks after 3 runs", gate_checks));
        $display("gate_off_err = %0d", window_errors + failures);
    endtask

    // error kinds, LUT kept
    task automatic case_errors();
        int result, cycles, v, n;
        logic [7:0][13:0] kept;

        // CAL_N out of range
        port_write(14, 4);
        m_expect = 4;
        for (int k = 0; k < 14; k++) port_write(k, 50);
        calibrate(0, -1, result, cycles);
        if (result != 2 || windows != 0) fail("CAL_N = 0 not refused at once");
        calibrate(15, -1, result, cycles);
        if (result != 2 || windows != 0) fail("CAL_N = 15 not refused at once");

        // count off the median
        calibrate(2, -1, result, cycles);
        if (result != 1) fail("partial run with counts of 50 did not end in CAL_DONE");
        read_masks(kept);
        port_write(9, 61);    // |61 - 50| * 5 = 55 > 50
        calibrate(2, -1, result, cycles);
        if (result != 2) fail("a count 22 % off the median passed");
        expect_masks(kept, "after the median error");
        port_write(9, 60);    // |60 - 50| * 5 = 50, in
        calibrate(2, -1, result, cycles);
        if (result != 1) fail("a count 20 % off the median was refused");
        port_write(9, 50);

        // overflow, about 3175 half periods at M = 127 over a 50 ns ring
        port_write(14, 127);
        m_expect = 127;
        per[0] = 50.0;
        read_masks(kept);
        calibrate(2, -1, result, cycles);
        if (result != 2) fail("a count past 2047 did not give CAL_ERR");
        expect_masks(kept, "after the overflow");

        // dead ring
        set_ring(24.868, 0);
        port_write(14, 4);
        m_expect = 4;
        per[1] = 0.0;
        calibrate(2, -1, result, cycles);
        if (result != 2) fail("a dead ring did not give CAL_ERR");
        expect_masks(kept, "after the timeout");

        // CAL_START again and a port write inside a run
        set_ring(24.868, 0);
        CAL_N = 4'd2;
        CAL_START = 1'b1;
        repeat (3) @(posedge CLK);
        #1 CAL_START = 1'b0;
        repeat (4) @(posedge CLK);
        #1;
        if (CAL_ERR !== 1'b0) fail("CAL_ERR not cleared by an accepted CAL_START");
        repeat (20) @(posedge CLK);
        #1 CAL_START = 1'b1;
        port_write(9, 999);
        repeat (2) @(posedge CLK);
        #1 CAL_START = 1'b0;
        n = 0;
        while (CAL_DONE !== 1'b1 && CAL_ERR !== 1'b1 && n < 5000) begin
            if (D !== 19'd0) begin
                fail("D not 0 during a run");
                break;
            end
            @(posedge CLK);
            #1 n++;
        end
        if (CAL_DONE !== 1'b1) fail("run with a CAL_START pulse inside it did not end in CAL_DONE");
        repeat (400) @(posedge CLK);
        #1;
        if (dut.u_cal.st != dut.u_cal.C_IDLE || CAL_DONE !== 1'b1)
            fail("the CAL_START pulse inside a run started another");
        port_read(9, v);
        if (v != 50) fail($sformatf("a write during a run was taken (count 9 is %0d)", v));
        $display("windows = %0d", windows);
        $display("failures = %0d", window_errors + failures);
    endtask

    // window edges of a full run for measure/counts.py
    task automatic case_windows();
        int result, cycles;
        N_TARGET = 11'd850;
        dump = 1;
        $display("clk_rise0 = 2.000");
        $display("clk_period = 4.000");
        calibrate(14, -1, result, cycles);
        if (result != 1) fail("full run at N_TARGET = 850 did not end in CAL_DONE");
        $display("failures = %0d", window_errors + failures);
    endtask

    string name;

    // first code after CAL_DONE
    // CAL_DONE must rise no earlier than the edge that writes the last LUT place and within two edges
    // of it, and the code taken on the edge after CAL_DONE must already convert through the new
    // order. Counts in falling order give an order far from the natural one.
    int lut_write_edge = -1;
    int edge_count = 0;

    always @(posedge CLK) edge_count++;
    always @(posedge dut.lut_clk) if (dut.lut_we === 1'b1) lut_write_edge = edge_count;

    task automatic case_done_order();
        int done_edge;
        logic [13:0] first;
        logic [7:0][13:0] lut;

        m_expect = 4;
        for (int k = 1; k < 14; k++) port_write(k, 56 - k);
        port_write(14, 4);
        start_run(1, -1);
        while (CAL_DONE !== 1'b1 && CAL_ERR !== 1'b1) begin
            @(posedge CLK);
            #1;
        end
        if (CAL_DONE !== 1'b1) fail("no CAL_DONE");
        done_edge = edge_count;
        if (lut_write_edge < 0) fail("no LUT write seen");
        else if (done_edge < lut_write_edge || done_edge > lut_write_edge + 2)
            fail($sformatf("CAL_DONE on edge %0d, the last LUT write on edge %0d", done_edge, lut_write_edge));

        // the code taken on the next edge, against the LUT read back once it is still
        CODE = 8'h60;
        @(posedge CLK);
        #1 first = D[13:0];
        CODE = 8'd0;
        repeat (2) @(posedge CLK);
        #1;
        read_masks(lut);
        if (first !== lut[3]) fail($sformatf("first code after CAL_DONE gave %04h, the LUT holds %04h", first, lut[3]));
        if (lut[3] === nat[3]) fail("the LUT still holds the natural order");
        print_counts_masks("done_order");
        $display("done_order_fail = %0d", window_errors + failures);
    endtask

    // CAL_START held high through a reset
    // The synchroniser resets to the asserted level, so no run may start; a new edge after it must.
    task automatic case_start_held();
        int result, cycles, active;

        CAL_N = 4'd2;
        CAL_START = 1'b1;
        repeat (5) @(posedge CLK);
        #1 RST_N = 1'b0;
        repeat (3) @(posedge CLK);
        #1 RST_N = 1'b1;
        active = 0;
        for (int c = 0; c < 400; c++) begin
            @(posedge CLK);
            #1;
            if (OSCEN === 1'b1 || MUXEN !== 14'd0 || CAL_DONE === 1'b1 || CAL_ERR === 1'b1) active++;
        end
        if (active != 0) fail($sformatf("a run after a reset with CAL_START held high (%0d cycles active)", active));
        CAL_START = 1'b0;
        repeat (4) @(posedge CLK);
        #1;
        m_expect = 4;
        for (int k = 2; k < 14; k++) port_write(k, 50);
        port_write(14, 4);
        calibrate(2, -1, result, cycles);
        if (result != 1) fail("no CAL_DONE from the first CAL_START edge after the reset");
        $display("start_held_err = %0d", window_errors + failures);
    endtask

    // equal counts in cells of both orders
    // Equal counts sit in cells whose indices and write order differ, so that the tie rules (lower
    // cell first in stage 1, lower stage-1 rank in stages 2 and 3) decide the order.
    task automatic case_ties();
        int result, cycles;
        int tied [1:13] = '{50, 50, 53, 48, 52, 49, 51, 48, 49, 52, 51, 47, 50};

        m_expect = 4;
        for (int k = 13; k >= 1; k--) if (k % 2 == 1) port_write(k, tied[k]);
        for (int k = 1; k < 14; k++) if (k % 2 == 0) port_write(k, tied[k]);
        port_write(14, 4);
        calibrate(1, -1, result, cycles);
        if (result != 1) fail("ties A: no CAL_DONE");
        print_counts_masks("ties_a");

        // each count moved to the mirror cell
        for (int k = 1; k < 14; k++) port_write(14 - k, tied[k]);
        calibrate(1, -1, result, cycles);
        if (result != 1) fail("ties B: no CAL_DONE");
        print_counts_masks("ties_b");
        $display("ties_fail = %0d", window_errors + failures);
    endtask

    initial begin
        for (int k = 0; k < 8; k++) nat[k] = 14'((1 << (2 * k)) - 1);
        set_ring(24.868, 0);
        if (!$value$plusargs("case=%s", name)) refuse("no +case=NAME");
        #1;

        do_reset();

        if (name == "partial")         case_partial();
        else if (name == "b2b")        case_b2b();
        else if (name == "resort")     case_resort();
        else if (name == "m_on_start") case_m_on_start();
        else if (name == "errors")     case_errors();
        else if (name == "idle_write") case_idle_write();
        else if (name == "gate_off")   case_gate_off();
        else if (name == "windows")    case_windows();
        else if (name == "done_order") case_done_order();
        else if (name == "start_held") case_start_held();
        else if (name == "ties")       case_ties();
        else                           refuse($sformatf("unknown case %s", name));
        $finish;
    end
endmodule
