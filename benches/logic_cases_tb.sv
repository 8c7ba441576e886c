// logic_cases_tb: bp_top in Icarus with a behavioural ring oscillator, for the logic's cases.
//
//   iverilog -g2012 -o logic_cases.vvp benches/logic_cases_tb.sv rtl/bp_*.sv
//   vvp -n logic_cases.vvp +case=NAME [+counts=FILE]
//
// CLK is 250 MHz (rising edges at 2 + 4n ns). The ring model runs while OSCEN and one MUXEN are
// high, at that cell's period per[k] (ns); its edges fall on odd picoseconds, never on a CLK edge.
// Cases (+case=):
//   partial  review case 1: M stored with the counts and reused by partial runs (CAL_N < 14).
//   b2b      review case 2: 12 count writes and M, one a clock, then CAL_N = 2; 13 count writes,
//            one a clock, then CAL_N = 1 (counts of cells 1..13 from +counts=FILE); a count
//            rewritten while its current is being divided, then CAL_N = 2.
//   errors   CAL_N out of range, a count off the median, an overflow, a dead ring, CAL_START
//            during a run: CAL_ERR (or nothing), LUT kept, outputs low.
//   reset    outputs after reset: none unknown, each at its reset value.
//   windows  one full run at N_TARGET = 850; prints each window's arm time, OSC rises and count
//            for measure/counts.py.
// Each window the logic measures is checked: the OSC periods it counted (seen by the bench on the
// rising domain) must equal the M the bench expects (8 for the probe, else the stored M), and its
// count must be within 2 of 2 * M * period / 4 ns.
// Prints "name = value" lines: partial_m_err, b2b counts and masks, failures, unknown_outputs,
// cycles; "check: ..." explains each failure. Lines starting "ERROR" mean the case could not run.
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

    // ---------------------------------------------------------------- ring model
    real per [0:13];     // ns; 0 = the ring does not run for that cell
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
                #0.001;   // start off the CLK grid
                while (OSCEN === 1'b1 && lowest(MUXEN) == sel) begin
                    #(per[sel] / 2.0) OSC = ~OSC;
                end
            end
        end
    end

    // ---------------------------------------------------------------- window monitor
    int  failures = 0;
    int  m_expect = 0;        // M the bench expects for non-probe windows
    int  win_bad = 0;         // windows with the wrong M or count
    int  win_seen = 0;
    int  nper;
    int  probes = 0;          // probe windows seen
    bit  dump = 0;
    real t_arm;

    always @(posedge CLK) begin
        if (dut.u_meas.arm && dut.u_meas.st_r == 2'd2 && dut.u_meas.ev_r) nper++;
        if (dut.u_cal.arm && !dut.u_meas.ar1) nper = 0;
    end

    // The rising CLK edge at which bp_cal sets arm (the rising domain's arm edge).
    always @(posedge dut.u_cal.arm) begin
        t_arm = $realtime;
        if (dump) $display("arm = %0.3f", t_arm);
    end

    always @(posedge OSC) if (dump && dut.u_cal.arm) $display("osc_rise = %0.3f", $realtime);

    // A window ends when bp_cal takes the count (arm falls with done high).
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
            // The probe sets the M that the bench expects for the rest of the run.
            if (dut.u_cal.probe) begin
                probes++;
                m_expect = (8 * N_TARGET) / dut.u_meas.count;
                if (m_expect < 1) m_expect = 1;
                if (m_expect > 127) m_expect = 127;
            end
        end
    end

    // ---------------------------------------------------------------- tasks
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

    // Pulses CAL_START (three cycles high: one accepted edge) and waits for CAL_DONE or CAL_ERR.
    // result: 1 done, 2 error, 0 neither within the limit. cycles: CAL_START's rise to the result.
    task automatic calibrate(input int n, output int result, output int cycles);
        CAL_N = 4'(n);
        CAL_START = 1'b1;
        cycles = 0;
        result = 0;
        repeat (3) begin
            @(posedge CLK);
            cycles++;
        end
        #1 CAL_START = 1'b0;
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

    function automatic void set_ring(input real base, input int seed);
        // Cells within +-4 % of base, a fixed pattern turned by seed.
        for (int k = 0; k < 14; k++) per[k] = base * (1.0 + 0.006 * (((k * 5 + seed) % 13) - 6));
    endfunction

    // ---------------------------------------------------------------- cases
    string       name, path;
    int          result, cycles, v, fd, n, which;
    logic [6:0]  xports;
    logic [7:0][13:0] nat;
    logic [7:0][13:0] kept;
    int          bcount [1:13];

    initial begin
        for (int k = 0; k < 8; k++) nat[k] = 14'((1 << (2 * k)) - 1);
        set_ring(24.868, 0);
        if (!$value$plusargs("case=%s", name)) begin
            $display("ERROR no +case=NAME");
            $fatal(1);
        end
        #1;
        // The reset case starts from power-up (every flop unknown); the others from a reset.
        if (name != "reset") do_reset();

        which = name == "partial" ? 1 : name == "b2b" ? 2 : name == "errors" ? 3 :
                name == "reset" ? 4 : name == "windows" ? 5 : 0;
        case (which)
        1: begin   // partial
            // 1. No M stored: a partial run is refused at once, LUT natural.
            calibrate(2, result, cycles);
            if (result != 2) fail("CAL_N = 2 with no M stored did not give CAL_ERR");
            if (win_seen != 0) fail("a window was measured with no M stored");
            expect_masks(nat, "after the refused run");
            // 2. Full run at N_TARGET = 50: probe, M, 14 windows over M.
            N_TARGET = 11'd50;
            calibrate(14, result, cycles);
            if (result != 1) fail("full run did not end in CAL_DONE");
            port_read(14, v);
            if (v != m_expect) fail($sformatf("stored M %0d, the probe gives %0d", v, m_expect));
            $display("full_m = %0d", v);
            // 3. The ring 10 % faster (another supply): a partial run reuses the stored M.
            set_ring(24.868 / 1.1, 0);
            calibrate(2, result, cycles);
            if (result != 1) fail("partial run after a full one did not end in CAL_DONE");
            port_read(14, v);
            if (v != m_expect) fail("a partial run changed the stored M");
            // 4. M written through the port: the next partial run counts over it.
            set_ring(24.868, 3);
            port_write(14, 6);
            m_expect = 6;
            N_TARGET = 11'd75;    // the partial run must not re-probe with it
            calibrate(3, result, cycles);
            // counts of cells 3..13 were taken over 4 periods, cells 0..2 now over 6: off the median
            if (result != 2) fail("partial run over M = 6 beside counts over M = 4 passed the median check");
            for (int k = 3; k < 14; k++) begin
                port_read(k, v);
                port_write(k, (v * 6 + 2) / 4);
            end
            calibrate(3, result, cycles);
            if (result != 1) fail("partial run over M = 6 with counts scaled to 6 did not end in CAL_DONE");
            // 5. A full run that dies after its probe (cell 5's ring dead) clears M: a partial run
            //    must then be refused, and the LUT keeps what it held.
            read_masks(kept);
            N_TARGET = 11'd50;
            per[5] = 0.0;
            calibrate(14, result, cycles);
            if (result != 2) fail("full run with a dead ring did not give CAL_ERR");
            expect_masks(kept, "after the failed full run");
            port_read(14, v);
            if (v != 0) fail($sformatf("stored M is %0d after a full run failed half way, want 0", v));
            set_ring(24.868, 0);
            calibrate(2, result, cycles);
            if (result != 2) fail("partial run after a failed full run was not refused");
            calibrate(14, result, cycles);
            if (result != 1) fail("full run after repair did not end in CAL_DONE");
            if (probes != 3) fail($sformatf("%0d probes in 3 full runs and 4 partial ones", probes));
            $display("windows = %0d", win_seen);
            $display("partial_m_err = %0d", win_bad + failures);
        end

        2: begin   // b2b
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
            // A: 12 count writes (cells 2..13) and M = 4, one a clock, then CAL_N = 2 at once.
            set_ring(24.868, 5);
            m_expect = 4;
            for (int k = 2; k < 14; k++) port_write(k, bcount[k]);
            port_write(14, 4);
            calibrate(2, result, cycles);
            if (result != 1) fail("b2b A: no CAL_DONE");
            $display("b2b_a_cycles = %0d", cycles);
            print_counts_masks("b2b_a");
            // B: 13 count writes (cells 1..13), one a clock, then CAL_N = 1 (M = 4 still stored).
            do_reset();
            port_write(14, 4);
            repeat (400) @(posedge CLK);
            #1;
            for (int k = 1; k < 14; k++) port_write(k, bcount[k]);
            calibrate(1, result, cycles);
            if (result != 1) fail("b2b B: no CAL_DONE");
            $display("b2b_b_cycles = %0d", cycles);
            print_counts_masks("b2b_b");
            // C: a count rewritten while its current is being divided: cell 13 written 20, then,
            //    5 cycles into its division, its real count; then CAL_N = 2.
            repeat (400) @(posedge CLK);
            #1;
            port_write(13, 20);
            repeat (5) @(posedge CLK);
            #1;
            port_write(13, bcount[13]);
            calibrate(2, result, cycles);
            if (result != 1) fail("b2b C: no CAL_DONE");
            print_counts_masks("b2b_c");
            $display("b2b_fail = %0d", win_bad + failures);
        end

        3: begin   // errors
            // CAL_N out of range.
            port_write(14, 4);
            m_expect = 4;
            for (int k = 0; k < 14; k++) port_write(k, 50);
            calibrate(0, result, cycles);
            if (result != 2 || win_seen != 0) fail("CAL_N = 0 not refused at once");
            calibrate(15, result, cycles);
            if (result != 2 || win_seen != 0) fail("CAL_N = 15 not refused at once");
            // A good partial run, then a count off the median through the port.
            calibrate(2, result, cycles);
            if (result != 1) fail("partial run with counts of 50 did not end in CAL_DONE");
            read_masks(kept);
            port_write(9, 61);    // |61 - 50| * 5 = 55 > 50
            calibrate(2, result, cycles);
            if (result != 2) fail("a count 22 % off the median passed");
            expect_masks(kept, "after the median error");
            port_write(9, 60);    // |60 - 50| * 5 = 50 <= 50: in
            calibrate(2, result, cycles);
            if (result != 1) fail("a count 20 % off the median was refused");
            port_write(9, 50);
            // Overflow: M = 127 over a 50 ns ring is about 3175 half periods.
            port_write(14, 127);
            m_expect = 127;
            per[0] = 50.0;
            read_masks(kept);
            calibrate(2, result, cycles);
            if (result != 2) fail("a count past 2047 did not give CAL_ERR");
            expect_masks(kept, "after the overflow");
            // Dead ring: no OSC edge for 256 cycles.
            set_ring(24.868, 0);
            port_write(14, 4);
            m_expect = 4;
            per[1] = 0.0;
            calibrate(2, result, cycles);
            if (result != 2) fail("a dead ring did not give CAL_ERR");
            expect_masks(kept, "after the timeout");
            // CAL_START pulsed again during a run is ignored, a count-port write during a run is
            // dropped, D is 0 throughout; CAL_ERR clears at the next accepted CAL_START.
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
        end

        4: begin   // reset
            xports = '0;
            // From power-up: in reset, and for 25 cycles after its release, with CODE moving.
            RST_N = 1'b0;
            for (int c = 0; c < 30; c++) begin
                if (c == 5) #1 RST_N = 1'b1;
                CODE = 8'(c * 37);
                @(posedge CLK);
                #1;
                xports |= {$isunknown(D), $isunknown(DIS), $isunknown(MUXEN), $isunknown(OSCEN),
                           $isunknown(CAL_DONE), $isunknown(CAL_ERR), $isunknown(CNT_RDATA)};
                if (c < 5 && D !== 19'd0) fail("D not 0 in reset");
            end
            // Output ports (of 7) with an unknown bit at any of those cycles.
            $display("unknown_outputs = %0d", $countones(xports));
            if (DIS !== 14'd0 || MUXEN !== 14'd0 || OSCEN !== 1'b0) fail("DIS, MUXEN or OSCEN high after reset");
            if (CAL_DONE !== 1'b0 || CAL_ERR !== 1'b0) fail("CAL_DONE or CAL_ERR high after reset");
            for (int k = 0; k < 15; k++) begin
                port_read(k, v);
                if (v != 0) fail($sformatf("count-port entry %0d is %0d after reset", k, v));
            end
            expect_masks(nat, "after reset");
            CODE = 8'd255;
            @(posedge CLK);
            #1 if (D !== {5'h1F, 14'h3FFF}) fail("CODE 255 does not give D all ones after reset");
            CODE = 8'd0;
            $display("failures = %0d", failures);
        end

        5: begin   // windows
            N_TARGET = 11'd850;
            dump = 1;
            $display("clk_rise0 = 2.000");
            $display("clk_period = 4.000");
            calibrate(14, result, cycles);
            if (result != 1) fail("full run at N_TARGET = 850 did not end in CAL_DONE");
            $display("failures = %0d", win_bad + failures);
        end

        default: begin
            $display("ERROR unknown case %s", name);
            $fatal(1);
        end
        endcase
        $finish;
    end
endmodule
