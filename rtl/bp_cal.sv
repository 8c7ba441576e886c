// bp_cal: the calibration sequence and the count file.
//
// Count file: 14 counts of 11 bits (cnt[0..13]) and M (7 bits), all cleared by reset. The count port
// addresses them: CNT_ADDR 0..13 the counts, 14 M (CNT_WDATA[6:0]), 15 reads 0. CNT_RDATA is the
// addressed entry, registered (one cycle). Writes (CNT_WE high at a rising CLK edge) are taken in
// IDLE only; a write during a run is dropped. A written or measured count marks its current stale
// (cnt_new to bp_sort3s).
//
// CAL_START passes a two-flop synchroniser and is taken on its rising edge in IDLE; an edge during a
// run is ignored. An accepted CAL_START clears CAL_DONE and CAL_ERR and latches CAL_N:
// - CAL_N outside 1..14: CAL_ERR at once (the run does not start).
// - CAL_N = 14: the probe measures cell 0 over 8 periods (c0); M = floor(8 * N_TARGET / c0),
//   clamped to 1..127, is written to the count file's M and used for every cell of the run.
// - CAL_N = 1..13: no probe; the stored M is used. A stored M of 0 (none stored): CAL_ERR at once.
//   The counts kept in the file (cells CAL_N..13) were taken, or written, over that same M, so the
//   run never mixes windows of different lengths. Retained counts are valid only at the supply and
//   temperature at which they were taken: after either moves, run a full calibration (CAL_N = 14).
// For each cell i = 0..CAL_N-1 (after the probe): one cycle with DIS, MUXEN all low (break before
// make), then DIS_i, MUXEN_i and OSCEN high at one rising edge; WAIT rising edges later `arm` rises
// (bp_meas's window starts there); when bp_meas is done the count is stored as cnt[i] and arm falls.
// After the last cell DIS, MUXEN and OSCEN fall, and bp_sort3s sorts all 14 counts (stage 1); the 14
// counts are checked, one a cycle, against the median (the mean of the 7th and 8th smallest, from
// stage 1), while the sort goes on; when it ends and no check failed, the LUT is written and
// CAL_DONE rises at the same edge.
// Errors: CAL_ERR, the LUT keeps what it held; the run goes to IDLE.
// - no OSC rise for 256 cycles in a window (bp_meas tmo);
// - a count past 2047 (bp_meas ovf), or a count of 0;
// - any of the 14 counts c outside +-20 % of the median med = (c7 + c8) / 2 (c7, c8 the 7th and 8th
//   smallest): the check |2c - (c7 + c8)| * 5 <= c7 + c8 is |c - med| * 5 <= med, exactly;
// - CAL_N out of range, or CAL_N < 14 with no M stored.
// If a full run fails after its new M was written but before all 14 counts were stored under it,
// M is cleared to 0, so that no later partial run can mix the two windows.
// Every exit (done, error, reset) passes through IDLE, where DIS, MUXEN and OSCEN are low and `run`
// (D forced to 0 by bp_lut, so unmeasured cells steer to IOUTN) is low.
// N_TARGET is read when the probe ends; hold it steady during a run.
`timescale 1ns / 1ps

module bp_cal #(
    parameter int WAIT = 32   // settling wait in CLK cycles, at most 100 (0.4 us at 250 MHz)
) (
    input  logic              clk,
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
    // bp_meas
    output logic              arm,
    output logic [6:0]        periods,
    output logic              mcalc,
    input  logic              m_done,
    input  logic [6:0]        m_val,
    input  logic              ms_done,
    input  logic [11:0]       ms_count,
    input  logic              ms_ovf,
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
        C_IDLE, C_GAP, C_WAIT, C_MEAS, C_MCALC, C_SORT1, C_CHECK, C_SORT2
    } cst_t;
    cst_t st;

    logic [2:0]  cs;          // CAL_START synchroniser and edge detector
    logic        start_edge;
    logic [6:0]  m_reg;       // stored M (count file, address 14)
    logic [3:0]  ncell;       // CAL_N latched
    logic [3:0]  mcell;       // cell being measured
    logic        probe;       // this window is the probe
    logic        mixed;       // new M written, not all 14 counts stored under it yet
    logic [6:0]  wcnt;
    logic [3:0]  chk;
    logic        chk_bad;
    logic        sorted;

    assign start_edge = cs[1] && !cs[2];

    // One count's check against the median: |2c - med2| * 5 <= med2, and c != 0.
    logic [10:0] cc;
    logic [12:0] dev2;
    logic [15:0] dev5;
    logic        c_bad;
    always_comb begin
        cc    = counts[chk];
        dev2  = ({1'b0, cc, 1'b0} >= {1'b0, med2}) ? ({1'b0, cc, 1'b0} - {1'b0, med2})
                                                   : ({1'b0, med2} - {1'b0, cc, 1'b0});
        dev5  = {dev2, 2'b00} + {3'b000, dev2};
        c_bad = (cc == 11'd0) || (dev5 > {4'b0000, med2});
    end

    // A run fails: timeout, overflow or zero count in a window, a count off the median, or a lost state.
    logic fail;
    always_comb begin
        case (st)
            C_IDLE, C_GAP, C_WAIT, C_MCALC, C_SORT1, C_SORT2: fail = 1'b0;
            C_MEAS:  fail = ms_tmo || (ms_done && (ms_ovf || ms_count == 12'd0));
            C_CHECK: fail = (chk == 4'd13) && (chk_bad || c_bad);
            default: fail = 1'b1;
        endcase
    end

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

    always_ff @(posedge clk or negedge rst_n) begin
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
                        if (cal_n == 4'd0 || cal_n > 4'd14 || (cal_n != 4'd14 && m_reg == 7'd0)) begin
                            cal_err <= 1'b1;
                        end else begin
                            ncell   <= cal_n;
                            mcell   <= '0;
                            probe   <= (cal_n == 4'd14);
                            periods <= (cal_n == 4'd14) ? 7'd8 : m_reg;
                            mixed   <= 1'b0;
                            run     <= 1'b1;
                            st      <= C_GAP;
                        end
                    end
                end

                C_GAP: begin
                    dis[mcell]   <= 1'b1;
                    muxen[mcell] <= 1'b1;
                    oscen       <= 1'b1;
                    wcnt        <= '0;
                    st          <= C_WAIT;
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
                                st   <= C_GAP;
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

                C_SORT1: if (s1_done) begin
                    chk     <= '0;
                    chk_bad <= 1'b0;
                    st      <= C_CHECK;
                end

                C_CHECK: begin
                    if (c_bad) chk_bad <= 1'b1;
                    chk <= chk + 1'b1;
                    if (chk == 4'd13 && !fail) st <= C_SORT2;
                end

                C_SORT2: if (sorted || sort_done) begin
                    lut_we   <= 1'b1;
                    cal_done <= 1'b1;
                    run      <= 1'b0;
                    st       <= C_IDLE;
                end

                default: ;
            endcase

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
