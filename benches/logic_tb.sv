`timescale 1ns / 1ps

module logic_tb;
    localparam int N_TARGET_INITIAL = 850;
    localparam int COUNT_ENTRIES = 15;    // the 14 counts and M
    localparam int RUN_CYCLES = 40000;

    logic OSC;
    real  IOUTP, IOUTN;

`include "benches/bp_ports.svh"

    bp_dac_model model (
        .CLK(CLK), .D(D), .DIS(DIS), .MUXEN(MUXEN), .OSCEN(OSCEN), .OSC(OSC), .IOUTP(IOUTP), .IOUTN(IOUTN)
    );

    // MODEL CELLS
    function automatic real total_current();
        total_current = 0.0;
        for (int k = 0; k < 19; k++) total_current += model.cell_current[k];
    endfunction

    // count of m ring periods on half cell k
    function automatic real ideal_count(input int k, input int m);
        ideal_count = 2.0 * m * 2.0 * model.half_period(model.cell_current[k]) / 4.0;
    endfunction

    // WINDOWS
    // A window must last the expected M (8 for the probe) and count within 2 of the ideal. The cell
    // under test is on neither side and every other cell is on IOUTN, because D is 0 in a run.
    int windows = 0;
    int last_cell = -1;
    int window_counts [14];

    always @(posedge CLK) begin
        if (window_closes()) begin
            int  k, want;
            real ideal;
            k = dut.u_cal.mcell;
            want = periods_expected();
            ideal = ideal_count(k, want);
            windows++;
            last_cell = k;
            if (periods != want || dut.u_meas.count > ideal + 2.0 || dut.u_meas.count < ideal - 2.0)
                fail($sformatf("cell %0d: window over %0d periods (want %0d), count %0d (ideal %0.2f)",
                               k, periods, want, dut.u_meas.count, ideal));
            if (MUXEN !== 14'(1 << k) || DIS !== 14'(1 << k) || OSCEN !== 1'b1)
                fail($sformatf("cell %0d: DIS %04h, MUXEN %04h, OSCEN %b in its window", k, DIS, MUXEN, OSCEN));
            if (IOUTP != 0.0 || IOUTN < (total_current() - model.cell_current[k]) * (1.0 - 1e-9)
                || IOUTN > (total_current() - model.cell_current[k]) * (1.0 + 1e-9))
                fail($sformatf("cell %0d: IOUTP %g A, IOUTN %g A in its window", k, IOUTP, IOUTN));
            if (dut.u_cal.probe) take_probe();
            else window_counts[k] = dut.u_meas.count;
        end
    end

    // RUNS
    task automatic calibrate(input int n, input int m_write, output int result);
        int cycles = 0;
        start_run(n, m_write);
        wait_result(result, cycles);
    endtask

    task automatic expect_result(input int result, input int want, input string what);
        string name [3] = '{"neither", "CAL_DONE", "CAL_ERR"};
        if (result != want) fail($sformatf("%s: %s, want %s", what, name[result], name[want]));
    endtask

    // CONVERSION
    // Every cell must be on one side, so IOUTP + IOUTN is the sum of the cell currents.
    task automatic convert(input string what);
        logic [7:0][13:0] m;
        bit  wrong;
        real sum;
        read_masks(m);
        mark_gates();
        for (int c = 0; c < 64; c++) begin
            put_code(c * 37 + 5, m, what, wrong);
            if (wrong) break;
            @(negedge CLK);
            wait (model.events == 0);
            #0.01 sum = IOUTP + IOUTN;
            if (sum < total_current() * (1.0 - 1e-9) || sum > total_current() * (1.0 + 1e-9)) begin
                fail($sformatf("%s: IOUTP + IOUTN is %g A, the cells give %g A", what, sum, total_current()));
                break;
            end
        end
        CODE = 8'd0;
        expect_gates_held(what);
    endtask

    // CASES
    logic [7:0][13:0] nat;

    // full calibration
    task automatic case_full();
        int result, v;
        calibrate(14, -1, result);
        expect_result(result, 1, "full run");
        if (probes != 1 || windows != 15) fail($sformatf("%0d probes and %0d windows", probes, windows));
        port_read(14, v);
        if (v != m_expect) fail($sformatf("stored M %0d, the probe gives %0d", v, m_expect));
        for (int k = 0; k < 14; k++) begin
            port_read(k, v);
            if (v != window_counts[k]) fail($sformatf("count %0d reads back %0d, its window gave %0d", k, v, window_counts[k]));
        end
        $display("full_m = %0d", m_expect);
        print_counts_masks("full");
        convert("after the full run");
    endtask

    // dead ring, LUT kept and M cleared
    task automatic case_no_edge(input int sel);
        int result, v;
        calibrate(14, -1, result);
        expect_result(result, 2, "dead ring");
        if (windows != sel + 1 || last_cell != sel - 1)
            fail($sformatf("%0d windows, the last of cell %0d, before the dead cell %0d", windows, last_cell, sel));
        expect_masks(nat, "after the dead ring");
        port_read(14, v);
        if (v != 0) fail($sformatf("stored M is %0d after a full run died half way", v));
        convert("after the dead ring");
    endtask

    // count past 2047
    task automatic case_overflow(input int sel);
        int result, v;
        calibrate(14, -1, result);
        expect_result(result, 2, "count past 2047");
        if (last_cell != sel || window_counts[sel] <= 2047)
            fail($sformatf("the last window was cell %0d with count %0d, want cell %0d past 2047",
                           last_cell, window_counts[sel], sel));
        expect_masks(nat, "after the overflow");
        port_read(14, v);
        if (v != 0) fail($sformatf("stored M is %0d after a full run died half way", v));
    endtask

    // cell 30 % strong, refused by the median check
    task automatic case_outlier(input int sel);
        int result;
        calibrate(14, -1, result);
        expect_result(result, 2, "outlier");
        if (windows != 15) fail($sformatf("%0d windows before the median check", windows));
        expect_masks(nat, "after the outlier");
        convert("after the outlier");
    endtask

    // CAL_N of 0 and 15
    task automatic case_cal_n();
        int result;
        calibrate(0, -1, result);
        expect_result(result, 2, "CAL_N = 0");
        calibrate(15, -1, result);
        expect_result(result, 2, "CAL_N = 15");
        if (windows != 0) fail($sformatf("%0d windows in refused runs", windows));
        expect_masks(nat, "after the refused runs");
        calibrate(14, -1, result);
        expect_result(result, 1, "full run after refused ones");
    endtask

    // partial run with no M stored
    task automatic case_no_m();
        int result;
        calibrate(3, -1, result);
        expect_result(result, 2, "CAL_N = 3 with no M stored");
        if (windows != 0) fail("a window was measured with no M stored");
        calibrate(14, -1, result);
        expect_result(result, 1, "full run");
        calibrate(3, -1, result);
        expect_result(result, 1, "CAL_N = 3 after a full run");
        if (windows != 18) fail($sformatf("%0d windows in a full and a partial run", windows));
    endtask

    // CAL_START inside a run
    task automatic case_start_in_run();
        int result, cycles;
        start_run(14, -1);
        repeat (3000) @(posedge CLK);
        #1 CAL_START = 1'b1;
        repeat (3) @(posedge CLK);
        #1 CAL_START = 1'b0;
        cycles = 0;
        wait_result(result, cycles);
        expect_result(result, 1, "run with CAL_START inside it");
        repeat (600) @(posedge CLK);
        #1;
        if (probes != 1 || windows != 15 || dut.u_cal.st != dut.u_cal.C_IDLE)
            fail($sformatf("CAL_START in a run started another: %0d probes, %0d windows", probes, windows));
    endtask

    // reset inside a run
    task automatic case_reset_in_run();
        int result;
        start_run(14, -1);
        wait (windows == 7);
        #1.3 RST_N = 1'b0;
        #0.5;
        if (DIS !== 14'd0 || MUXEN !== 14'd0 || OSCEN !== 1'b0 || CAL_DONE !== 1'b0 || CAL_ERR !== 1'b0 || D !== 19'd0)
            fail("outputs not at their reset values at once in reset");
        repeat (3) @(posedge CLK);
        #1 RST_N = 1'b1;
        repeat (3) @(posedge CLK);
        #1;
        read_counts();
        for (int k = 0; k < 15; k++) if (counts[k] != 0) fail($sformatf("count-port entry %0d is %0d after reset", k, counts[k]));
        expect_masks(nat, "after reset in a run");
        probes = 0;
        windows = 0;
        calibrate(14, -1, result);
        expect_result(result, 1, "full run after reset");
        if (probes != 1 || windows != 15) fail($sformatf("%0d probes and %0d windows after reset", probes, windows));
        print_counts_masks("reset");
    endtask

    // L1, a run after a finished sort judged on its own median
    // The counts are moved 15 % up and then 13 % down, so that each run passes on its own median and
    // would fail on the one before.
    task automatic case_l1();
        int result;
        calibrate(14, -1, result);
        expect_result(result, 1, "full run");
        read_counts();
        calibrate(1, -1, result);
        expect_result(result, 1, "the same partial run");
        calibrate(1, -1, result);
        expect_result(result, 1, "the same partial run again");
        for (int k = 1; k < 14; k++) port_write(k, counts[k] * 115 / 100);
        calibrate(1, -1, result);
        expect_result(result, 1, "counts 15 % up");
        for (int k = 1; k < 14; k++) port_write(k, counts[k] * 87 / 100);
        calibrate(1, -1, result);
        expect_result(result, 1, "counts 13 % down after a run with counts 15 % up");
        print_counts_masks("l1");
    endtask

    // L5, M written on the start edge
    task automatic case_l5();
        int result, v, m0;
        calibrate(14, -1, result);
        expect_result(result, 1, "full run");
        read_counts();
        m0 = counts[14];
        for (int k = 2; k < 14; k++) port_write(k, (counts[k] * (m0 + 1) + m0 / 2) / m0);
        m_expect = m0 + 1;
        calibrate(2, m0 + 1, result);
        expect_result(result, 1, "partial run with M + 1 written on its start edge");
        port_read(14, v);
        if (v != m0 + 1) fail($sformatf("stored M %0d, M written on the start edge %0d", v, m0 + 1));
        v = windows;
        calibrate(2, 0, result);
        expect_result(result, 2, "M = 0 written on the start edge");
        if (windows != v) fail("a window was counted over M = 0");
        print_counts_masks("l5");
    endtask

    // C2, partial run over the stored M
    task automatic case_c2();
        int result, v;
        calibrate(14, -1, result);
        expect_result(result, 1, "full run");
        read_counts();
        calibrate(3, -1, result);
        expect_result(result, 1, "partial run over the stored M");
        port_read(14, v);
        if (v != counts[14]) fail($sformatf("a partial run changed M from %0d to %0d", counts[14], v));
        for (int k = 3; k < 14; k++) begin
            port_read(k, v);
            if (v != counts[k]) fail($sformatf("count %0d changed from %0d to %0d in a partial run of 3", k, counts[k], v));
        end
        print_counts_masks("c2");
    endtask

    // C3, count-port writes back to back and inside a division
    task automatic case_c3();
        int result;
        calibrate(14, -1, result);
        expect_result(result, 1, "full run");
        read_counts();
        do_reset();
        m_expect = counts[14];
        port_write(14, counts[14]);
        for (int k = 13; k >= 1; k--) port_write(k, counts[k] + (k % 3) - 1);
        calibrate(1, -1, result);
        expect_result(result, 1, "partial run right after 14 writes");
        print_counts_masks("c3a");
        port_write(13, 20);
        repeat (5) @(posedge CLK);
        #1 port_write(13, counts[13] + 2);
        calibrate(1, -1, result);
        expect_result(result, 1, "partial run after a write inside a division");
        print_counts_masks("c3b");
    endtask

    // F2, idle write and clock gates
    task automatic case_f2();
        int result, divided, v, cal0;
        calibrate(14, -1, result);
        expect_result(result, 1, "full run");
        port_read(6, v);
        repeat (20) @(posedge CLK);
        #1;
        if (dut.u_cg_cal.GATE !== 1'b0 || dut.u_cg_lut.GATE !== 1'b0) fail("a clock gate is open while idle");
        port_write(6, v + 1);
        divided = 0;
        for (int e = 1; e <= 14 && divided == 0; e++) begin
            @(posedge CLK);
            #1;
            if (dut.u_sort.cur[6] === 23'((1 << 22) / (v + 1)) && dut.stale_any === 1'b0) divided = e;
        end
        if (divided == 0) fail("a lone idle write was not divided within 14 cycles");
        repeat (2) @(posedge CLK);
        #1 cal0 = gated_edges;
        repeat (50) @(posedge CLK);
        #1;
        if (gated_edges != cal0) fail("the gate did not close after the division");
        start_run(1, -1);
        while (CAL_DONE !== 1'b1 && CAL_ERR !== 1'b1) @(posedge CLK);
        repeat (2) @(posedge CLK);
        #0.5;
        if (CAL_DONE !== 1'b1) fail("partial run after the write: no CAL_DONE");
        if (dut.u_cg_cal.GATE !== 1'b0 || dut.u_cg_lut.GATE !== 1'b0)
            fail("a clock gate is open two cycles after CAL_DONE");
        convert("after the partial run");
        print_counts_masks("f2");
    endtask

    // RESET VALUES
    // The first sample is taken before any CLK edge, where only the asynchronous reset can define an
    // output. An output bit that is X or Z at any sample is counted once.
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

    string name;
    int    sel;

    initial begin
        for (int k = 0; k < 8; k++) nat[k] = 14'((1 << (2 * k)) - 1);
        if (!$value$plusargs("case=%s", name)) refuse("no +case=NAME");
        if (!$value$plusargs("cell=%d", sel)) sel = -1;
        if ((name == "no_edge" || name == "overflow" || name == "outlier") && !(sel >= 1 && sel <= 13))
            refuse($sformatf("case %s needs +cell=1..13", name));
        #1;

        // the reset case starts from power-up
        if (name != "reset") do_reset();

        if (name == "full")                case_full();
        else if (name == "no_edge")        case_no_edge(sel);
        else if (name == "overflow")       case_overflow(sel);
        else if (name == "outlier")        case_outlier(sel);
        else if (name == "cal_n")          case_cal_n();
        else if (name == "no_m")           case_no_m();
        else if (name == "start_in_run")   case_start_in_run();
        else if (name == "reset_in_run")   case_reset_in_run();
        else if (name == "l1")             case_l1();
        else if (name == "l5")             case_l5();
        else if (name == "c2")             case_c2();
        else if (name == "c3")             case_c3();
        else if (name == "f2")             case_f2();
        else if (name == "reset")          case_reset();
        else                               refuse($sformatf("unknown case %s", name));
        if (name != "reset") $display("failures = %0d", failures);
        $finish;
    end
endmodule
