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
    input  logic              cnt_we_in,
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
    input  logic              ms_done,
    input  logic [11:0]       ms_count,
    input  logic              ms_ovf,
    input  logic              ms_zero,
    input  logic              ms_tmo,

    // bp_sort3s
    output logic [13:0][10:0] counts,
    output logic              new_v,      // count new_k stored at the last edge
    output logic [10:0]       new_count,  // that count, from the file's data register
    output logic [3:0]        new_k,
    output logic              m_start,
    input  logic              m_done,
    input  logic [6:0]        m_val,
    output logic              sort_start,
    input  logic              sort_done,
    input  logic              sort_fail
);
    localparam int WW = $clog2(WAIT);

    initial begin
        if (WAIT < 2 || WAIT > 100) $error("bp_cal: WAIT must be 2..100 cycles");
    end

    typedef enum logic [2:0] {C_IDLE, C_START, C_GAP, C_WAIT, C_MEAS, C_MCALC, C_SORT} cst_t;
    cst_t st;

    logic [2:0]    cs;          // CAL_START synchroniser and edge detector
    logic [6:0]    m_reg;       // count file address 14
    logic [3:0]    ncell;       // CAL_N of the run
    logic [3:0]    mcell;
    logic [13:0]   sel;         // DIS and MUXEN
    logic          probe;
    logic          mixed;       // new M stored, not all 14 counts taken over it yet
    logic [WW-1:0] wcnt;

    assign start_edge = cs[1] && !cs[2];

    // RUN FAILURE
    logic fail;
    always_comb begin
        case (st)
            C_MEAS:  fail = ms_tmo || (ms_done && (ms_ovf || ms_zero));
            C_SORT:  fail = sort_fail;
            default: fail = 1'b0;
        endcase
    end

    // COUNT FILE
    // Port writes are taken in IDLE only, and a window's count when it is stored.
    logic        port_wr, meas_wr;
    logic [13:0] cnt_we;

    assign port_wr = (st == C_IDLE) && cnt_we_in && (cnt_addr < 4'd14);
    assign meas_wr = (st == C_MEAS) && ms_done && !fail && !probe;
    assign cnt_we  = port_wr ? (14'd1 << cnt_addr) : meas_wr ? (14'd1 << mcell) : 14'd0;

    bp_file #(.W(11)) u_counts (
        .clk(gclk), .rst_n(rst_n), .we(cnt_we), .wdata(port_wr ? cnt_wdata : ms_count[10:0]), .q(counts),
        .last(new_count)
    );

    assign dis     = sel;
    assign muxen   = sel;
    assign periods = probe ? 7'd8 : m_reg;

    // CAL_START SYNCHRONISER AND COUNT PORT READ
    // The synchroniser resets to the asserted level, so a CAL_START held high through a reset is
    // not taken as an edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cs <= 3'b111;
        else        cs <= {cs[1:0], cal_start};
    end

    // The read register is clocked through a gate held open. The gate's delay moves its edge later,
    // to where the address arrives through the hold delay that the gated count file puts on it.
    logic rclk;

    sg13g2_lgcp_1 u_cg_rdata (.GCLK(rclk), .CLK(clk), .GATE(1'b1));

    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n) cnt_rdata <= '0;
        else if (cnt_addr < 4'd14) cnt_rdata <= counts[cnt_addr];
        else if (cnt_addr == 4'd14) cnt_rdata <= {4'b0000, m_reg};
        else cnt_rdata <= '0;
    end

    // SEQUENCE
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            st         <= C_IDLE;
            new_v      <= 1'b0;
            new_k      <= '0;
            m_reg      <= '0;
            ncell      <= '0;
            mcell      <= '0;
            sel        <= '0;
            probe      <= 1'b0;
            mixed      <= 1'b0;
            wcnt       <= '0;
            oscen      <= 1'b0;
            cal_done   <= 1'b0;
            cal_err    <= 1'b0;
            run        <= 1'b0;
            arm        <= 1'b0;
            m_start    <= 1'b0;
            sort_start <= 1'b0;
        end else begin
            new_v      <= port_wr || meas_wr;
            new_k      <= port_wr ? cnt_addr : mcell;
            m_start    <= 1'b0;
            sort_start <= 1'b0;

            case (st)
                // Port writes are taken in IDLE only. A write of M on the start edge is the M of
                // the run, for its zero test and its windows.
                C_IDLE: begin
                    if (cnt_we_in && cnt_addr == 4'd14) m_reg <= cnt_wdata[6:0];
                    if (start_edge) begin
                        cal_done <= 1'b0;
                        cal_err  <= 1'b0;
                        ncell    <= cal_n;
                        st       <= C_START;
                    end
                end

                // The start is judged a cycle after its edge, from registers, so that no port
                // input reaches the run's enables within the cycle.
                C_START: begin
                    if (ncell == 4'd0 || ncell > 4'd14 || (ncell != 4'd14 && m_reg == 7'd0)) begin
                        cal_err <= 1'b1;
                        st      <= C_IDLE;
                    end else begin
                        mcell <= '0;
                        probe <= (ncell == 4'd14);
                        mixed <= 1'b0;
                        run   <= 1'b1;
                        st    <= C_GAP;
                    end
                end

                // DIS and MUXEN were all low for one cycle: break before make.
                C_GAP: begin
                    sel[mcell] <= 1'b1;
                    oscen      <= 1'b1;
                    wcnt       <= '0;
                    st         <= C_WAIT;
                end

                C_WAIT: begin
                    wcnt <= wcnt + 1'b1;
                    if (wcnt == WW'(WAIT - 1)) begin
                        arm <= 1'b1;
                        st  <= C_MEAS;
                    end
                end

                // The probe's count stays on ms_count, with arm high, until M is divided from it.
                C_MEAS: begin
                    if (ms_done && !fail) begin
                        sel <= '0;
                        if (probe) begin
                            m_start <= 1'b1;
                            st      <= C_MCALC;
                        end else begin
                            arm <= 1'b0;
                            if (mcell == 4'd13) mixed <= 1'b0;
                            if (mcell + 1'b1 == ncell) begin
                                oscen      <= 1'b0;
                                sort_start <= 1'b1;
                                st         <= C_SORT;
                            end else begin
                                mcell <= mcell + 1'b1;
                                st    <= C_GAP;
                            end
                        end
                    end
                end

                C_MCALC: if (m_done) begin
                    arm   <= 1'b0;
                    m_reg <= m_val;
                    mixed <= 1'b1;
                    probe <= 1'b0;
                    st    <= C_GAP;
                end

                // CAL_DONE rises on the edge after the sort's done, when the LUT already holds
                // the new order, so the first code converted after it uses the new order.
                C_SORT: if (sort_done) begin
                    cal_done <= 1'b1;
                    run      <= 1'b0;
                    st       <= C_IDLE;
                end

                default: st <= C_IDLE;
            endcase

            // Clear M when a full run fails after its probe, so that no partial run can mix
            // windows over two values of M.
            if (fail) begin
                cal_err <= 1'b1;
                run     <= 1'b0;
                arm     <= 1'b0;
                sel     <= '0;
                oscen   <= 1'b0;
                if (mixed) m_reg <= '0;
                st      <= C_IDLE;
            end
        end
    end
endmodule
