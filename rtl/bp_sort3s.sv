// Cell currents and the three-stage current-source sort (3S-CS) on one sequential datapath.
`timescale 1ns / 1ps

module bp_sort3s (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [13:0][10:0] counts,
    input  logic              new_v,       // count new_k stored at the last edge
    input  logic [3:0]        new_k,
    input  logic [10:0]       new_count,   // count new_k, from a register
    input  logic              m_start,     // the probe's M, floor(m_num / m_den)
    input  logic [13:0]       m_num,
    input  logic [10:0]       m_den,       // held until m_done
    output logic              m_done,
    output logic [6:0]        m_val,
    input  logic              start,
    output logic              done,        // the LUT holds the new order
    output logic              fail,        // a count outside the median's bounds, LUT kept
    output logic              stale_any,   // a current or a rank out of date, or the divider busy
    output logic              lut_we,
    output logic [13:0]       lut_cells,   // the two cells of the place written
    output logic [2:0]        lut_place
);
    function automatic logic [3:0] lowest(input logic [13:0] flags);
        lowest = 4'd0;
        for (int k = 13; k >= 0; k--) if (flags[k]) lowest = 4'(k);
    endfunction

    function automatic logic [13:0] onehot(input logic [3:0] k);
        onehot = 14'd1 << k;
    endfunction

    // FILES
    // cur holds the currents 2^22 / c. A sort writes its pair and group sums over the slots of the
    // larger current of each pair and leaves them dirty; the divider works them out again from their
    // counts in the background, whenever the clock runs for something else, and the next sort waits
    // for them.
    logic [13:0][24:0] cur;
    logic [13:0]       cur_we, sort_we;
    logic [24:0]       cur_wdata;
    logic [13:0]       stale;      // count stored, current not yet divided from it
    logic [13:0]       dirty;      // current overwritten by a sort
    logic [13:0]       unranked;   // count not yet ranked into perm
    logic [13:0][3:0]  perm;       // stage 1: cells by (current, index), smallest current first
    logic [13:0]       cnt_new;

    assign cnt_new = new_v ? onehot(new_k) : 14'd0;

    bp_file #(.W(25)) u_cur (.clk(clk), .rst_n(rst_n), .we(cur_we), .wdata(cur_wdata), .q(cur), .last());

    typedef enum logic [0:0] {S1_IDLE, S1_SCAN} s1_state_t;
    typedef enum logic [1:0] {P_IDLE, P_WAIT, P_RUN} prog_state_t;

    prog_state_t p_st;
    logic        s1_tag;      // changes with each cell, so that no compare left in flight counts for the next

    // operand positions of the program: fixed, pair j's (j, or 13 - j with comp), or of a stage-2 rank
    localparam logic [1:0] M_FIX = 2'd0, M_PAIR = 2'd1, M_RANK = 2'd2;
    logic [1:0]  a_mode, b_mode;
    logic [3:0]  a_val, b_val;
    logic        a_comp, b_comp;
    logic [6:0][2:0] rank;    // stage-2 rank of each pair
    logic [2:0]  r2 [0:6];    // pair of each stage-2 rank, registered from rank
    logic [2:0]  r2_next [0:6];
    s1_state_t   s1_st;
    logic [3:0]  s1_k;        // cell being ranked

    // DIVIDER
    // One division at a time: the probe's M first, then the lowest stale count, then the lowest
    // dirty slot, picked while the present division runs. A count stored at the last edge goes
    // straight in when nothing waits, and takes the divider from a dirty slot, which stays dirty.
    // No dirty slot is divided while a sort runs. A quotient is kept only if its count did not
    // change meanwhile.
    logic        dv_m, dv_fresh, dv_dirty;   // the division is the probe's M, still valid, a dirty slot
    logic [3:0]  dv_cell;
    logic        nx_v, nx_dirty;             // the next pick
    logic [3:0]  nx_cell;
    logic        m_pend;
    logic        dv_busy, dv_last, dv_free, keep;
    logic        go_m, go_cur;
    logic [3:0]  go_cell;
    logic [22:0] dv_quo;
    logic [13:0] dv_held, queue, redo;

    logic real_req, redo_req;

    assign dv_free  = !dv_busy || dv_last || dv_dirty;
    assign real_req = new_v || (nx_v && !nx_dirty);
    assign redo_req = nx_v && nx_dirty && (p_st != P_RUN) && (!dv_busy || dv_last);
    assign go_m     = dv_free && (m_pend || m_start);
    assign go_cur   = !go_m && (real_req ? dv_free : redo_req);
    assign go_cell  = (nx_v && !nx_dirty) ? nx_cell : new_v ? new_k : nx_cell;
    assign keep     = dv_last && !dv_m && dv_fresh && !cnt_new[dv_cell];
    assign dv_held  = (dv_busy && !dv_m) ? onehot(dv_cell) : 14'd0;
    assign queue    = (stale | cnt_new) & ~dv_held & ~(go_cur ? onehot(go_cell) : 14'd0);
    assign redo     = dirty & ~stale & ~dv_held & ~(go_cur ? onehot(go_cell) : 14'd0);
    assign m_done   = dv_last && dv_m;
    assign m_val    = (dv_quo == 23'd0) ? 7'd1 : (dv_quo > 23'd127) ? 7'd127 : dv_quo[6:0];

    bp_div u_div (
        .clk(clk), .rst_n(rst_n), .start(go_m || go_cur), .recip(!go_m), .num(m_num),
        .den(go_m ? m_den : (new_v && go_cell == new_k) ? new_count : counts[go_cell]), .busy(dv_busy),
        .last(dv_last), .quo(dv_quo)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stale    <= '0;
            dirty    <= '0;
            dv_m     <= 1'b0;
            dv_fresh <= 1'b0;
            dv_dirty <= 1'b0;
            dv_cell  <= '0;
            nx_v     <= 1'b0;
            nx_dirty <= 1'b0;
            nx_cell  <= '0;
            m_pend   <= 1'b0;
        end else begin
            if (m_start) m_pend <= 1'b1;
            if (dv_busy && cnt_new[dv_cell]) dv_fresh <= 1'b0;
            if (go_m) begin
                dv_m     <= 1'b1;
                dv_dirty <= 1'b0;
                m_pend   <= 1'b0;
            end else if (go_cur) begin
                dv_m     <= 1'b0;
                dv_cell  <= go_cell;
                dv_fresh <= 1'b1;
                dv_dirty <= !stale[go_cell] && !cnt_new[go_cell];
            end
            nx_v     <= (queue != 14'd0) || (redo != 14'd0);
            nx_dirty <= (queue == 14'd0);
            nx_cell  <= (queue != 14'd0) ? lowest(queue) : lowest(redo);
            stale    <= (stale & ~(keep ? onehot(dv_cell) : 14'd0)) | cnt_new;
            dirty    <= (dirty & ~(keep ? onehot(dv_cell) : 14'd0)) | sort_we;
        end
    end

    // SHARED ALU
    // One adder of 28 bits in two halves, for sums, differences and compares alike. An op is
    // decoded and registered, its cells are looked up (Q), the low halves of its file operands are
    // read (R), the low half and its carry are added while the high halves are read (L), and the
    // high half is added (H), when a sum is written or a compare's sign and zero are registered. An
    // op must not read a file entry written at the edge before, so an op issued at pc can read the
    // sum of an op issued at pc - 4 or earlier, and its verdict acts five cycles after it. The
    // accumulator is read at L and H, as its halves are needed, so an op can take the accumulator
    // of the op two cycles before it, but not of the op just before it.
    localparam logic [2:0] A_CUR = 3'd0, A_CNT = 3'd1, A_KEY = 3'd2, A_ACC = 3'd3, A_ACC2 = 3'd4;
    localparam logic [2:0] B_CUR = 3'd0, B_CUR8 = 3'd1, B_CNT = 3'd2, B_CNT4 = 3'd3, B_KEY = 3'd4,
                           B_ACC2 = 3'd5;
    localparam logic [1:0] OP_NONE = 2'd0, OP_ADD = 2'd1, OP_CMP = 2'd2, OP_LUT = 2'd3;

    logic [27:0] acc;

    // file entries picked by one-hot selects
    function automatic logic [24:0] cur_at(input logic [13:0] pick);
        cur_at = '0;
        for (int k = 0; k < 14; k++) cur_at = cur_at | (cur[k] & {25{pick[k]}});
    endfunction

    function automatic logic [10:0] count_at(input logic [13:0] pick);
        count_at = '0;
        for (int k = 0; k < 14; k++) count_at = count_at | (counts[k] & {11{pick[k]}});
    endfunction

    function automatic logic [3:0] index_of(input logic [13:0] pick);
        index_of = '0;
        for (int k = 0; k < 14; k++) if (pick[k]) index_of = index_of | 4'(k);
    endfunction

    // issue
    logic [1:0]  i_op;
    logic [2:0]  i_asel, i_bsel;
    logic        i_sub, i_acc, i_s1, i_zero_chk, i_b_cell;
    logic [2:0]  i_place;

    // Q: decoded op, registered before its cells are looked up
    logic [1:0]  q_op, q_amode, q_bmode;
    logic [2:0]  q_asel, q_bsel, q_place;
    logic        q_sub, q_acc, q_s1, q_zero_chk, q_b_cell, q_acomp, q_bcomp, q_tag;
    logic [3:0]  q_aval, q_bval;
    logic [2:0]  q_apair, q_bpair;
    logic [3:0]  q_pa, q_pb;

    // R: cells, one-hot
    logic [1:0]  r_op;
    logic [2:0]  r_asel, r_bsel;
    logic        r_sub, r_acc, r_s1, r_zero_chk, r_tag;
    logic [13:0] r_ia, r_ib;
    logic [2:0]  r_place;
    logic [14:0] r_a, r_b;
    logic [24:0] r_cur_a, r_cur_b;

    // L: low half
    logic [1:0]  l_op;
    logic [1:0]  l_aacc;             // A is the accumulator (bit 0), shifted by one (bit 1)
    logic        l_bacc;             // B is the accumulator shifted by one
    logic        l_acur;             // A's high half is a current
    logic [1:0]  l_bcur;             // B's high half is a current (bit 0), times eight (bit 1)
    logic        l_sub, l_acc, l_s1, l_zero_chk, l_tag, l_skip;
    logic [3:0]  l_wa, l_wb;         // the cells, A's written
    logic [14:0] fa_lo, fb_lo;
    logic [14:0] l_a, l_b;
    logic [24:0] l_cur_a, l_cur_b;

    // H: high half
    logic [1:0]  h_op;
    logic [1:0]  h_aacc;
    logic        h_bacc;
    logic        h_sub, h_acc, h_s1, h_skip, h_tag, h_eq_lo;
    logic [3:0]  h_wa;
    logic [9:0]  fa_hi;
    logic [12:0] fb_hi;
    logic [15:0] lo;                 // low half with its carry
    logic [12:0] h_a, h_b, hi;
    logic [27:0] sum;

    // verdict
    logic        f_v, f_neg, f_zero;

    // file reads, low halves at R and high halves at L; always_comb, as the functions read the files
    always_comb begin
        r_cur_a = cur_at(r_ia);
        r_cur_b = cur_at(r_ib);
        case (r_asel)
            A_CUR:   r_a = r_cur_a[14:0];
            A_CNT:   r_a = {4'd0, count_at(r_ia)};
            default: r_a = {count_at(r_ia), ~index_of(r_ia)};     // A_KEY, or the accumulator at L
        endcase
        case (r_bsel)
            B_CUR:   r_b = r_cur_b[14:0];
            B_CUR8:  r_b = {r_cur_b[11:0], 3'd0};
            B_CNT:   r_b = {4'd0, count_at(r_ib)};
            B_CNT4:  r_b = {2'd0, count_at(r_ib), 2'd0};
            default: r_b = {count_at(r_ib), ~index_of(r_ib)};     // B_KEY
        endcase
        l_cur_a = cur_at(onehot(l_wa));
        l_cur_b = cur_at(onehot(l_wb));
    end

    // the accumulator, or the operands read
    assign l_a = l_aacc[0] ? acc[14:0] : l_aacc[1] ? {acc[13:0], 1'b0} : fa_lo;
    assign l_b = l_bacc ? {acc[13:0], 1'b0} : fb_lo;
    assign h_a = h_aacc[0] ? acc[27:15] : h_aacc[1] ? acc[26:14] : {3'd0, fa_hi};
    assign h_b = h_bacc ? acc[26:14] : fb_hi;

    always_comb begin
        q_apair = (q_amode == M_RANK) ? r2[q_aval[2:0]] : q_aval[2:0];
        q_bpair = (q_bmode == M_RANK) ? r2[q_bval[2:0]] : q_bval[2:0];
        q_pa    = (q_amode == M_FIX) ? q_aval : q_acomp ? 4'd13 - 4'(q_apair) : 4'(q_apair);
        q_pb    = (q_bmode == M_FIX) ? q_bval : q_bcomp ? 4'd13 - 4'(q_bpair) : 4'(q_bpair);
    end

    assign hi  = h_a + (h_sub ? ~h_b : h_b) + 13'(lo[15]);
    assign sum = {hi, lo[14:0]};

    // writes of the divider and of the ALU
    assign sort_we   = (h_op == OP_ADD && !h_acc) ? onehot(h_wa) : 14'd0;
    assign cur_we    = sort_we | (keep ? onehot(dv_cell) : 14'd0);
    assign cur_wdata = (h_op == OP_ADD && !h_acc) ? sum[24:0] : {2'b00, dv_quo};

    assign lut_we    = (r_op == OP_LUT);
    assign lut_cells = r_ia | r_ib;
    assign lut_place = r_place;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_op       <= OP_NONE;
            q_amode    <= '0;
            q_bmode    <= '0;
            q_asel     <= A_CUR;
            q_bsel     <= B_CUR;
            q_place    <= '0;
            q_sub      <= 1'b0;
            q_acc      <= 1'b0;
            q_s1       <= 1'b0;
            q_zero_chk <= 1'b0;
            q_b_cell   <= 1'b0;
            q_acomp    <= 1'b0;
            q_bcomp    <= 1'b0;
            q_tag      <= 1'b0;
            q_aval     <= '0;
            q_bval     <= '0;
            r_op       <= OP_NONE;
            r_asel     <= A_CUR;
            r_bsel     <= B_CUR;
            r_sub      <= 1'b0;
            r_acc      <= 1'b0;
            r_s1       <= 1'b0;
            r_zero_chk <= 1'b0;
            r_tag      <= 1'b0;
            r_ia       <= '0;
            r_ib       <= '0;
            r_place    <= '0;
            l_op       <= OP_NONE;
            l_aacc     <= '0;
            l_bacc     <= 1'b0;
            l_sub      <= 1'b0;
            l_acc      <= 1'b0;
            l_s1       <= 1'b0;
            l_zero_chk <= 1'b0;
            l_tag      <= 1'b0;
            l_acur     <= 1'b0;
            l_bcur     <= '0;
            l_skip     <= 1'b0;
            l_wa       <= '0;
            l_wb       <= '0;
            fa_lo      <= '0;
            fb_lo      <= '0;
            h_op       <= OP_NONE;
            h_aacc     <= '0;
            h_bacc     <= 1'b0;
            h_sub      <= 1'b0;
            h_acc      <= 1'b0;
            h_s1       <= 1'b0;
            h_skip     <= 1'b0;
            h_tag      <= 1'b0;
            h_eq_lo    <= 1'b0;
            h_wa       <= '0;
            fa_hi      <= '0;
            fb_hi      <= '0;
            lo         <= '0;
            acc        <= '0;
            f_v        <= 1'b0;
            f_neg      <= 1'b0;
            f_zero     <= 1'b0;
        end else begin
            q_op       <= i_op;
            q_amode    <= a_mode;
            q_bmode    <= b_mode;
            q_asel     <= i_asel;
            q_bsel     <= i_bsel;
            q_place    <= i_place;
            q_sub      <= i_sub;
            q_acc      <= i_acc;
            q_s1       <= i_s1;
            q_zero_chk <= i_zero_chk;
            q_b_cell   <= i_b_cell;
            q_acomp    <= a_comp;
            q_bcomp    <= b_comp;
            q_tag      <= s1_tag;
            q_aval     <= a_val;
            q_bval     <= b_val;

            r_op       <= q_op;
            r_asel     <= q_asel;
            r_bsel     <= q_bsel;
            r_sub      <= q_sub;
            r_acc      <= q_acc;
            r_s1       <= q_s1;
            r_zero_chk <= q_zero_chk;
            r_tag      <= q_tag;
            r_ia       <= onehot(perm[q_pa]);
            r_ib       <= onehot(q_b_cell ? s1_k : perm[q_pb]);
            r_place    <= q_place;

            // A stage-1 compare is dropped if it reads its own cell, a cell not ranked, or a count
            // stored at the edge before.
            l_op       <= (r_op == OP_LUT) ? OP_NONE : r_op;
            l_aacc     <= {r_asel == A_ACC2, r_asel == A_ACC};
            l_bacc     <= (r_bsel == B_ACC2);
            l_sub      <= r_sub;
            l_acc      <= r_acc;
            l_s1       <= r_s1;
            l_zero_chk <= r_zero_chk;
            l_tag      <= r_tag;
            l_skip     <= (((unranked | onehot(s1_k)) & r_ia) | (cnt_new & (r_ia | r_ib))) != 14'd0;
            l_acur     <= (r_asel == A_CUR);
            l_bcur     <= {r_bsel == B_CUR8, r_bsel == B_CUR};
            l_wa       <= index_of(r_ia);
            l_wb       <= index_of(r_ib);
            fa_lo      <= r_a;
            fb_lo      <= r_b;

            h_op    <= l_op;
            h_aacc  <= l_aacc;
            h_bacc  <= l_bacc;
            h_sub   <= l_sub;
            h_acc   <= l_acc;
            h_s1    <= l_s1;
            h_skip  <= l_skip;
            h_tag   <= l_tag;
            h_eq_lo <= (l_a == l_b);
            h_wa    <= l_wa;
            fa_hi   <= l_acur ? l_cur_a[24:15] : 10'd0;
            fb_hi   <= l_bcur[1] ? l_cur_b[24:12] : l_bcur[0] ? {3'd0, l_cur_b[24:15]} : 13'd0;
            lo      <= {1'b0, l_a} + {1'b0, l_sub ? ~l_b : l_b} + 16'(l_sub);

            if (h_op == OP_ADD && h_acc) acc <= sum;
            f_v    <= (h_op == OP_CMP) && !h_s1;
            f_neg  <= sum[27];
            f_zero <= h_eq_lo && (h_a == h_b);   // compares subtract: zero is A == B
        end
    end

    // STAGE 1
    // Each stored count is ranked into perm in the background. A scan of one position a cycle looks
    // for the first ranked cell whose key the new cell's key exceeds, and the cell is then moved to
    // just before it (or last) in one step. Its own entry and cells not yet ranked themselves are
    // passed over, so the ranked cells stay in order whatever arrives meanwhile, and perm is in
    // order once no flag is left. Keys fit the ALU's low half, so a key's verdict is its borrow,
    // known a cycle before a full compare's.
    logic [3:0]  s1_p;        // position issued next
    logic [3:0]  s1_vp;       // position of the next verdict
    logic        s1_take, s1_verdict, s1_hit, s1_end;
    logic        s1_issue;
    logic [13:0] s1_ready;
    logic [3:0]  s1_from, s1_to;   // the cell's position, and the position of the cell it goes before

    assign s1_ready   = (s1_st == S1_IDLE && p_st != P_RUN) ? (unranked | cnt_new) : 14'd0;
    assign s1_take    = (s1_ready != 14'd0);
    assign s1_verdict = (s1_st == S1_SCAN) && (h_op == OP_CMP) && h_s1 && (h_tag == s1_tag);
    assign s1_hit     = s1_verdict && !lo[15] && !h_skip;    // key(x) - key(k) < 0: k goes before x
    assign s1_end     = s1_hit || (s1_verdict && s1_vp == 4'd13);
    assign s1_issue   = (s1_st == S1_SCAN) && (s1_p != 4'd14) && !s1_end;
    assign s1_to      = s1_hit ? s1_vp : 4'd14;

    // The cell's position is registered: perm and s1_k hold through a scan, and the first verdict
    // comes five cycles after the cell is taken.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) s1_from <= '0;
        else for (int i = 0; i < 14; i++) if (perm[i] == s1_k) s1_from <= 4'(i);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1_st    <= S1_IDLE;
            s1_k     <= '0;
            s1_p     <= '0;
            s1_vp    <= '0;
            s1_tag   <= 1'b0;
            unranked <= '0;
            for (int i = 0; i < 14; i++) perm[i] <= 4'(i);
        end else begin
            unranked <= (unranked | cnt_new) & ~(s1_take ? onehot(lowest(s1_ready)) : 14'd0);

            case (s1_st)
                S1_IDLE: if (s1_take) begin
                    s1_k   <= lowest(s1_ready);
                    s1_tag <= !s1_tag;
                    s1_p   <= '0;
                    s1_vp  <= '0;
                    s1_st  <= S1_SCAN;
                end

                // No compare is issued on the cycle of the move; those in flight carry the old tag.
                S1_SCAN: begin
                    if (s1_issue) s1_p <= s1_p + 1'b1;
                    if (s1_verdict) s1_vp <= s1_vp + 1'b1;
                    if (s1_end) begin
                        for (int i = 0; i < 14; i++) begin
                            if (s1_from < s1_to) begin
                                if (4'(i) >= s1_from && 4'(i) + 1 < s1_to) perm[i] <= perm[i+1 > 13 ? 13 : i+1];
                                if (4'(i) + 1 == s1_to) perm[i] <= s1_k;
                            end else begin
                                if (4'(i) > s1_to && 4'(i) <= s1_from) perm[i] <= perm[i == 0 ? 0 : i-1];
                                if (4'(i) == s1_to) perm[i] <= s1_k;
                            end
                        end
                        s1_st <= S1_IDLE;
                    end
                end

                default: s1_st <= S1_IDLE;
            endcase
        end
    end

    // Work that holds the clock open; a dirty slot waits for the clock to run anyway.
    assign stale_any = (dv_busy && !dv_dirty) || m_pend || (nx_v && !nx_dirty) || new_v
                       || (stale != 14'd0) || (unranked != 14'd0) || (s1_st != S1_IDLE);

    logic ready;      // nothing left for a sort to wait for
    assign ready = !stale_any && !dv_busy && (dirty == 14'd0) && !nx_v;

    // SORT PROGRAM
    // Pair j holds the cells at positions j and 13 - j of perm; its sum goes into the slot of the
    // second. Stage 2 ranks the pairs by (sum, j) from all 21 compares. Group m holds the pairs of
    // stage-2 ranks m and 6 - m, and its sum goes into the slot of rank m. The table below issues
    // one op a cycle, each once its operands are written.
    localparam logic [6:0] PC_END = 7'd65;    // the last LUT place is written at the next edge

    logic [6:0]      pc;
    logic            chk_fail;
    logic            l01, l02, l12, pos3, pos5;
    logic [1:0]      g1, g2, g3;

    always_comb begin
        for (int m = 0; m < 7; m++) begin
            r2_next[m] = 3'd0;
            for (int j = 0; j < 7; j++) if (rank[j] == 3'(m)) r2_next[m] = 3'(j);
        end
    end

    function automatic logic [2:0] gmin(input logic [1:0] m);   // lower stage-1 rank in group m
        gmin = (r2[m] < r2[3'd6 - 3'(m)]) ? r2[m] : r2[3'd6 - 3'(m)];
    endfunction

    // groups, G1 smallest and G3 largest
    always_comb begin
        if (l01 && l02)       g1 = 2'd0;
        else if (!l01 && l12) g1 = 2'd1;
        else                  g1 = 2'd2;
        if (!l01 && !l02)     g3 = 2'd0;
        else if (l01 && !l12) g3 = 2'd1;
        else                  g3 = 2'd2;
        if (l01 != l02)       g2 = 2'd0;
        else if (l01 == l12)  g2 = 2'd1;
        else                  g2 = 2'd2;
    end

    // the 21 compares of stage 2, each later sum against the earlier ones
    function automatic logic [5:0] rank_pair(input logic [4:0] n);
        int c;
        rank_pair = '0;
        c = 0;
        for (int b = 1; b < 7; b++)
            for (int a = 0; a < b; a++) begin
                if (c == int'(n)) rank_pair = {3'(a), 3'(b)};
                c++;
            end
    endfunction

    // OPERANDS OF THE PROGRAM
    logic [5:0] rk_issue, rk_verdict;
    logic [2:0] m_g1, m_g2, m_g3;

    assign m_g1 = 3'(g1);
    assign m_g2 = 3'(g2);
    assign m_g3 = 3'(g3);
    assign rk_issue   = rank_pair(5'(pc - 7'd7));
    assign rk_verdict = rank_pair(5'(pc - 7'd12));

    task automatic alu(input logic [1:0] op, input logic [2:0] asel, input logic [2:0] bsel,
                       input logic sub, input logic to_acc);
        i_op   = op;
        i_asel = asel;
        i_bsel = bsel;
        i_sub  = sub;
        i_acc  = to_acc;
    endtask

    task automatic at_a(input logic [1:0] mode, input logic [3:0] v, input logic comp);
        a_mode = mode;
        a_val  = v;
        a_comp = comp;
    endtask

    task automatic at_b(input logic [1:0] mode, input logic [3:0] v, input logic comp);
        b_mode = mode;
        b_val  = v;
        b_comp = comp;
    endtask

    logic [2:0] m;     // stage-2 rank of a restore or LUT place

    always_comb begin
        m          = '0;
        i_op       = OP_NONE;
        i_asel     = A_CUR;
        i_bsel     = B_CUR;
        i_sub      = 1'b0;
        i_acc      = 1'b0;
        i_s1       = 1'b0;
        i_zero_chk = 1'b0;
        i_b_cell   = 1'b0;
        i_place    = '0;
        a_mode     = M_FIX;
        a_val      = '0;
        a_comp     = 1'b0;
        b_mode     = M_FIX;
        b_val      = '0;
        b_comp     = 1'b0;

        if (p_st == P_RUN) begin
            // STAGE 2: pair sums, all 21 compares, the check
            if (pc <= 7'd6) begin
                alu(OP_ADD, A_CUR, B_CUR, 1'b0, 1'b0);
                at_a(M_PAIR, 4'(pc), 1'b1);
                at_b(M_PAIR, 4'(pc), 1'b0);
            end else if (pc <= 7'd27) begin                            // s_j - s_i
                alu(OP_CMP, A_CUR, B_CUR, 1'b1, 1'b0);
                at_a(M_PAIR, {1'b0, rk_issue[2:0]}, 1'b1);
                at_b(M_PAIR, {1'b0, rk_issue[5:3]}, 1'b1);
            end else begin
                case (pc)
                    // the check, on the accumulator, between the group sums
                    7'd28, 7'd35: begin                                // med2 = c7 + c8
                        alu(OP_ADD, A_CNT, B_CNT, 1'b0, 1'b1);
                        at_a(M_FIX, 4'd6, 1'b0);
                        at_b(M_FIX, 4'd7, 1'b0);
                    end
                    7'd30: alu(OP_ADD, A_ACC, B_ACC2, 1'b0, 1'b1);    // 3 med2
                    7'd32: begin                                       // 3 med2 - cmax
                        alu(OP_ADD, A_ACC, B_CNT, 1'b1, 1'b1);
                        at_b(M_FIX, 4'd0, 1'b0);
                    end
                    7'd34: begin                                       // above: 4 cmax > it
                        alu(OP_CMP, A_ACC, B_CNT4, 1'b1, 1'b0);
                        at_b(M_FIX, 4'd0, 1'b0);
                    end
                    7'd37: begin                                       // 2 med2 - cmin, cmin = 0
                        alu(OP_ADD, A_ACC2, B_CNT, 1'b1, 1'b1);
                        at_b(M_FIX, 4'd13, 1'b0);
                        i_zero_chk = 1'b1;
                    end
                    7'd39: begin                                       // below: it > 4 cmin
                        alu(OP_CMP, A_ACC, B_CNT4, 1'b1, 1'b0);
                        at_b(M_FIX, 4'd13, 1'b0);
                    end

                    // STAGE 3: group sums and their ranks, the total, the signs of r
                    7'd33, 7'd36, 7'd38: begin
                        alu(OP_ADD, A_CUR, B_CUR, 1'b0, 1'b0);
                        at_a(M_RANK, (pc == 7'd33) ? 4'd0 : (pc == 7'd36) ? 4'd1 : 4'd2, 1'b1);
                        at_b(M_RANK, (pc == 7'd33) ? 4'd6 : (pc == 7'd36) ? 4'd5 : 4'd4, 1'b1);
                    end
                    7'd40, 7'd42, 7'd43: begin                         // g(b) - g(a)
                        alu(OP_CMP, A_CUR, B_CUR, 1'b1, 1'b0);
                        at_a(M_RANK, (pc == 7'd40) ? 4'd1 : 4'd2, 1'b1);
                        at_b(M_RANK, (pc == 7'd43) ? 4'd1 : 4'd0, 1'b1);
                    end
                    7'd41: begin
                        alu(OP_ADD, A_CUR, B_CUR, 1'b0, 1'b1);
                        at_a(M_RANK, 4'd0, 1'b1);
                        at_b(M_RANK, 4'd1, 1'b1);
                    end
                    7'd44, 7'd46: begin                                // the total
                        alu(OP_ADD, A_ACC, B_CUR, 1'b0, 1'b1);
                        at_b(M_RANK, (pc == 7'd44) ? 4'd2 : 4'd3, 1'b1);
                    end
                    7'd49: begin                                       // 2 total + g(G1)
                        alu(OP_ADD, A_ACC2, B_CUR, 1'b0, 1'b1);
                        at_b(M_RANK, {1'b0, m_g1}, 1'b1);
                    end
                    7'd51: begin                                       // r > 0 before G3
                        alu(OP_CMP, A_ACC, B_CUR8, 1'b1, 1'b0);
                        at_b(M_RANK, {1'b0, m_g1}, 1'b1);
                    end
                    7'd52: begin                                       // 2 total
                        alu(OP_ADD, A_ACC, B_CUR, 1'b1, 1'b1);
                        at_b(M_RANK, {1'b0, m_g1}, 1'b1);
                    end
                    7'd54: begin                                       // 2 total + g(G2)
                        alu(OP_ADD, A_ACC, B_CUR, 1'b0, 1'b1);
                        at_b(M_RANK, {1'b0, m_g2}, 1'b1);
                    end
                    7'd56: begin                                       // r > 0 before G2
                        alu(OP_CMP, A_ACC, B_CUR8, 1'b1, 1'b0);
                        at_b(M_RANK, {1'b0, m_g2}, 1'b1);
                    end

                    // LUT places, each once the order up to it is known
                    7'd45, 7'd50, 7'd53, 7'd57, 7'd58, 7'd62, 7'd63: if (!chk_fail) begin
                        case (pc)
                            7'd45: begin i_place = 3'd4; m = 3'd3; end
                            7'd50: begin i_place = 3'd1; m = m_g1; end
                            7'd53: begin i_place = 3'd0; m = 3'd6 - m_g1; end      // r = 0: larger
                            7'd57: begin i_place = 3'd2; m = pos3 ? m_g3 : 3'd6 - m_g3; end
                            7'd58: begin i_place = 3'd3; m = pos3 ? 3'd6 - m_g3 : m_g3; end
                            7'd62: begin i_place = 3'd5; m = pos5 ? m_g2 : 3'd6 - m_g2; end
                            default: begin i_place = 3'd6; m = pos5 ? 3'd6 - m_g2 : m_g2; end
                        endcase
                        i_op = OP_LUT;
                        at_a(M_RANK, {1'b0, m}, 1'b0);
                        at_b(M_RANK, {1'b0, m}, 1'b1);
                    end

                    default: ;
                endcase
            end
        end else if (s1_issue) begin
            alu(OP_CMP, A_KEY, B_KEY, 1'b1, 1'b0);                    // key(x) - key(k)
            i_s1     = 1'b1;
            i_b_cell = 1'b1;
            at_a(M_FIX, s1_p, 1'b0);
        end

    end

    // bp_cal takes these on the edge that writes the last LUT place
    assign done = (p_st == P_RUN) && (pc == PC_END) && !chk_fail;
    assign fail = (p_st == P_RUN) && (pc == PC_END) && chk_fail;

    // SEQUENCE AND VERDICTS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int m = 0; m < 7; m++) r2[m] <= '0;
            p_st     <= P_IDLE;
            pc       <= '0;
            rank     <= '0;
            chk_fail <= 1'b0;
            l01      <= 1'b0;
            l02      <= 1'b0;
            l12      <= 1'b0;
            pos3     <= 1'b0;
            pos5     <= 1'b0;
        end else begin
            for (int m = 0; m < 7; m++) r2[m] <= r2_next[m];

            // a zero count fails; no count above 2047 reaches the file
            if (l_zero_chk && fb_lo[10:0] == 11'd0) chk_fail <= 1'b1;

            if (p_st == P_RUN && f_v) begin
                if (pc >= 7'd12 && pc <= 7'd32) begin
                    if (f_neg) rank[rk_verdict[5:3]] <= rank[rk_verdict[5:3]] + 1'b1;
                    else       rank[rk_verdict[2:0]] <= rank[rk_verdict[2:0]] + 1'b1;
                end
                case (pc)
                    7'd39: if (f_neg) chk_fail <= 1'b1;
                    7'd44: if (!f_neg && !f_zero) chk_fail <= 1'b1;
                    7'd45: l01 <= (!f_neg && !f_zero) || (f_zero && gmin(2'd0) < gmin(2'd1));
                    7'd47: l02 <= (!f_neg && !f_zero) || (f_zero && gmin(2'd0) < gmin(2'd2));
                    7'd48: l12 <= (!f_neg && !f_zero) || (f_zero && gmin(2'd1) < gmin(2'd2));
                    7'd56: pos3 <= f_neg;
                    7'd61: pos5 <= !f_neg && !f_zero;
                    default: ;
                endcase
            end

            case (p_st)
                P_IDLE: if (start) p_st <= P_WAIT;

                P_WAIT: if (ready) begin
                    pc       <= '0;
                    rank     <= '0;
                    chk_fail <= 1'b0;
                    p_st     <= P_RUN;
                end

                P_RUN: begin
                    pc <= pc + 1'b1;
                    if (pc == PC_END) p_st <= P_IDLE;
                end

                default: p_st <= P_IDLE;
            endcase
        end
    end
endmodule
