// PORTS
// The testbench must declare OSC, N_TARGET_INITIAL, COUNT_ENTRIES and RUN_CYCLES before it
// includes this file.
logic        CLK = 1'b0, RST_N = 1'b1, CAL_START = 1'b0, CNT_WE = 1'b0;
logic [3:0]  CAL_N = 4'd14, CNT_ADDR = 4'd0;
logic [10:0] N_TARGET = 11'(N_TARGET_INITIAL), CNT_WDATA = 11'd0;
logic [7:0]  CODE = 8'd0;
logic [18:0] D;
logic [13:0] DIS, MUXEN;
logic        OSCEN, CAL_DONE, CAL_ERR;
logic [10:0] CNT_RDATA;

always #2 CLK = ~CLK;

bp_top dut (.*);

// CHECKS
int failures = 0;

task automatic fail(input string what);
    failures++;
    $display("check: %s", what);
endtask

task automatic refuse(input string what);
    $display("ERROR %s", what);
    $fatal(1);
endtask

// WINDOW MONITOR
int m_expect = 0;
int probes = 0;
int periods;

always @(posedge CLK) begin
    if (dut.u_meas.arm && dut.u_meas.st_r == 2'd2 && dut.u_meas.ev_r) periods++;
    if (dut.u_cal.arm && !dut.u_meas.ar1) periods = 0;
end

// edge where bp_cal takes a count
function automatic bit window_closes();
    return dut.u_cal.st == dut.u_cal.C_MEAS && dut.u_meas.done && !dut.u_meas.tmo;
endfunction

function automatic int periods_expected();
    return dut.u_cal.probe ? 8 : m_expect;
endfunction

task automatic take_probe();
    probes++;
    m_expect = (8 * N_TARGET) / dut.u_meas.count;
    if (m_expect < 1) m_expect = 1;
    if (m_expect > 127) m_expect = 127;
endtask

// CLOCK GATES
int gated_edges = 0;
int lut_edges = 0;

always @(posedge dut.gclk) gated_edges++;
always @(posedge dut.lut_clk) lut_edges++;

int gated_mark, lut_mark;

task automatic mark_gates();
    gated_mark = gated_edges;
    lut_mark = lut_edges;
endtask

task automatic expect_gates_held(input string what);
    if (gated_edges != gated_mark) fail($sformatf("%s: %0d gated clock edges in conversion", what, gated_edges - gated_mark));
    if (lut_edges != lut_mark) fail($sformatf("%s: %0d LUT clock edges in conversion", what, lut_edges - lut_mark));
endtask

// RESET AND COUNT PORT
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

int counts [15];

task automatic read_counts();
    for (int k = 0; k < COUNT_ENTRIES; k++) port_read(k, counts[k]);
endtask

// LUT ENTRIES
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

// counts and LUT entries for the reference order
task automatic print_counts_masks(input string tag);
    logic [7:0][13:0] m;
    read_counts();
    $write("%s_counts =", tag);
    for (int k = 0; k < 14; k++) $write(" %0d", counts[k]);
    $write("\n");
    read_masks(m);
    $write("%s_masks =", tag);
    for (int k = 0; k < 8; k++) $write(" %04h", m[k]);
    $write("\n");
endtask

// CONVERSION
task automatic put_code(input int code, input logic [7:0][13:0] m, input string what, output bit wrong);
    CODE = 8'(code);
    @(posedge CLK);
    #1;
    wrong = D !== {CODE[4:0], m[CODE[7:5]]};
    if (wrong) fail($sformatf("%s: D is %05h for CODE %0d", what, D, CODE));
endtask

// RUNS
// CAL_START is held for three cycles and taken on the third rising edge, which also takes a write
// of M when m_write >= 0.
task automatic start_run(input int n, input int m_write);
    CAL_N = 4'(n);
    CAL_START = 1'b1;
    repeat (2) @(posedge CLK);
    #1;
    if (m_write >= 0) begin
        if (dut.u_cal.start_edge !== 1'b1) fail("the write of M does not meet the start edge");
        CNT_ADDR  = 4'd14;
        CNT_WDATA = 11'(m_write);
        CNT_WE    = 1'b1;
    end
    @(posedge CLK);
    #1;
    CAL_START = 1'b0;
    CNT_WE    = 1'b0;
endtask

// result 1 for CAL_DONE, 2 for CAL_ERR, 0 for neither
task automatic wait_result(output int result, inout int cycles);
    result = 0;
    while (cycles < RUN_CYCLES) begin
        @(posedge CLK);
        cycles++;
        #1;
        if (CAL_DONE === 1'b1) begin result = 1; break; end
        if (CAL_ERR === 1'b1)  begin result = 2; break; end
    end
    repeat (2) @(posedge CLK);
    #1;
    if (OSCEN !== 1'b0 || DIS !== 14'd0 || MUXEN !== 14'd0) fail("DIS, MUXEN or OSCEN not low after a run");
endtask

`define BP_SORT dut.u_sort
`include "benches/file_reads.svh"
