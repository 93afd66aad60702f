# jts_fdc: timing of the routed converter at one corner, in an openroad session of its own (the
# flow bench, benches/flow.py, runs it once for the slow and once for the fast corner, so that no
# clock's latency mixes two corners). From the environment:
#   JTS_ODB  the flow's final database (6_final.odb)
#   JTS_LIB  the corner's sky130_fd_sc_hd Liberty
#   JTS_RCX  the corner's OpenRCX rules (the kit's max calibre rules at slow, min at fast)
#   JTS_SDC  flow/jts_fdc.sdc
#   JTS_OUT  a folder for the corner's parasitics and reports
# It extracts the routed nets afresh, reads the SDC with the clock tree built (port budgets from
# the registers' mean clock arrival), runs the constraints' own checks (flow/checks.tcl) and prints
# "name = value" lines that the bench reads. Any error stops the session with a non-zero exit.

source [file join [file dirname [info script]] routed.tcl]
jts_env sta.tcl {JTS_ODB JTS_LIB JTS_RCX JTS_SDC JTS_OUT}
set out $::env(JTS_OUT)
jts_read_routed $out

write_sdc -no_timestamp $out/as_read.sdc
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
report_check_types -min_pulse_width -digits 4 > $out/pulse_width.rpt
report_clock_properties > $out/clocks.rpt
report_clock_skew > $out/skew.rpt

# Worst slack over every check of each kind: setup, recovery, output and gating checks (max);
# hold, removal, output and gating checks (min).
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts [format "setup_endpoints_failing = %d" [sta::endpoint_violation_count max]]
puts [format "hold_endpoints_failing = %d" [sta::endpoint_violation_count min]]

# The constraints' own checks (flow/checks.tcl). check_setup's checks but two, each of whose
# findings is a line of check_setup.rpt: unclocked registers, missing port delays, combinational
# loops, generated clocks with no path from their master. Its unconstrained endpoints are counted
# on their own; its registers with more than one clock are allowed behind the tap mux alone.
source [file join [file dirname [info script]] checks.tcl]
set errors [sta::check_timing_cmd 1 1 0 1 0 1 1]
set fh [open $out/check_setup.rpt w]
set setup_lines 0
foreach error $errors {
    foreach line [concat [list [lindex $error 0]] [lrange $error 1 end]] {
        puts $fh $line
        incr setup_lines
    }
}
close $fh
puts [format "check_setup_lines = %d" $setup_lines]
puts [format "unconstrained_endpoints = %d" [jts_unconstrained_endpoints $out/unconstrained.rpt]]
puts [format "multiple_clock_outside_mux = %d" [jts_multiple_clock_outside_mux $out/multiple_clock.rpt]]
puts [format "crossing_paths_unbounded = %d" [jts_crossings_unbounded $out/crossings.rpt]]
lassign [jts_recorded_bounds $out/bounds.rpt] margin largest
puts [format "bound_margin_ns = %.4f" $margin]
puts [format "bus_skew_max_ns = %.4f" $largest]
puts [format "electrical_violations = %d" \
    [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]]
