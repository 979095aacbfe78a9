read_liberty $::env(DWA_LIBERTY)
read_db $::env(DWA_RESULTS)/6_final.odb
read_sdc $::env(DWA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(DWA_RESULTS)/6_final.spef

# CONSTRAINT CHECK
# check_setup passes an output with no delay, so every endpoint is asked for its own
# slack. An unconstrained one reads INF, which Tcl takes for a number.
check_setup -verbose
set endpoints [concat [all_outputs] [all_registers -data_pins] [all_registers -async_pins]]
set unconstrained 0
foreach pin $endpoints {
    foreach property {slack_max slack_min} {
        set slack [get_property $pin $property]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            puts "unconstrained endpoint [get_full_name $pin] ($property)"
            incr unconstrained
        }
    }
}
if {$unconstrained > 0} {
    error "$unconstrained endpoint checks are unconstrained"
}

# PARASITICS
# Unused half-adder sums and the tree's dummy load drive no net, so only drivers
# whose net has a load are held to the annotation.
set unannotated 0
foreach line [split [sta::redirect_string_begin; report_parasitic_annotation -report_unannotated; sta::redirect_string_end] "\n"] {
    if {![regexp {^\s+(\S+/\S+)\s*$} $line -> pin_name]} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $pin_name]]
    if {$net eq "" || $net eq "NULL"} {
        continue
    }
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
        puts "unannotated loaded driver $pin_name"
        incr unannotated
    }
}
if {$unannotated > 0} {
    error "$unannotated loaded nets have no parasitics"
}

# SLACK
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach {name min_max} {setup_slack_ns max hold_slack_ns min} {
    # The timer's own figure is in seconds.
    set slack [sta::worst_slack_cmd $min_max]
    if {![string is double -strict $slack] || abs($slack) > 1e-3} {
        error "no constrained $min_max path"
    }
    puts [format "%s = %.4f" $name [expr {$slack * 1e9}]]
}
