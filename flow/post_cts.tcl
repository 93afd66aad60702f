# jts_fdc: the flow's step after clock tree synthesis (POST_CTS_TCL of flow/config.mk). With the
# tree built, the SDC is read again, so that the port budgets count from the registers' mean
# clock arrival ('signoff help timing'); then setup and hold are repaired at both corners (the
# flow's own repair here is skipped: SKIP_CTS_REPAIR_TIMING) and the cells legalised. The flow
# has unset SDC_FILE by now: the SDC's path comes as JTS_SDC.
set ::clock_tree_built 1
read_sdc $::env(JTS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
