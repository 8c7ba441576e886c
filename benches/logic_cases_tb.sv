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

    // CLOCK GATES
    // Rising edges of the two gated clocks, and the gates' enables two rising edges after CAL_DONE or
    // CAL_ERR rose, when the gate case watches them.
    int  gated_edges = 0;
    int  lut_edges = 0;
    bit  watch_gates = 0;
    int  gate_checks = 0;

    always @(posedge dut.gclk) gated_edges++;
    always @(posedge dut.lut_clk) lut_edges++;

    always @(posedge CAL_DONE or posedge CAL_ERR) begin
        if (watch_gates) begin
            repeat (2) @(posedge CLK);
            #0.5;
            gate_checks++;
            if (dut.u_cg_cal.GATE !== 1'b0) fail("the calibration clock gate is open two cycles after the run");
            if (dut.u_cg_lut.GATE !== 1'b0) fail("the LUT's clock gate is open two cycles after the run");
        end
    end

    // Conversion for a while with CODE moving: no gated clock edge, and D follows the LUT.
    task automatic convert_gated(input string what);
        int cal0, lut0;
        logic [7:0][13:0] m;
        read_masks(m);
        cal0 = gated_edges;
        lut0 = lut_edges;
        for (int c = 0; c < 200; c++) begin
            CODE = 8'(c * 37 + 5);
            @(posedge CLK);
            #1;
            if (D !== {CODE[4:0], m[CODE[7:5]]}) begin
                fail($sformatf("%s: D is %05h for CODE %0d", what, D, CODE));
                break;
            end
        end
        CODE = 8'd0;
        if (gated_edges != cal0) fail($sformatf("%s: %0d gated clock edges in conversion", what, gated_edges - cal0));
        if (lut_edges != lut0) fail($sformatf("%s: %0d LUT clock edges in conversion", what, lut_edges - lut0));
    endtask

    // A lone count-port write while idle, with the gate closed: its current must be in the current
    // file and nothing stale 14 rising edges after the edge that takes the write, and the gate must
    // close again.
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

    // Both clock gates close two cycles after CAL_DONE, and after CAL_ERR, and stay closed in conversion.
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
        $display("gate_off_err = %0d", win_bad + failures);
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

        do_reset();

        if (name == "partial")         case_partial();
        else if (name == "b2b")        case_b2b();
        else if (name == "resort")     case_resort();
        else if (name == "m_on_start") case_m_on_start();
        else if (name == "errors")     case_errors();
        else if (name == "idle_write") case_idle_write();
        else if (name == "gate_off")   case_gate_off();
        else if (name == "windows")    case_windows();
        else begin
            $display("ERROR unknown case %s", name);
            $fatal(1);
        end
        $finish;
    end
endmodule
