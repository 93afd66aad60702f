# jts_fdc: timing of the routed converter at one corner, in an openroad session of its own (the
# flow bench, benches/flow.py, runs it once for the slow and once for the fast corner, so that no
# clock's latency mixes two corners). From the environment:
#   JTS_ODB  the flow's final database (6_final.odb)
#   JTS_LIB  the corner's sky130_fd_sc_hd Liberty
#   JTS_RCX  the corner's OpenRCX rules (the kit's max calibre rules at slow, min at fast)
#   JTS_SDC  flow/jts_fdc.sdc
#   JTS_OUT  a folder for the corner's parasitics and reports
# It extracts the routed nets afresh, reads the SDC with the clock tree built (port budgets from
# the registers' mean clock arrival), and prints "name = value" lines that the bench reads. Any
# error stops the session with a non-zero exit.

foreach var {JTS_ODB JTS_LIB JTS_RCX JTS_SDC JTS_OUT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { error "sta.tcl: $var is not set" }
}
set out $::env(JTS_OUT)
file mkdir $out

read_liberty $::env(JTS_LIB)
read_db $::env(JTS_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(JTS_RCX)
write_spef $out/jts_fdc.spef
read_spef $out/jts_fdc.spef

set ::clock_tree_built 1
read_sdc $::env(JTS_SDC)
# The SDC's set_load comes after the first read of the parasitics: read them again.
read_spef $out/jts_fdc.spef

write_sdc -no_timestamp $out/as_read.sdc
check_setup -verbose > $out/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
report_check_types -min_pulse_width -digits 4 > $out/pulse_width.rpt
report_clock_skew > $out/skew.rpt

# Worst slack over every check of each kind: setup, recovery, output and gating checks (max);
# hold, removal, output and gating checks (min).
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts [format "setup_endpoints_failing = %d" [sta::endpoint_violation_count max]]
puts [format "hold_endpoints_failing = %d" [sta::endpoint_violation_count min]]
# check_setup writes a line for each clockless register, unconstrained endpoint, missing port
# delay, loop or generated-clock problem, and nothing when there is none.
set fh [open $out/check_setup.rpt]
set setup_lines [llength [lsearch -all -not -regexp [split [read $fh] "\n"] {^\s*$}]]
close $fh
puts [format "check_setup_lines = %d" $setup_lines]
puts [format "electrical_violations = %d" \
    [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]]
