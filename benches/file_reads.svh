// LATCH FILE READS
// The SDC gives the sort block's reads of the current and count files two cycles: the sort program
// must read no entry in the cycle after it is written. Stage 1 may, and drops such a compare.
logic [13:0] cur_written = '0;

function automatic bit reads_entry(input logic [1:0] op, input logic a_file, input logic b_file,
                                   input logic [13:0] ia, input logic [13:0] ib, input logic [13:0] written);
    reads_entry = (op == 2'd1 || op == 2'd2)
                  && ((a_file && (written & ia) != 0) || (b_file && (written & ib) != 0));
endfunction

always @(posedge CLK) cur_written <= `BP_SORT.cur_we;
always @(negedge CLK) begin
    if (reads_entry(`BP_SORT.r_op, `BP_SORT.r_asel == 3'd0, `BP_SORT.r_bsel <= 3'd1,
                    `BP_SORT.r_ia, `BP_SORT.r_ib, cur_written))
        fail("the sort program read a current-file entry in the cycle after writing it");
    if (reads_entry(`BP_SORT.l_op, `BP_SORT.l_acur, `BP_SORT.l_bcur != 2'd0,
                    14'd1 << `BP_SORT.l_wa, 14'd1 << `BP_SORT.l_wb, cur_written))
        fail("the sort program read a current-file entry in the cycle after writing it");
    if (!`BP_SORT.r_s1
        && reads_entry(`BP_SORT.r_op, `BP_SORT.r_asel == 3'd1 || `BP_SORT.r_asel == 3'd2,
                       `BP_SORT.r_bsel >= 3'd2 && `BP_SORT.r_bsel <= 3'd4, `BP_SORT.r_ia, `BP_SORT.r_ib,
                       `BP_SORT.cnt_new))
        fail("the sort program read a count-file entry in the cycle after it was written");
end
