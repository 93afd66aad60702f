# jts_fdc: the antenna check of the routed converter, in an openroad session of its own (the flow
# bench, benches/flow.py). From the environment: JTS_ODB, the flow's final database, and JTS_OUT,
# a folder for the report. check_antennas prints its net and pin counts, which the bench reads.
foreach var {JTS_ODB JTS_OUT} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { error "antenna.tcl: $var is not set" }
}
file mkdir $::env(JTS_OUT)
read_db $::env(JTS_ODB)
check_antennas -verbose -report_file $::env(JTS_OUT)/antenna.rpt
