// Cell currents and the three-stage current-source sort (3S-CS).
`timescale 1ns / 1ps

module bp_sort3s (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [13:0][10:0] counts,
    input  logic [13:0]       cnt_new,   // count k changed at the last edge: its current is stale
    input  logic              start,
    input  logic              abort,
    output logic              s1_done,   // med2 valid; falls one edge after start
    output logic [11:0]       med2,
    output logic              busy,
    output logic              done,
    output logic [6:0][3:0]   ord_a,
    output logic [6:0][3:0]   ord_b,
    output logic              stale_any  // a current is stale or being divided
);
    localparam logic [22:0] NUM = 23'd1 << 22;

    // CURRENT FILE
    logic [13:0][22:0] cur;
    logic [13:0]       stale;
    logic              dv_run, dv_fresh, dv_done, dv_busy;
    logic [13:0]       held;      // the count being divided, one-hot
    logic [22:0]       dv_quo;
    logic              dv_go;
    logic [13:0]       pend, first, below;
    logic [10:0]       den;

    // Keep a quotient only if its count did not change while it was divided.
    // Otherwise the flag stays set and the count is divided again.
    logic        dv_keep;
    assign dv_keep = dv_run && dv_done && dv_fresh && ((cnt_new & held) == 14'd0);

    // A count written at the last edge is divided at once, before its stale flag is set, and the
    // next count starts in the cycle that keeps a quotient. The count being divided is left out of
    // the pick whether or not its quotient is kept, so that the pick does not wait for the keep. The
    // pick is one-hot and selects its count by AND-OR, which keeps it short.
    assign pend = (stale | cnt_new) & ~held;

    always_comb begin
        below[0] = 1'b0;
        for (int k = 1; k < 14; k++) below[k] = below[k-1] | pend[k-1];
        first = pend & ~below;
        den = '0;
        for (int k = 0; k < 14; k++) den = den | (counts[k] & {11{first[k]}});
    end

    assign dv_go = (!dv_run || dv_done) && (pend != 14'd0);

    bp_div #(.NW(23), .DW(11)) u_div (
        .clk(clk), .rst_n(rst_n), .start(dv_go), .num(NUM), .den(den),
        .busy(dv_busy), .done(dv_done), .quo(dv_quo)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cur      <= '0;
            stale    <= '0;
            dv_run   <= 1'b0;
            dv_fresh <= 1'b0;
            held     <= '0;
        end else begin
            for (int k = 0; k < 14; k++) if (dv_keep && held[k]) cur[k] <= dv_quo;
            if (dv_go) begin
                dv_run   <= 1'b1;
                held     <= first;
                dv_fresh <= 1'b1;
            end else if (dv_run) begin
                if ((cnt_new & held) != 14'd0) dv_fresh <= 1'b0;
                if (dv_done) begin
                    dv_run <= 1'b0;
                    held   <= '0;
                end
            end
            stale <= (stale & ~(dv_keep ? held : 14'd0)) | cnt_new;
        end
    end

    assign stale_any = dv_run || (stale != 14'd0);

    // SORT
    // Stages 2 and 3 split every add and compare wider than 13 bits over two cycles, half 0 and
    // half 1. The low half and its carry, or a half's verdict, is registered first while the
    // operands hold still, and the high half follows. The sort runs once a calibration, so the extra
    // cycles cost nothing that matters, and no path of the sort is a wide carry chain.
    typedef enum logic [3:0] {
        S_IDLE, S_ST1, S_MED, S_FRESH, S_SUM, S_ST2, S_GSUM, S_RANK, S_TOT, S_CMP, S_OUT
    } state_t;
    state_t st;

    logic [3:0]        step;
    logic              half;
    logic [13:0][10:0] ac;       // stage 1: counts, sorted in place
    logic [13:0][3:0]  ai;       // stage 1: cell indices
    logic [3:0]        ia, ib;   // stage 2 pipeline: cells of a pair
    logic [22:0]       pa, pb;   //   their currents
    logic [12:0]       slo;      //   low half of the sum, with its carry
    logic [10:0]       pah, pbh; //   high halves of the currents
    logic [6:0][23:0]  sv;       // stage 2: pair sums, sorted in place
    logic [6:0][2:0]   sj;       // stage 2: stage-1 rank of each sum
    logic [5:0]        sw;       // stage 2: swaps of the phase
    logic [2:0][24:0]  gs;       // stage 3: group sums
    logic [2:0][12:0]  gs_l;     //   low halves with their carries
    logic [2:0][12:0]  gs_h;
    logic [2:0][2:0]   gk;       // stage 3: lower stage-1 rank in each group
    logic [25:0]       ta, tb;   // stage 3: halves of the sum of all seven pairs
    logic [12:0]       ta_l, tb_l;
    logic [13:0]       ta_h, tb_h;
    logic [25:0]       tot;      // sum of all seven pairs
    logic [12:0]       tot_l;
    logic [13:0]       tot_h;
    logic [2:0][26:0]  m7;       // stage 3: 7 * group sum
    logic [2:0][12:0]  m7_l;     //   low halves with their borrows
    logic [2:0][14:0]  m7_h;
    logic              l01, l02, l12;
    logic [1:0]        g1, g2, g3;
    logic [1:0]        gt3, gt5; // r > 0 before G3 and before G2: high half above, low half above
    logic [1:0]        eq3, eq5; //   high halves equal
    logic              pos3, pos5;
    logic [6:0][2:0]   rk;       // stage-2 rank of each place in the order

    function automatic logic glt(input logic [24:0] sa, input logic [2:0] ka,
                                 input logic [24:0] sb, input logic [2:0] kb);
        glt = (sa < sb) || (sa == sb && ka < kb);
    endfunction

    function automatic logic [2:0] min3(input logic [2:0] a, input logic [2:0] b);
        min3 = (a < b) ? a : b;
    endfunction

    // the halves of each group's sum and of 7 * the sum, 8 * gs - gs
    logic [2:0][12:0] gs_l_d, gs_h_d, m7_l_d;
    logic [2:0][14:0] m7_h_d;
    for (genvar m = 0; m < 3; m++) begin : g_halves
        assign gs[m]     = {gs_h[m], gs_l[m][11:0]};
        assign m7[m]     = {m7_h[m], m7_l[m][11:0]};
        assign gs_l_d[m] = {1'b0, sv[m][11:0]} + {1'b0, sv[6-m][11:0]};
        assign gs_h_d[m] = {1'b0, sv[m][23:12]} + {1'b0, sv[6-m][23:12]} + 13'(gs_l[m][12]);
        assign m7_l_d[m] = {1'b0, gs[m][8:0], 3'b000} - {1'b0, gs[m][11:0]};
        assign m7_h_d[m] = 15'(gs[m][24:9] - {3'b000, gs[m][24:12]} - 16'(m7_l[m][12]));
    end
    assign ta  = {ta_h, ta_l[11:0]};
    assign tb  = {tb_h, tb_l[11:0]};
    assign tot = {tot_h, tot_l[11:0]};

    // stage 3 order
    logic [6:0][2:0] r2;
    assign r2[0] = 3'd6 - 3'(g1);                        // G1: larger first (r = 0)
    assign r2[1] = 3'(g1);
    assign r2[2] = pos3 ? 3'(g3) : 3'd6 - 3'(g3);         // G3
    assign r2[3] = pos3 ? 3'd6 - 3'(g3) : 3'(g3);
    assign r2[4] = 3'd3;                                  // S
    assign r2[5] = pos5 ? 3'(g2) : 3'd6 - 3'(g2);         // G2
    assign r2[6] = pos5 ? 3'd6 - 3'(g2) : 3'(g2);

    // r before G3 is 7 * g(G1) - 2 * tot, before G2 it is 2 * tot - 7 * g(G2)
    logic [26:0] x3, x5, tot2;
    assign x3   = m7[g1];
    assign x5   = m7[g2];
    assign tot2 = {tot, 1'b0};

    assign busy = (st != S_IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st      <= S_IDLE;
            step    <= '0;
            half    <= 1'b0;
            ac      <= '0;
            ai      <= '0;
            ia      <= '0;
            ib      <= '0;
            pa      <= '0;
            pb      <= '0;
            slo     <= '0;
            pah     <= '0;
            pbh     <= '0;
            sv      <= '0;
            sj      <= '0;
            sw      <= '0;
            gs_l    <= '0;
            gs_h    <= '0;
            gk      <= '0;
            ta_l    <= '0;
            ta_h    <= '0;
            tb_l    <= '0;
            tb_h    <= '0;
            tot_l   <= '0;
            tot_h   <= '0;
            m7_l    <= '0;
            m7_h    <= '0;
            l01     <= 1'b0;
            l02     <= 1'b0;
            l12     <= 1'b0;
            g1      <= '0;
            g2      <= '0;
            g3      <= '0;
            gt3     <= '0;
            gt5     <= '0;
            eq3     <= '0;
            eq5     <= '0;
            pos3    <= 1'b0;
            pos5    <= 1'b0;
            rk      <= '0;
            s1_done <= 1'b0;
            med2    <= '0;
            done    <= 1'b0;
            for (int p = 0; p < 7; p++) begin
                ord_a[p] <= 4'(2 * p);
                ord_b[p] <= 4'(2 * p + 1);
            end
        end else begin
            done <= 1'b0;
            if (abort) begin
                st      <= S_IDLE;
                s1_done <= 1'b0;
            end else begin
                case (st)
                    S_IDLE: if (start) begin
                        for (int k = 0; k < 14; k++) begin
                            ac[k] <= counts[k];
                            ai[k] <= 4'(k);
                        end
                        step    <= '0;
                        s1_done <= 1'b0;
                        st      <= S_ST1;
                    end

                    // stage 1, one transposition phase a cycle
                    S_ST1: begin
                        for (int p = 0; p < 13; p++) begin
                            if ((p % 2) == int'(step[0])) begin
                                if (ac[p] < ac[p+1] || (ac[p] == ac[p+1] && ai[p] > ai[p+1])) begin
                                    ac[p]   <= ac[p+1];
                                    ac[p+1] <= ac[p];
                                    ai[p]   <= ai[p+1];
                                    ai[p+1] <= ai[p];
                                end
                            end
                        end
                        step <= step + 1'b1;
                        if (step == 4'd13) st <= S_MED;
                    end

                    // the median's sum, for bp_cal's check, from the 7th and 8th counts
                    S_MED: begin
                        med2    <= {1'b0, ac[6]} + {1'b0, ac[7]};
                        s1_done <= 1'b1;
                        st      <= S_FRESH;
                    end

                    S_FRESH: if (!stale_any && cnt_new == 14'd0) begin
                        for (int j = 0; j < 7; j++) sj[j] <= 3'(j);
                        step <= '0;
                        half <= 1'b0;
                        st   <= S_SUM;
                    end

                    // stage 2, pair sums in a four-cycle pipeline, one pair a cycle: cells, currents,
                    // low half, high half. Each sum enters sv[6] while the earlier ones shift down, so
                    // pair j ends in sv[j].
                    S_SUM: begin
                        ia  <= ai[step[2:0]];
                        ib  <= ai[4'd13 - step];
                        pa  <= cur[ia];
                        pb  <= cur[ib];
                        slo <= {1'b0, pa[11:0]} + {1'b0, pb[11:0]};
                        pah <= pa[22:12];
                        pbh <= pb[22:12];
                        if (step >= 4'd3) sv <= {{{1'b0, pah} + {1'b0, pbh} + 12'(slo[12]), slo[11:0]}, sv[6:1]};
                        step <= step + 1'b1;
                        if (step == 4'd9) begin
                            step <= '0;
                            st   <= S_ST2;
                        end
                    end

                    // stage 2, seven transposition phases, each a compare and then its swaps
                    S_ST2: begin
                        if (!step[0]) begin
                            for (int p = 0; p < 6; p++)
                                sw[p] <= ((p % 2) == int'(step[1])) &&
                                         (sv[p] > sv[p+1] || (sv[p] == sv[p+1] && sj[p] > sj[p+1]));
                        end else begin
                            for (int p = 0; p < 6; p++) begin
                                if (sw[p]) begin
                                    sv[p]   <= sv[p+1];
                                    sv[p+1] <= sv[p];
                                    sj[p]   <= sj[p+1];
                                    sj[p+1] <= sj[p];
                                end
                            end
                        end
                        step <= step + 1'b1;
                        if (step == 4'd13) st <= S_GSUM;
                    end

                    // stage 3, group m of stage-2 ranks m and 6 - m
                    S_GSUM: begin
                        for (int m = 0; m < 3; m++) begin
                            if (!half) begin
                                gs_l[m] <= gs_l_d[m];
                                gk[m]   <= min3(sj[m], sj[6-m]);
                            end else begin
                                gs_h[m] <= gs_h_d[m];
                            end
                        end
                        half <= !half;
                        if (half) st <= S_RANK;
                    end

                    // rank the groups, G1 smallest and G3 largest; sums for r
                    S_RANK: begin
                        if (!half) begin
                            l01 <= glt(gs[0], gk[0], gs[1], gk[1]);
                            l02 <= glt(gs[0], gk[0], gs[2], gk[2]);
                            l12 <= glt(gs[1], gk[1], gs[2], gk[2]);
                            ta_l <= {1'b0, gs[0][11:0]} + {1'b0, gs[1][11:0]};
                            tb_l <= {1'b0, gs[2][11:0]} + {1'b0, sv[3][11:0]};
                            m7_l <= m7_l_d;
                        end else begin
                            if (l01 && l02)       g1 <= 2'd0;
                            else if (!l01 && l12) g1 <= 2'd1;
                            else                  g1 <= 2'd2;
                            if (!l01 && !l02)     g3 <= 2'd0;
                            else if (l01 && !l12) g3 <= 2'd1;
                            else                  g3 <= 2'd2;
                            if (l01 != l02)       g2 <= 2'd0;
                            else if (l01 == l12)  g2 <= 2'd1;
                            else                  g2 <= 2'd2;
                            ta_h <= {1'b0, gs[0][24:12]} + {1'b0, gs[1][24:12]} + 14'(ta_l[12]);
                            tb_h <= {1'b0, gs[2][24:12]} + {2'b00, sv[3][23:12]} + 14'(tb_l[12]);
                            m7_h <= m7_h_d;
                        end
                        half <= !half;
                        if (half) st <= S_TOT;
                    end

                    S_TOT: begin
                        if (!half) tot_l <= {1'b0, ta[11:0]} + {1'b0, tb[11:0]};
                        else       tot_h <= ta[25:12] + tb[25:12] + 14'(tot_l[12]);
                        half <= !half;
                        if (half) st <= S_CMP;
                    end

                    // signs of r before G3 and G2, from the two halves of each comparison
                    S_CMP: begin
                        if (!half) begin
                            gt3 <= {x3[26:13] > tot2[26:13], x3[12:0] > tot2[12:0]};
                            eq3 <= {x3[26:13] == tot2[26:13], 1'b0};
                            gt5 <= {tot2[26:13] > x5[26:13], tot2[12:0] > x5[12:0]};
                            eq5 <= {tot2[26:13] == x5[26:13], 1'b0};
                        end else begin
                            pos3 <= gt3[1] || (eq3[1] && gt3[0]);
                            pos5 <= gt5[1] || (eq5[1] && gt5[0]);
                        end
                        half <= !half;
                        if (half) st <= S_OUT;
                    end

                    S_OUT: begin
                        if (!half) begin
                            for (int p = 0; p < 7; p++) rk[p] <= sj[r2[p]];
                        end else begin
                            for (int p = 0; p < 7; p++) begin
                                ord_a[p] <= ai[rk[p]];
                                ord_b[p] <= ai[4'd13 - 4'(rk[p])];
                            end
                            done <= 1'b1;
                            st   <= S_IDLE;
                        end
                        half <= !half;
                    end

                    default: st <= S_IDLE;
                endcase
            end
        end
    end
endmodule
