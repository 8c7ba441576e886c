set out $::env(BP_OUT)

read_liberty $::env(BP_LIB)
read_db $::env(BP_ODB)
read_sdc $::env(BP_SDC)
set_propagated_clock [all_clocks]
if {$::env(BP_STAGE) eq "grt"} {
    source $::env(BP_SET_RC)
    estimate_parasitics -global_routing
} else {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(BP_RCX_RULES)
    write_spef $out/typ.spef
    read_spef $out/typ.spef
}

# ACTIVITY
# Converting with every input held: no input toggles (activity 0; the static level of 0.5 moves only
# the leakage), and with CAL_START low every clock gate is shut, so only the free clock toggles.
set gates [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
if {[llength $gates] == 0} {
    error "power.tcl: no sg13g2_lgcp_1 in the routed logic"
}
set_power_activity -input -activity 0 -duty 0.5
foreach gate $gates {
    set_power_activity -pins [get_pins [get_full_name $gate]/GATE] -activity 0 -duty 0
}

# GATED PART
# Everything on the clock nets behind the gates: the tree's buffers, inverters and dummy loads, and
# the registers they clock. STA's handles serve as keys, so no name needs escaping.
proc behind {pin} {
    global gated
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "" || $net eq "NULL"} {
        return
    }
    foreach load [get_pins -of_objects $net -filter "direction == input"] {
        set inst [get_cells -of_objects $load]
        if {[info exists gated($inst)]} {
            continue
        }
        set gated($inst) 1
        if {[regexp {^sg13g2_(buf|inv)_} [get_property $inst ref_name]]} {
            foreach out [get_pins -of_objects $inst -filter "direction == output"] {
                behind $out
            }
        }
    }
}
array set gated {}
foreach gate $gates {
    behind [get_pins [get_full_name $gate]/GCLK]
}

# SUMS
set scene [sta::cmd_scene]
foreach reg [all_registers -cells] {
    set register($reg) 1
}
foreach part {free gated} {
    set sum($part) {0 0 0 0}
    set count($part) 0
    set regs($part) 0
}
foreach inst [get_cells *] {
    set part [expr {[info exists gated($inst)] ? "gated" : "free"}]
    set power [sta::instance_power $inst $scene]
    set total {}
    foreach a $sum($part) b $power {
        lappend total [expr {$a + $b}]
    }
    set sum($part) $total
    incr count($part)
    if {[info exists register($inst)]} {
        incr regs($part)
    }
}
set f [open $out/power_typ.txt w]
puts $f "part instances registers internal_w switching_w leakage_w total_w"
foreach part {free gated} {
    puts $f "$part $count($part) $regs($part) [join $sum($part) { }]"
}
close $f
report_power > $out/power_typ.rpt
