# ------------------------------------------------------------------------------
# timing.tcl    Final layout timing at one corner
# ------------------------------------------------------------------------------

read_db      $env(BAOREAD_RESULTS)/6_final.odb
read_liberty $env(BAOREAD_LIBERTY)

# The SPEF is read again after the constraints, because a load set after it is
# timed wrongly until then.
set ::clock_tree_built 1
read_spef $env(BAOREAD_RESULTS)/6_final.spef
read_sdc  $env(BAOREAD_SDC)
read_spef $env(BAOREAD_RESULTS)/6_final.spef

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

with_output_to_variable problems { check_setup -verbose }
if {$problems ne ""} {
    puts $problems
    error "unconstrained or broken timing"
}

report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3

puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
