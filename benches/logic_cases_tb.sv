`timescale 1ns / 1ps

module logic_cases_tb;
    logic        CLK = 1'b0, RST_N = 1'b1, CAL_START = 1'b0, CNT_WE = 1'b0;
    logic [3:0]  CAL_N = 4'd14, CNT_ADDR = 4'd0;
    logic [10:0] N_TARGET = 11'd50, CNT_WDATA = 11'd0;
    logic [7:0]  CODE = 8'd0;
    logic        OSC = 1'b0;
    logic [18:0] D;
    logic [13:0] DIS, MUXEN;
    logic        OSCEN, CAL_DONE, CAL_ERR;
    logic [10:0] CNT_RDATA;

    always #2 CLK = ~CLK;

    bp_top dut (.*);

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
        // Cells within +-4 % of base, a fixed pattern turned by seed.
        for (int k = 0; k < 14; k++) per[k] = base * (1.0 + 0.006 * (((k * 5 + seed) % 13) - 6));
    endfunction

    function automatic int ideal_count(input int k, input int m);
        ideal_count = $rtoi(2.0 * m * per[k] / 4.0 + 0.5);
    endfunction

    // WINDOW MONITOR
    // Every window must span the M that the bench expects (8 for the probe) and give a count within 2
    // of 2 * M * per / 4 ns.
    int  failures = 0;
    int  m_expect = 0;
    int  win_bad = 0;
    int  win_seen = 0;
    int  nper;
    int  probes = 0;
    bit  dump = 0;
    real t_arm;

    always @(posedge CLK) begin
        if (dut.u_meas.arm && dut.u_meas.st_r == 2'd2 && dut.u_meas.ev_r) nper++;
        if (dut.u_cal.arm && !dut.u_meas.ar1) nper = 0;
    end

    always @(posedge dut.u_cal.arm) begin
        t_arm = $realtime;
        if (dump) $display("arm = %0.3f", t_arm);
    end

    always @(posedge OSC) if (dump && dut.u_cal.arm) $display("osc_rise = %0.3f", $realtime);

    // A window ends at the edge where bp_cal takes the count.
    always @(posedge CLK) begin
        if (dut.u_cal.st == dut.u_cal.C_MEAS && dut.u_meas.done && !dut.u_meas.tmo) begin
            int  want;
            real ideal;
            int  k;
            k = dut.u_cal.mcell;
            want = dut.u_cal.probe ? 8 : m_expect;
            ideal = 2.0 * want * per[k] / 4.0;
            win_seen++;
            if (dump) $display("window = %0d %0d", want, dut.u_meas.count);
            if (nper != want || dut.u_meas.count > ideal + 2.0 || dut.u_meas.count < ideal - 2.0) begin
                win_bad++;
                $display("check: cell %0d window over %0d periods (want %0d), count %0d (ideal %0.2f)",
                         k, nper, want, dut.u_meas.count, ideal);
            end
            if (dut.u_cal.probe) begin
                probes++;
                m_expect = (8 * N_TARGET) / dut.u_meas.count;
                if (m_expect < 1) m_expect = 1;
                if (m_expect > 127) m_expect = 127;
            end
        end
    end

    // TASKS
    task automatic fail(input string what);
        failures++;
        $display("check: %s", what);
    endtask

    task automatic do_reset();
        RST_N = 1'b0;
        repeat (3) @(posedge CLK);
        #1 RST_N = 1'b1;
        repeat (3) @(posedge CLK);
        #1;
    endtask

    task automatic port_write(input int addr, input int data);
        CNT_ADDR  = 4'(addr);
        CNT_WDATA = 11'(data);
        CNT_WE    = 1'b1;
        @(posedge CLK);
        #1 CNT_WE = 1'b0;
    endtask

    task automatic port_read(input int addr, output int data);
        CNT_ADDR = 4'(addr);
        @(posedge CLK);
        #1 data = CNT_RDATA;
    endtask

    // CAL_START is held for three cycles, so exactly one edge is taken, at the third rising CLK edge.
    // With m_write >= 0 the count port writes M on that same edge. result: 1 CAL_DONE, 2 CAL_ERR,
    // 0 neither within the limit.
    task automatic calibrate(input int n, input int m_write, output int result, output int cycles);
        CAL_N = 4'(n);
        CAL_START = 1'b1;
        cycles = 0;
        result = 0;
        repeat (2) begin
            @(posedge CLK);
            cycles++;
        end
        #1;
        if (m_write >= 0) begin
            if (dut.u_cal.start_edge !== 1'b1) fail("the write of M does not meet the start edge");
            CNT_ADDR  = 4'd14;
            CNT_WDATA = 11'(m_write);
            CNT_WE    = 1'b1;
        end
        @(posedge CLK);
        cycles++;
        #1;
        CAL_START = 1'b0;
        CNT_WE    = 1'b0;
        while (cycles < 60000) begin
            @(posedge CLK);
            cycles++;
            #1;
            if (CAL_DONE === 1'b1) begin result = 1; break; end
            if (CAL_ERR === 1'b1)  begin result = 2; break; end
        end
        repeat (2) @(posedge CLK);
        #1;
        if (OSCEN !== 1'b0 || DIS !== 14'd0 || MUXEN !== 14'd0)
            fail("DIS, MUXEN or OSCEN not low after a run");
    endtask

    task automatic read_masks(output logic [7:0][13:0] m);
        for (int k = 0; k < 8; k++) begin
            CODE = 8'(k << 5);
            @(posedge CLK);
            #1 m[k] = D[13:0];
        end
        CODE = 8'd0;
    endtask

    task automatic expect_masks(input logic [7:0][13:0] want, input string what);
        logic [7:0][13:0] got;
        read_masks(got);
        for (int k = 0; k < 8; k++)
            if (got[k] !== want[k]) begin
                fail($sformatf("%s: LUT entry %0d is %04h, want %04h", what, k, got[k], want[k]));
                break;
            end
    endtask

    task automatic print_counts_masks(input string tag);
        int v;
        logic [7:0][13:0] m;
        $write("%s_counts =", tag);
        for (int k = 0; k < 14; k++) begin
            port_read(k, v);
            $write(" %0d", v);
        end
        $write("\n");
        read_masks(m);
        $write("%s_masks =", tag);
        for (int k = 0; k < 8; k++) $write(" %04h", m[k]);
        $write("\n");
    endtask

    // CASES
    logic [7:0][13:0] nat;

    // Partial calibration (CAL_N < 14) reuses the M stored with the counts.
    task automatic case_partial();
        int result, cycles, v;
        logic [7:0][13:0] kept;

        // no M stored
        calibrate(2, -1, result, cycles);
        if (result != 2) fail("CAL_N = 2 with no M stored did not give CAL_ERR");
        if (win_seen != 0) fail("a window was measured with no M stored");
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

        // A full run that dies after its probe must clear M, so a later partial run is refused.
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
        $display("windows = %0d", win_seen);
        $display("partial_m_err = %0d", win_bad + failures);
    endtask

    // Count-port writes one a clock, then a partial run; the LUT is compared with the reference.
    task automatic case_b2b();
        int    result, cycles, v, fd, n;
        int    bcount [1:13];
        string path;

        if (!$value$plusargs("counts=%s", path)) begin
            $display("ERROR no +counts=FILE");
            $fatal(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("ERROR cannot open %s", path);
            $fatal(1);
        end
        for (int k = 1; k < 14; k++) begin
            n = $fscanf(fd, "%d", v);
            bcount[k] = v;
            if (n != 1) begin
                $display("ERROR %s: count of cell %0d missing", path, k);
                $fatal(1);
            end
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
        $display("b2b_fail = %0d", win_bad + failures);
    endtask

    // A run repeated after a finished sort must be judged on its own median, as it is from reset.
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
        $display("resort_err = %0d", win_bad + failures);
    endtask

    // M written through the count port on the edge that takes CAL_START.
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
        seen = win_seen;
        calibrate(1, 4, result, cycles);
        if (result != 1 || win_seen != seen + 1) fail("M = 4 on the start edge over an empty M: not run");

        // M = 0 on the start edge over a stored M of 4
        seen = win_seen;
        calibrate(1, 0, result, cycles);
        if (result != 2 || win_seen != seen) fail("M = 0 on the start edge: the run was not refused");

        // a full run takes the probe's M over the written one
        calibrate(14, 9, result, cycles);
        if (result != 1) fail("full run with M written on the start edge: no CAL_DONE");
        port_read(14, v);
        if (v != m_expect) fail($sformatf("full run: stored M %0d, the probe gives %0d", v, m_expect));
        $display("m_on_start_err = %0d", win_bad + failures);
    endtask

    // Each error kind gives CAL_ERR (or nothing), keeps the LUT and leaves the outputs low.
    task automatic case_errors();
        int result, cycles, v, n;
        logic [7:0][13:0] kept;

        // CAL_N out of range
        port_write(14, 4);
        m_expect = 4;
        for (int k = 0; k < 14; k++) port_write(k, 50);
        calibrate(0, -1, result, cycles);
        if (result != 2 || win_seen != 0) fail("CAL_N = 0 not refused at once");
        calibrate(15, -1, result, cycles);
        if (result != 2 || win_seen != 0) fail("CAL_N = 15 not refused at once");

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

        // overflow: M = 127 over a 50 ns ring is about 3175 half periods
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
        $display("windows = %0d", win_seen);
        $display("failures = %0d", win_bad + failures);
    endtask

    // From power-up, through reset and 25 cycles after its release with CODE moving. Every output
    // bit that is X or Z at any sample is counted once. The first sample comes before any CLK edge,
    // where only the asynchronous reset can define an output.
    logic [60:0] unknown = '0;

    task automatic sample_unknown();
        logic [60:0] outs;
        outs = {D, DIS, MUXEN, OSCEN, CAL_DONE, CAL_ERR, CNT_RDATA};
        for (int b = 0; b < 61; b++)
            if (outs[b] !== 1'b0 && outs[b] !== 1'b1) unknown[b] = 1'b1;
    endtask

    task automatic case_reset();
        int v;

        RST_N = 1'b0;
        #0.5 sample_unknown();
        for (int c = 0; c < 30; c++) begin
            if (c == 5) #1 RST_N = 1'b1;
            CODE = 8'(c * 37);
            @(posedge CLK);
            #1 sample_unknown();
            if (c < 5 && D !== 19'd0) fail("D not 0 in reset");
        end
        $display("unknown_outputs = %0d", $countones(unknown));

        if (DIS !== 14'd0 || MUXEN !== 14'd0 || OSCEN !== 1'b0) fail("DIS, MUXEN or OSCEN high after reset");
        if (CAL_DONE !== 1'b0 || CAL_ERR !== 1'b0) fail("CAL_DONE or CAL_ERR high after reset");
        for (int k = 0; k < 15; k++) begin
            port_read(k, v);
            if (v !== 0) fail($sformatf("count-port entry %0d is %0d after reset", k, v));
        end
        expect_masks(nat, "after reset");
        CODE = 8'd255;
        @(posedge CLK);
        #1 if (D !== {5'h1F, 14'h3FFF}) fail("CODE 255 does not give D all ones after reset");
        CODE = 8'd0;
        $display("reset_value_err = %0d", failures);
    endtask

    // One full run at N_TARGET = 850, each window's edges printed for measure/counts.py.
    task automatic case_windows();
        int result, cycles;
        N_TARGET = 11'd850;
        dump = 1;
        $display("clk_rise0 = 2.000");
        $display("clk_period = 4.000");
        calibrate(14, -1, result, cycles);
        if (result != 1) fail("full run at N_TARGET = 850 did not end in CAL_DONE");
        $display("failures = %0d", win_bad + failures);
    endtask

    string name;

    initial begin
        for (int k = 0; k < 8; k++) nat[k] = 14'((1 << (2 * k)) - 1);
        set_ring(24.868, 0);
        if (!$value$plusargs("case=%s", name)) begin
            $display("ERROR no +case=NAME");
            $fatal(1);
        end
        #1;

        // Every case but reset starts from a reset; reset starts from power-up.
        if (name != "reset") do_reset();

        if (name == "partial")         case_partial();
        else if (name == "b2b")        case_b2b();
        else if (name == "resort")     case_resort();
        else if (name == "m_on_start") case_m_on_start();
        else if (name == "errors")     case_errors();
        else if (name == "reset")      case_reset();
        else if (name == "windows")    case_windows();
        else begin
            $display("ERROR unknown case %s", name);
            $fatal(1);
        end
        $finish;
    end
endmodule
