// Bucket-Pair logic: measurement, calibration, 3S-CS sort and LUT decoder.
`timescale 1ns / 1ps

module bp_top (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CAL_START,
    input  logic [3:0]  CAL_N,
    input  logic [10:0] N_TARGET,
    input  logic [3:0]  CNT_ADDR,
    input  logic [10:0] CNT_WDATA,
    input  logic        CNT_WE,
    input  logic [7:0]  CODE,
    input  logic        OSC,
    output logic [18:0] D,
    output logic [13:0] DIS,
    output logic [13:0] MUXEN,
    output logic        OSCEN,
    output logic        CAL_DONE,
    output logic        CAL_ERR,
    output logic [10:0] CNT_RDATA
);
    // RESET SYNCHRONISER
    // Reset is asserted at once and released two CLK edges later.
    logic [1:0] rsync;
    logic       rst_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};
    end
    assign rst_n = rsync[1];

    // CLOCK GATES
    // Everything but the synchronisers, CNT_RDATA and the D register is clocked through u_cg_cal. Its
    // enable stays high for one cycle after its terms, so that a flag raised a cycle after its cause
    // is still cleared. The LUT has its own gate, open for its writes and the cycle after.
    logic        gclk, lut_clk;
    logic        run, start_edge, stale_any, lut_we;
    logic        new_v;
    logic        wake, wake_q, lut_we_q;

    assign wake = run || CNT_WE || start_edge || stale_any || new_v;

    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            wake_q   <= 1'b0;
            lut_we_q <= 1'b0;
        end else begin
            wake_q   <= wake;
            lut_we_q <= lut_we;
        end
    end

    sg13g2_lgcp_1 u_cg_cal (.GCLK(gclk), .CLK(CLK), .GATE(wake || wake_q));
    sg13g2_lgcp_1 u_cg_lut (.GCLK(lut_clk), .CLK(CLK), .GATE(lut_we || lut_we_q));

    // BLOCKS
    logic              arm, ms_done, ms_ovf, ms_zero, ms_tmo;
    logic [6:0]        periods, m_val;
    logic [11:0]       ms_count;
    logic [13:0][10:0] counts;
    logic [10:0]       new_count;
    logic              m_start, m_done, sort_start, sort_done, sort_fail;
    logic [3:0]        new_k;
    logic [13:0]       lut_cells;
    logic [2:0]        lut_place;

    bp_cal u_cal (
        .clk(CLK), .gclk(gclk), .rst_n(rst_n), .cal_start(CAL_START), .cal_n(CAL_N),
        .cnt_addr(CNT_ADDR), .cnt_wdata(CNT_WDATA), .cnt_we_in(CNT_WE), .cnt_rdata(CNT_RDATA),
        .dis(DIS), .muxen(MUXEN), .oscen(OSCEN), .cal_done(CAL_DONE), .cal_err(CAL_ERR), .run(run),
        .start_edge(start_edge),
        .arm(arm), .periods(periods),
        .ms_done(ms_done), .ms_count(ms_count), .ms_ovf(ms_ovf), .ms_zero(ms_zero), .ms_tmo(ms_tmo),
        .counts(counts), .new_v(new_v), .new_k(new_k), .new_count(new_count), .m_start(m_start),
        .m_done(m_done), .m_val(m_val), .sort_start(sort_start), .sort_done(sort_done), .sort_fail(sort_fail)
    );

    bp_meas u_meas (
        .clk(gclk), .rst_n(rst_n), .osc(OSC), .arm(arm), .periods(periods),
        .done(ms_done), .count(ms_count), .ovf(ms_ovf), .zero(ms_zero), .tmo(ms_tmo)
    );

    bp_sort3s u_sort (
        .clk(gclk), .rst_n(rst_n), .counts(counts), .new_v(new_v), .new_k(new_k), .new_count(new_count),
        .m_start(m_start), .m_num({N_TARGET, 3'b000}), .m_den(ms_count[10:0]), .m_done(m_done),
        .m_val(m_val), .start(sort_start), .done(sort_done), .fail(sort_fail), .stale_any(stale_any),
        .lut_we(lut_we), .lut_cells(lut_cells), .lut_place(lut_place)
    );

    bp_lut u_lut (
        .clk(CLK), .lut_clk(lut_clk), .rst_n(rst_n), .we(lut_we), .cells(lut_cells),
        .place(lut_place), .run(run), .code(CODE), .d(D)
    );
endmodule
