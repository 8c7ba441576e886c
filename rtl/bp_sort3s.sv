// Cell currents and the three-stage current-source sort (3S-CS).
`timescale 1ns / 1ps

module bp_sort3s (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [13:0][10:0] counts,
    input  logic [13:0]       cnt_new,   // count k changed this cycle: its current is stale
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
    logic [3:0]        dv_idx;
    logic [22:0]       dv_quo;
    logic              dv_go;
    logic [3:0]        dv_pick;

    function automatic logic [3:0] lowest(input logic [13:0] v);
        lowest = 4'd0;
        for (int k = 13; k >= 0; k--)
            if (v[k]) lowest = 4'(k);
    endfunction

    assign dv_pick = lowest(stale);
    assign dv_go   = !dv_run && (stale != 14'd0);

    // Keep a quotient only if its count did not change while it was divided.
    // Otherwise the flag stays set and the count is divided again.
    logic        dv_keep;
    logic [13:0] clr;
    assign dv_keep = dv_run && dv_done && dv_fresh && !cnt_new[dv_idx];
    assign clr     = dv_keep ? (14'd1 << dv_idx) : 14'd0;

    bp_div #(.NW(23), .DW(11)) u_div (
        .clk(clk), .rst_n(rst_n), .start(dv_go), .num(NUM), .den(counts[dv_pick]),
        .busy(dv_busy), .done(dv_done), .quo(dv_quo)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cur      <= '0;
            stale    <= '0;
            dv_run   <= 1'b0;
            dv_fresh <= 1'b0;
            dv_idx   <= '0;
        end else begin
            if (dv_go) begin
                dv_run   <= 1'b1;
                dv_idx   <= dv_pick;
                dv_fresh <= !cnt_new[dv_pick];
            end else if (dv_run) begin
                if (cnt_new[dv_idx]) dv_fresh <= 1'b0;
                if (dv_done) begin
                    dv_run <= 1'b0;
                    if (dv_keep) cur[dv_idx] <= dv_quo;
                end
            end
            stale <= (stale & ~clr) | cnt_new;
        end
    end

    assign stale_any = dv_run || (stale != 14'd0);

    // SORT
    typedef enum logic [3:0] {
        S_IDLE, S_ST1, S_FRESH, S_SUM, S_ST2, S_GSUM, S_RANK, S_MUL, S_CMP, S_OUT
    } state_t;
    state_t st;

    logic [3:0]        step;
    logic [13:0][10:0] ac;       // stage 1: counts, sorted in place
    logic [13:0][3:0]  ai;       // stage 1: cell indices
    logic [6:0][23:0]  sv;       // stage 2: pair sums, sorted in place
    logic [6:0][2:0]   sj;       // stage 2: stage-1 rank of each sum
    logic [2:0][24:0]  gs;       // stage 3: group sums
    logic [2:0][2:0]   gk;       // stage 3: lower stage-1 rank in each group
    logic [25:0]       tot;      // sum of all seven pairs
    logic [1:0]        g1, g2, g3;
    logic [26:0]       m7a, m7b; // 7 * g(G1), 7 * g(G2)
    logic              pos3, pos5;

    function automatic logic glt(input logic [24:0] sa, input logic [2:0] ka,
                                 input logic [24:0] sb, input logic [2:0] kb);
        glt = (sa < sb) || (sa == sb && ka < kb);
    endfunction

    function automatic logic [2:0] min3(input logic [2:0] a, input logic [2:0] b);
        min3 = (a < b) ? a : b;
    endfunction

    // stage 3 comparisons and order
    logic            l01, l02, l12;
    logic [6:0][2:0] r2;
    assign l01 = glt(gs[0], gk[0], gs[1], gk[1]);
    assign l02 = glt(gs[0], gk[0], gs[2], gk[2]);
    assign l12 = glt(gs[1], gk[1], gs[2], gk[2]);
    assign r2[0] = 3'd6 - 3'(g1);                        // G1: larger first (r = 0)
    assign r2[1] = 3'(g1);
    assign r2[2] = pos3 ? 3'(g3) : 3'd6 - 3'(g3);         // G3
    assign r2[3] = pos3 ? 3'd6 - 3'(g3) : 3'(g3);
    assign r2[4] = 3'd3;                                  // S
    assign r2[5] = pos5 ? 3'(g2) : 3'd6 - 3'(g2);         // G2
    assign r2[6] = pos5 ? 3'd6 - 3'(g2) : 3'(g2);

    assign med2 = {1'b0, ac[6]} + {1'b0, ac[7]};
    assign busy = (st != S_IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st      <= S_IDLE;
            step    <= '0;
            ac      <= '0;
            ai      <= '0;
            sv      <= '0;
            sj      <= '0;
            gs      <= '0;
            gk      <= '0;
            tot     <= '0;
            g1      <= '0;
            g2      <= '0;
            g3      <= '0;
            m7a     <= '0;
            m7b     <= '0;
            pos3    <= 1'b0;
            pos5    <= 1'b0;
            s1_done <= 1'b0;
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
                        if (step == 4'd13) begin
                            s1_done <= 1'b1;
                            st      <= S_FRESH;
                        end
                    end

                    S_FRESH: if (!stale_any && cnt_new == 14'd0) begin
                        step <= '0;
                        st   <= S_SUM;
                    end

                    // stage 2, one pair sum a cycle
                    S_SUM: begin
                        sv[step[2:0]] <= {1'b0, cur[ai[step[2:0]]]} + {1'b0, cur[ai[4'd13 - step]]};
                        sj[step[2:0]] <= step[2:0];
                        step <= step + 1'b1;
                        if (step == 4'd6) begin
                            step <= '0;
                            st   <= S_ST2;
                        end
                    end

                    // stage 2, seven transposition phases
                    S_ST2: begin
                        for (int p = 0; p < 6; p++) begin
                            if ((p % 2) == int'(step[0])) begin
                                if (sv[p] > sv[p+1] || (sv[p] == sv[p+1] && sj[p] > sj[p+1])) begin
                                    sv[p]   <= sv[p+1];
                                    sv[p+1] <= sv[p];
                                    sj[p]   <= sj[p+1];
                                    sj[p+1] <= sj[p];
                                end
                            end
                        end
                        step <= step + 1'b1;
                        if (step == 4'd6) st <= S_GSUM;
                    end

                    // stage 3
                    S_GSUM: begin
                        for (int m = 0; m < 3; m++) begin
                            gs[m] <= {1'b0, sv[m]} + {1'b0, sv[6-m]};
                            gk[m] <= min3(sj[m], sj[6-m]);
                        end
                        st <= S_RANK;
                    end

                    S_RANK: begin
                        tot <= 26'(gs[0]) + 26'(gs[1]) + 26'(gs[2]) + 26'(sv[3]);
                        // g1 smallest, g3 largest
                        if (l01 && l02)       g1 <= 2'd0;
                        else if (!l01 && l12) g1 <= 2'd1;
                        else                  g1 <= 2'd2;
                        if (!l01 && !l02)     g3 <= 2'd0;
                        else if (l01 && !l12) g3 <= 2'd1;
                        else                  g3 <= 2'd2;
                        if (l01 != l02)       g2 <= 2'd0;
                        else if (l01 == l12)  g2 <= 2'd1;
                        else                  g2 <= 2'd2;
                        st <= S_MUL;
                    end

                    S_MUL: begin
                        m7a <= {gs[g1], 2'b00} + {1'b0, gs[g1], 1'b0} + {2'b00, gs[g1]};
                        m7b <= {gs[g2], 2'b00} + {1'b0, gs[g2], 1'b0} + {2'b00, gs[g2]};
                        st  <= S_CMP;
                    end

                    S_CMP: begin
                        pos3 <= m7a > {tot, 1'b0};   // r before G3 > 0
                        pos5 <= {tot, 1'b0} > m7b;   // r before G2 > 0
                        st   <= S_OUT;
                    end

                    S_OUT: begin
                        for (int p = 0; p < 7; p++) begin
                            ord_a[p] <= ai[sj[r2[p]]];
                            ord_b[p] <= ai[4'd13 - 4'(sj[r2[p]])];
                        end
                        done <= 1'b1;
                        st   <= S_IDLE;
                    end

                    default: st <= S_IDLE;
                endcase
            end
        end
    end
endmodule
