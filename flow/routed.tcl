# jts_fdc: what the flow bench's OpenSTA sessions on the routed converter share (flow/sta.tcl and
# flow/power.tcl source it). jts_env checks that the session's variables are set; jts_read_routed
# reads the corner's Liberty and the flow's final database, extracts the routed nets afresh with the
# corner's OpenRCX rules (into JTS_OUT), and reads the SDC with the clock tree built, so that the
# port budgets count from the registers' mean clock arrival ('signoff help timing').

proc jts_env {script vars} {
    foreach var $vars {
        if {![info exists ::env($var)] || $::env($var) eq ""} { error "$script: $var is not set" }
    }
}

proc jts_read_routed {out} {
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
}
