set corner $::env(BP_CORNER)
set out    $::env(BP_OUT)

read_liberty $::env(BP_LIB)
read_db $::env(BP_ODB)
read_sdc $::env(BP_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# WIRES
# The kit's rules hold nominal wires only, so the slow corner takes them 11 % heavier and the fast one
# 11 % lighter, as sign-off does on this kit.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BP_RCX_RULES)
set scale $::env(BP_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# CHECKS
check_setup -verbose > $out/check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 1 -format json > $out/setup_$corner.json
report_checks -path_delay min -group_path_count 1 -format json > $out/hold_$corner.json
report_checks -to [get_ports {D[*]}] -path_delay max -group_path_count 19 -endpoint_path_count 1 \
    -format json > $out/d_$corner.json

# READABLE PATHS
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $out/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $out/hold_$corner.rpt
report_worst_slack -max -digits 4 > $out/worst_$corner.rpt
report_worst_slack -min -digits 4 >> $out/worst_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical_$corner.rpt
