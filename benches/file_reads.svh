// LATCH FILE READS
// The SDC gives reads of the current file two cycles: the sort program must read no entry in the
// cycle after it writes it.
logic [13:0] cur_written = '0;

function automatic bit reads_cur(input logic [1:0] op, input logic [2:0] asel, input logic [2:0] bsel,
                                 input logic [13:0] ia, input logic [13:0] ib, input logic [13:0] written);
    reads_cur = (op == 2'd1 || op == 2'd2)
                && ((asel == 3'd0 && (written & ia) != 0) || ((bsel == 3'd0 || bsel == 3'd1) && (written & ib) != 0));
endfunction

always @(posedge CLK) cur_written <= `BP_SORT.cur_we;
always @(negedge CLK)
    if (reads_cur(`BP_SORT.l_op, `BP_SORT.l_asel, `BP_SORT.l_bsel, `BP_SORT.l_ia, `BP_SORT.l_ib, cur_written)
        || reads_cur(`BP_SORT.h_op, `BP_SORT.h_asel, `BP_SORT.h_bsel, `BP_SORT.h_ia, `BP_SORT.h_ib, cur_written))
        fail("the sort program read a current-file entry in the cycle after writing it");
