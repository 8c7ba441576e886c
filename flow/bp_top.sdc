# CLOCK
create_clock -name CLK -period 4.0 [get_ports CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports OSC]                ;# the ring's output buffer
set_load 0.004 [get_ports {D[*] DIS[*] MUXEN[*] OSCEN}]                      ;# kit buffer pin and wire
set_load 0.010 [get_ports {CAL_DONE CAL_ERR CNT_RDATA[*]}]

# SYNCHRONOUS INPUTS
set sync_inputs [get_ports {CODE[*] CAL_N[*] N_TARGET[*] CNT_ADDR[*] CNT_WDATA[*] CNT_WE}]
set_input_delay -clock CLK -max 1.0 $sync_inputs
set_input_delay -clock CLK -min 0.2 $sync_inputs

# ASYNCHRONOUS INPUTS
# OSC, CAL_START and RST_N each reach only their own two-flop synchroniser (RST_N its reset pins).
# The bound keeps their wires short so that both OSC samplers see an edge at nearly the same time.
set async_inputs [get_ports {OSC CAL_START RST_N}]
set_input_delay -clock CLK 0 $async_inputs
set_max_delay -ignore_clock_latency 1.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# KIT BUFFER AND DRIVER LATCHES
# Measured by signoff sim flow/latch.toml latch at ss_hot, ff_hot and ff_cold. The kit buffer in front
# of each analog pin takes 0.12 ns at ss_hot and 0.06 ns at ff_hot and ff_cold. A latch's setup is
# 0.05 ns at ss_hot, where the gates' crossing moves by 2 ps, and D may change from 0.01 ns after the
# rising edge at ff_hot; at ff_cold a change 0.005 ns after it moves the held gate by 0.1 %.
set buffer_slow  0.12
set buffer_fast  0.06
set latch_setup  0.05
set latch_hold   0.01

# D INTO THE DRIVER LATCHES
# The latches are transparent while CLK is low. D must be still at a latch its setup time before
# the falling edge, and must not change before the rising edge has closed it. Both checks count
# from the CLK pin, which the latches share.
set_output_delay -clock CLK -clock_fall -max [expr {$latch_setup + $buffer_slow}] [get_ports {D[*]}]
set_output_delay -clock CLK -min -add_delay [expr {$buffer_fast - $latch_hold}] [get_ports {D[*]}]

# CALIBRATION OUTPUTS
# DIS acts after the latch and MUXEN leads every count by its settling wait, so both have a whole
# cycle; OSCEN rises with them.
set_output_delay -clock CLK -max $buffer_slow [get_ports {DIS[*] MUXEN[*] OSCEN}]
set_output_delay -clock CLK -min 0.0 [get_ports {DIS[*] MUXEN[*] OSCEN}]

# STATUS AND COUNT PORT
set_output_delay -clock CLK -max 1.0 [get_ports {CAL_DONE CAL_ERR CNT_RDATA[*]}]
set_output_delay -clock CLK -min 0.0 [get_ports {CAL_DONE CAL_ERR CNT_RDATA[*]}]

# LATCH FILES
# The sort block reads no entry of the current or count file in the cycle after it is written (the
# logic benches count such reads), so paths from their latches into it have two cycles. Stage 1 may
# read a count stored at the edge before and drops that compare, and the divider takes such a count
# from the file's data register. The count port reads the count file in one cycle.
set cur_latches   [get_cells -regexp {u_sort\.u_cur\..*u_latch}]
set count_latches [get_cells -regexp {u_cal\.u_counts\..*u_latch}]
set sort_regs     {}
foreach cell [all_registers -cells] {
    if {[string match {u_sort.*} [get_full_name $cell]]} { lappend sort_regs $cell }
}
set_multicycle_path -setup 2 -from $cur_latches
set_multicycle_path -hold 1 -from $cur_latches
set_multicycle_path -setup 2 -from $count_latches -to $sort_regs
set_multicycle_path -hold 1 -from $count_latches -to $sort_regs
