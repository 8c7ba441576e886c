// Calibration sequence, count file and count port of the Bucket-Pair logic.
`timescale 1ns / 1ps

module bp_cal #(
    parameter int WAIT = 12   // mux and ring settle in about 15 ns (osc bench); 48 ns leaves 3x that
) (
    input  logic              clk,        // free clock: CAL_START synchroniser and count-port read
    input  logic              gclk,       // gated clock: everything else
    input  logic              rst_n,
    input  logic              cal_start,
    input  logic [3:0]        cal_n,
    input  logic [3:0]        cnt_addr,
    input  logic [10:0]       cnt_wdata,
    input  logic              cnt_we,
    output logic [10:0]       cnt_rdata,
    output logic [13:0]       dis,
    output logic [13:0]       muxen,
    output logic              oscen,
    output logic              cal_done,
    output logic              cal_err,
    output logic              run,
    output logic              start_edge,

    // bp_meas
    output logic              arm,
    output logic [6:0]        periods,
    output logic              mcalc,
    input  logic              m_done,
    input  logic [6:0]        m_val,
    input  logic              ms_done,
    input  logic [11:0]       ms_count,
    input  logic              ms_ovf,
    input  logic              ms_zero,
    input  logic              ms_tmo,

    // bp_sort3s
    output logic [13:0][10:0] counts,
    output logic [13:0]       cnt_new,
    output logic              sort_start,
    output logic              sort_abort,
    input  logic              s1_done,
    input  logic [11:0]       med2,
    input  logic              sort_done,

    // bp_lut
    output logic              lut_we
);
    initial begin
        if (WAIT < 2 || WAIT > 100) $error("bp_cal: WAIT must be 2..100 cycles");
    end

    typedef enum logic [3:0] {
        C_IDLE, C_START, C_GAP, C_WAIT, C_MEAS, C_MCALC, C_SORT1, C_CHECK, C_SORT2
    } cst_t;
    cst_t st;

    logic [2:0]  cs;          // CAL_START synchroniser and edge detector
    logic [6:0]  m_reg;       // count file address 14
    logic [6:0]  m_now;
    logic [3:0]  ncell;       // CAL_N of the run
    logic [3:0]  mcell;
    logic        probe;
    logic        mixed;       // new M stored, not all 14 counts taken over it yet
    logic [6:0]  wcnt;
    logic [4:0]  chk;
    logic        chk_bad;
    logic        sorted;

    assign start_edge = cs[1] && !cs[2];

    // Take M from a port write on the start edge itself, for the zero test and the windows, so that
    // a run never counts over the M that the same edge replaces.
    assign m_now = (cnt_we && cnt_addr == 4'd14) ? cnt_wdata[6:0] : m_reg;

    // MEDIAN CHECK
    // |c - median| <= median / 5 is 2 * med2 <= 5c <= 3 * med2 exactly, with med2 the sum of the 7th
    // and 8th counts, and a zero count fails. The bounds are registered when stage 1 ends. Each count
    // is picked, multiplied and compared in three cycles, one count a cycle, and the verdict is
    // registered before it reaches the run's enables.
    logic [13:0] lo2, hi3;    // 2 * med2, 3 * med2
    logic [10:0] cc;          // count picked
    logic [13:0] c5;          // 5 * count
    logic        cc_valid, c_valid, c_zero;
    logic        c_bad, chk_fail;

    assign c_bad = c_valid && (c_zero || c5 < lo2 || c5 > hi3);

    // RUN FAILURE
    logic fail;
    always_comb begin
        case (st)
            C_IDLE, C_START, C_GAP, C_WAIT, C_MCALC, C_SORT1, C_SORT2: fail = 1'b0;
            C_MEAS:  fail = ms_tmo || (ms_done && (ms_ovf || ms_zero));
            C_CHECK: fail = (chk == 5'd17) && chk_fail;
            default: fail = 1'b1;
        endcase
    end

    // CAL_START SYNCHRONISER AND COUNT PORT READ
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cs <= '0;
        else        cs <= {cs[1:0], cal_start};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cnt_rdata <= '0;
        else if (cnt_addr < 4'd14) cnt_rdata <= counts[cnt_addr];
        else if (cnt_addr == 4'd14) cnt_rdata <= {4'b0000, m_reg};
        else cnt_rdata <= '0;
    end

    // SEQUENCE
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            st         <= C_IDLE;
            counts     <= '0;
            cnt_new    <= '0;
            m_reg      <= '0;
            ncell      <= '0;
            mcell      <= '0;
            probe      <= 1'b0;
            mixed      <= 1'b0;
            wcnt       <= '0;
            chk        <= '0;
            chk_bad    <= 1'b0;
            lo2        <= '0;
            hi3        <= '0;
            cc         <= '0;
            c5         <= '0;
            cc_valid   <= 1'b0;
            c_valid    <= 1'b0;
            c_zero     <= 1'b0;
            chk_fail   <= 1'b0;
            sorted     <= 1'b0;
            dis        <= '0;
            muxen      <= '0;
            oscen      <= 1'b0;
            cal_done   <= 1'b0;
            cal_err    <= 1'b0;
            run        <= 1'b0;
            arm        <= 1'b0;
            periods    <= '0;
            mcalc      <= 1'b0;
            sort_start <= 1'b0;
            sort_abort <= 1'b0;
            lut_we     <= 1'b0;
        end else begin
            cnt_new    <= '0;
            mcalc      <= 1'b0;
            sort_start <= 1'b0;
            sort_abort <= 1'b0;
            lut_we     <= 1'b0;
            if (sort_done) sorted <= 1'b1;

            case (st)
                // port writes in IDLE only
                C_IDLE: begin
                    if (cnt_we && cnt_addr < 4'd14) begin
                        counts[cnt_addr]  <= cnt_wdata;
                        cnt_new[cnt_addr] <= 1'b1;
                    end else if (cnt_we && cnt_addr == 4'd14) begin
                        m_reg <= cnt_wdata[6:0];
                    end
                    if (start_edge) begin
                        cal_done <= 1'b0;
                        cal_err  <= 1'b0;
                        ncell    <= cal_n;
                        periods  <= m_now;
                        st       <= C_START;
                    end
                end

                // The start is judged a cycle after its edge, from registers, so that no port
                // input reaches the run's enables within the cycle.
                C_START: begin
                    if (ncell == 4'd0 || ncell > 4'd14 || (ncell != 4'd14 && periods == 7'd0)) begin
                        cal_err <= 1'b1;
                        st      <= C_IDLE;
                    end else begin
                        mcell   <= '0;
                        probe   <= (ncell == 4'd14);
                        if (ncell == 4'd14) periods <= 7'd8;
                        mixed   <= 1'b0;
                        run     <= 1'b1;
                        st      <= C_GAP;
                    end
                end

                // DIS and MUXEN were all low for one cycle: break before make.
                C_GAP: begin
                    dis[mcell]   <= 1'b1;
                    muxen[mcell] <= 1'b1;
                    oscen        <= 1'b1;
                    wcnt         <= '0;
                    st           <= C_WAIT;
                end

                C_WAIT: begin
                    wcnt <= wcnt + 1'b1;
                    if (wcnt == 7'(WAIT - 1)) begin
                        arm <= 1'b1;
                        st  <= C_MEAS;
                    end
                end

                C_MEAS: begin
                    if (ms_done && !fail) begin
                        arm   <= 1'b0;
                        dis   <= '0;
                        muxen <= '0;
                        if (probe) begin
                            mcalc <= 1'b1;
                            st    <= C_MCALC;
                        end else begin
                            counts[mcell]  <= ms_count[10:0];
                            cnt_new[mcell] <= 1'b1;
                            if (mcell == 4'd13) mixed <= 1'b0;
                            if (mcell + 1'b1 == ncell) begin
                                oscen      <= 1'b0;
                                sort_start <= 1'b1;
                                sorted     <= 1'b0;
                                st         <= C_SORT1;
                            end else begin
                                mcell <= mcell + 1'b1;
                                st    <= C_GAP;
                            end
                        end
                    end
                end

                C_MCALC: if (m_done) begin
                    m_reg   <= m_val;
                    periods <= m_val;
                    mixed   <= 1'b1;
                    probe   <= 1'b0;
                    st      <= C_GAP;
                end

                // Wait until sort_start has fallen: until the sort takes the start, s1_done still
                // holds the flag of the previous sort, whose median is stale.
                C_SORT1: if (s1_done && !sort_start) begin
                    lo2      <= {1'b0, med2, 1'b0};
                    hi3      <= {2'b00, med2} + {1'b0, med2, 1'b0};
                    chk      <= '0;
                    chk_bad  <= 1'b0;
                    chk_fail <= 1'b0;
                    cc_valid <= 1'b0;
                    c_valid  <= 1'b0;
                    st       <= C_CHECK;
                end

                // count chk is picked, count chk - 1 multiplied, count chk - 2 compared
                C_CHECK: begin
                    cc       <= (chk < 5'd14) ? counts[chk[3:0]] : 11'd0;
                    cc_valid <= (chk < 5'd14);
                    c5       <= {1'b0, cc, 2'b00} + {3'b000, cc};
                    c_zero   <= (cc == 11'd0);
                    c_valid  <= cc_valid;
                    if (c_bad) chk_bad <= 1'b1;
                    if (chk == 5'd16) chk_fail <= chk_bad;
                    chk <= chk + 1'b1;
                    if (chk == 5'd17 && !fail) st <= C_SORT2;
                end

                C_SORT2: if (sorted || sort_done) begin
                    lut_we   <= 1'b1;
                    cal_done <= 1'b1;
                    run      <= 1'b0;
                    st       <= C_IDLE;
                end

                default: ;
            endcase

            // Clear M when a full run fails after its probe, so that no partial run can mix
            // windows over two values of M.
            if (fail) begin
                cal_err    <= 1'b1;
                run        <= 1'b0;
                arm        <= 1'b0;
                dis        <= '0;
                muxen      <= '0;
                oscen      <= 1'b0;
                sort_abort <= 1'b1;
                if (mixed) m_reg <= '0;
                st         <= C_IDLE;
            end
        end
    end
endmodule
