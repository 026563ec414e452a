# Timing of the routed sequencer at one corner

foreach name {LESCAD_CORNER LESCAD_LIB LESCAD_NETLIST LESCAD_SPEF LESCAD_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}
foreach name {LESCAD_LIB LESCAD_NETLIST LESCAD_SPEF LESCAD_SDC} {
    if {![file readable $::env($name)]} {
        puts stderr "sta.tcl: cannot read $::env($name)"
        exit 1
    }
}

# Load the routed block
read_liberty $::env(LESCAD_LIB)
read_verilog $::env(LESCAD_NETLIST)
link_design lescad_seq
read_spef $::env(LESCAD_SPEF)

# Read the constraints on the built tree
# The SPEF is read again because a load set after it is timed wrongly until then.
set ::clock_tree_built 1
read_sdc $::env(LESCAD_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(LESCAD_SPEF)
set sta_recovery_removal_checks_enabled 1

# Summary for flow/run.sh
puts "corner $::env(LESCAD_CORNER)"
puts "liberty [file tail $::env(LESCAD_LIB)]"
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_cap_violations [sta::max_capacitance_violation_count]"

# Checks and paths for the reader
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -violators
if {[info exists ::env(LESCAD_POWER)] && $::env(LESCAD_POWER)} {
    report_power -digits 4
}
