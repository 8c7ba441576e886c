// Oscillator window counter.
`timescale 1ns / 1ps

module bp_meas (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osc,
    input  logic        arm,       // rising-domain arm: bp_cal's flop
    input  logic [6:0]  periods,   // M for this window (8 for the probe)
    output logic        done,
    output logic [11:0] count,
    output logic        ovf,
    output logic        zero,
    output logic        tmo
);
    typedef enum logic [1:0] {W_DROP, W_START, W_COUNT, W_DONE} wst_t;

    // RISING DOMAIN
    logic        r1, r2, r3;       // synchroniser and edge detector
    logic        ar1, ar2;         // arm, delayed to line up with the detector
    logic        ev_r;
    wst_t        st_r;
    logic [6:0]  per_r;
    logic [10:0] cnt_r;

    assign ev_r = r2 && !r3 && ar2;   // a rise sampled after the arm edge

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r1 <= 1'b0; r2 <= 1'b0; r3 <= 1'b0;
            ar1 <= 1'b0; ar2 <= 1'b0;
        end else begin
            r1 <= osc; r2 <= r1; r3 <= r2;
            ar1 <= arm; ar2 <= ar1;
        end
    end

    // drop one period, then count M
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st_r  <= W_DROP;
            per_r <= '0;
            cnt_r <= '0;
        end else if (!arm) begin
            st_r  <= W_DROP;
            per_r <= '0;
            cnt_r <= '0;
        end else begin
            case (st_r)
                W_DROP:  if (ev_r) st_r <= W_START;
                W_START: if (ev_r) begin
                    st_r  <= W_COUNT;
                    cnt_r <= '0;
                    per_r <= '0;
                end
                W_COUNT: begin
                    if (cnt_r != 11'h7FF) cnt_r <= cnt_r + 1'b1;
                    if (ev_r) begin
                        per_r <= per_r + 1'b1;
                        if (per_r == periods - 1'b1) st_r <= W_DONE;
                    end
                end
                default: ;
            endcase
        end
    end

    // FALLING DOMAIN
    // Only arm and periods - 1 cross from the rising domain, each into a flop of its own. periods is
    // still for the whole run, so its decrement is the only logic in that half period.
    logic        f1, f2, f3;
    logic        af0, af1, af2;    // af0 is the falling domain's arm flop
    logic [6:0]  per_last_f;       // per_last, taken into the falling domain
    logic        ev_f, ev_f_q;
    wst_t        st_f;
    logic [6:0]  per_f;
    logic [10:0] cnt_f;

    assign ev_f = f2 && !f3 && af2;   // a rise sampled after the arm edge

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            f1 <= 1'b0; f2 <= 1'b0; f3 <= 1'b0;
            af0 <= 1'b0; af1 <= 1'b0; af2 <= 1'b0;
            per_last_f <= '0;
            ev_f_q <= 1'b0;
        end else begin
            f1 <= osc; f2 <= f1; f3 <= f2;
            af0 <= arm; af1 <= af0; af2 <= af1;
            per_last_f <= periods - 1'b1;
            ev_f_q <= ev_f && (st_f != W_DONE);
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st_f  <= W_DROP;
            per_f <= '0;
            cnt_f <= '0;
        end else if (!af0) begin
            st_f  <= W_DROP;
            per_f <= '0;
            cnt_f <= '0;
        end else begin
            case (st_f)
                W_DROP:  if (ev_f) st_f <= W_START;
                W_START: if (ev_f) begin
                    st_f  <= W_COUNT;
                    cnt_f <= '0;
                    per_f <= '0;
                end
                W_COUNT: begin
                    if (cnt_f != 11'h7FF) cnt_f <= cnt_f + 1'b1;
                    if (ev_f) begin
                        per_f <= per_f + 1'b1;
                        if (per_f == per_last_f) st_f <= W_DONE;
                    end
                end
                default: ;
            endcase
        end
    end

    // HAND-OVER TO THE RISING DOMAIN
    // The falling domain's state and count are taken on the next rising edge, so nothing from the
    // falling edge reaches the count file in half a period. The edges counted are those of the
    // window, so the count does not change, only its latency.
    logic        f_done, ev_fr;
    logic [10:0] cnt_fr;
    logic [11:0] sum;

    // Both counts are still once done is set, so the sum needs no register of its own.
    assign sum   = {1'b0, cnt_r} + {1'b0, cnt_fr};
    assign count = sum;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            f_done <= 1'b0;
            ev_fr  <= 1'b0;
            cnt_fr <= '0;
            done   <= 1'b0;
            ovf    <= 1'b0;
            zero   <= 1'b0;
        end else if (!arm) begin
            f_done <= 1'b0;
            ev_fr  <= 1'b0;
            cnt_fr <= '0;
            done   <= 1'b0;
            ovf    <= 1'b0;
            zero   <= 1'b0;
        end else begin
            f_done <= (st_f == W_DONE);
            ev_fr  <= ev_f_q;
            cnt_fr <= cnt_f;
            done   <= (st_r == W_DONE) && f_done;
            ovf    <= sum > 12'd2047;
            zero   <= (cnt_r == 11'd0) && (cnt_fr == 11'd0);
        end
    end

    // TIMEOUT
    logic [8:0] idle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            idle <= '0;
            tmo  <= 1'b0;
        end else if (!arm) begin
            idle <= '0;
            tmo  <= 1'b0;
        end else if ((ev_r && st_r != W_DONE) || ev_fr || done) begin
            idle <= '0;
        end else if (idle == 9'd255) begin
            tmo <= 1'b1;
        end else begin
            idle <= idle + 1'b1;
        end
    end
endmodule
