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
    // enable stays high for one cycle after its terms, so that a flag raised a cycle after its cause,
    // such as lut_we or sort_abort on the edge that clears run, is still cleared. The LUT has its own
    // gate, open for its write and the cycle after.
    logic        gclk, lut_clk;
    logic        run, start_edge, stale_any, lut_we;
    logic [13:0] cnt_new;
    logic        wake, wake_q, lut_we_q;

    assign wake = run || CNT_WE || start_edge || stale_any || (cnt_new != 14'd0);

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
    logic              arm, mcalc, m_done, ms_done, ms_ovf, ms_zero, ms_tmo;
    logic [6:0]        periods, m_val;
    logic [11:0]       ms_count, med2;
    logic [13:0][10:0] counts;
    logic              sort_start, sort_abort, s1_done, sort_done;
    logic [6:0][3:0]   ord_a, ord_b;

    bp_cal u_cal (
        .clk(CLK), .gclk(gclk), .rst_n(rst_n), .cal_start(CAL_START), .cal_n(CAL_N),
        .cnt_addr(CNT_ADDR), .cnt_wdata(CNT_WDATA), .cnt_we(CNT_WE), .cnt_rdata(CNT_RDATA),
        .dis(DIS), .muxen(MUXEN), .oscen(OSCEN), .cal_done(CAL_DONE), .cal_err(CAL_ERR), .run(run),
        .start_edge(start_edge),
        .arm(arm), .periods(periods), .mcalc(mcalc), .m_done(m_done), .m_val(m_val),
        .ms_done(ms_done), .ms_count(ms_count), .ms_ovf(ms_ovf), .ms_zero(ms_zero), .ms_tmo(ms_tmo),
        .counts(counts), .cnt_new(cnt_new), .sort_start(sort_start), .sort_abort(sort_abort),
        .s1_done(s1_done), .med2(med2), .sort_done(sort_done), .lut_we(lut_we)
    );

    bp_meas u_meas (
        .clk(gclk), .rst_n(rst_n), .osc(OSC), .arm(arm), .periods(periods),
        .done(ms_done), .count(ms_count), .ovf(ms_ovf), .zero(ms_zero), .tmo(ms_tmo),
        .n_target(N_TARGET), .mcalc(mcalc), .m_done(m_done), .m_val(m_val)
    );

    bp_sort3s u_sort (
        .clk(gclk), .rst_n(rst_n), .counts(counts), .cnt_new(cnt_new),
        .start(sort_start), .abort(sort_abort), .s1_done(s1_done), .med2(med2),
        .busy(), .done(sort_done), .ord_a(ord_a), .ord_b(ord_b), .stale_any(stale_any)
    );

    bp_lut u_lut (
        .clk(CLK), .lut_clk(lut_clk), .rst_n(rst_n), .we(lut_we), .ord_a(ord_a), .ord_b(ord_b),
        .run(run), .code(CODE), .d(D)
    );
endmodule
