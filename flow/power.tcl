# jts_fdc: the power of the routed converter at one Liberty corner, in an openroad session of its
# own (the flow bench, benches/flow.py). From the environment:
#   JTS_ODB     the flow's final database (6_final.odb)
#   JTS_LIB     the corner's sky130_fd_sc_hd Liberty
#   JTS_RCX     the corner's OpenRCX rules
#   JTS_SDC     flow/jts_fdc.sdc
#   JTS_OUT     a folder for the corner's parasitics and reports
#   JTS_VCD     one conversion's activity, with the routed design's names (written by the bench
#               from the RTL's VCD)
#   JTS_SCOPE   the VCD's scope of the converter
#   JTS_OSC_HZ  OSC's frequency in that conversion
#   JTS_TRIM_P  its TRIM_P (the prescaler's tap)
# It extracts the routed nets, reads the SDC with the clock tree built, sets the clocks to the
# conversion's own rates, reads the activity and prints "name = value" lines that the bench reads,
# with report_power's totals in report_power.json. Any error stops the session with a non-zero
# exit.

source [file join [file dirname [info script]] routed.tcl]
jts_env power.tcl {JTS_ODB JTS_LIB JTS_RCX JTS_SDC JTS_OUT JTS_VCD JTS_SCOPE JTS_OSC_HZ JTS_TRIM_P}
set out $::env(JTS_OUT)
jts_read_routed $out

# The conversion's clocks. CLK_REF is the SDC's 32.768 kHz already. OSC runs at the corner's
# frequency (its taps and mux clocks follow it, being generated from it), and the prescaled
# domain runs on the one tap that TRIM_P selects: the other mux clocks are removed, since
# report_power gives a clock pin the fastest clock that reaches it.
set p [expr {1 << $::env(JTS_TRIM_P)}]
create_clock -name osc -period [expr {1e9 / $::env(JTS_OSC_HZ)}] [get_ports osc]
foreach q {1 2 4 8} {
    if {$q != $p} { delete_generated_clock [get_clocks osc_p$q] }
}
report_clock_properties > $out/clocks.rpt

# The kit's tie cell has no Liberty function on its outputs, so OpenSTA would give them its default
# input activity (0.1 of the fastest clock, duty 0.5): each is set constant here, HI at 1, LO at 0.
set ties {}
foreach tie [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__conb_1" *] {
    set name [get_full_name $tie]
    set_power_activity -pins [get_pins $name/HI] -density 0 -duty 1
    set_power_activity -pins [get_pins $name/LO] -density 0 -duty 0
    lappend ties $name/HI $name/LO
}

# The activity of one conversion, from START to DONE. read_vcd prints its count of annotated pins
# and warns when a clock pin's activity differs from its clock's period by more than 10 %.
read_vcd -scope $::env(JTS_SCOPE) $::env(JTS_VCD)
report_activity_annotation -report_annotated > $out/annotation.rpt

# Every register's output and every input port must carry the conversion's activity: then the
# logic between them takes its activity from them, through each cell's function (OpenSTA's
# propagation), and no pin falls back on a default. Annotated pins are read from the report.
set annotated {}
set annotated_count ""
set unannotated_count ""
set listing 0
set fh [open $out/annotation.rpt]
foreach line [split [read $fh] "\n"] {
    if {[string trim $line] eq "Annotated pins:"} {
        set listing 1
    } elseif {!$listing && [regexp {^\s*vcd\s+(\d+)\s*$} $line -> n]} {
        set annotated_count $n
    } elseif {!$listing && [regexp {^\s*unannotated\s+(\d+)\s*$} $line -> n]} {
        set unannotated_count $n
    } elseif {!$listing && [regexp {^\s*input\s+(\d+)\s*$} $line -> n] && $n == [llength $ties]} {
        # the tie cells' outputs set above
    } elseif {$listing && [regexp {^\s*vcd\s+(\S+)\s*$} $line -> name]} {
        dict set annotated $name 1
    } elseif {$listing && [regexp {^\s*user\s+(\S+)\s*$} $line -> name] && $name in $ties} {
        # a tie cell's output
    } elseif {[string trim $line] ne ""} {
        error "power.tcl: unparsed line of report_activity_annotation: $line"
    }
}
close $fh
if {$annotated_count eq "" || $unannotated_count eq "" || [dict size $annotated] != $annotated_count} {
    error "power.tcl: report_activity_annotation unparsed ([dict size $annotated] pins listed, $annotated_count counted)"
}
set regs [all_registers -cells]
set regs_missing {}
foreach reg $regs {
    set q [get_pins -quiet [get_full_name $reg]/Q]
    if {[llength $q] != 1} { error "power.tcl: register [get_full_name $reg] has no output Q" }
    if {![dict exists $annotated [get_full_name $q]]} { lappend regs_missing [get_full_name $reg] }
}
set ports_missing {}
foreach port [concat [all_inputs] [all_outputs]] {
    if {![dict exists $annotated [get_full_name $port]]} { lappend ports_missing [get_full_name $port] }
}
set fh [open $out/not_annotated.rpt w]
puts $fh "registers whose output has no activity of the conversion: [llength $regs_missing]"
foreach r $regs_missing { puts $fh "  $r" }
puts $fh "ports with no activity of the conversion: [llength $ports_missing]"
foreach r $ports_missing { puts $fh "  $r" }
close $fh

# Every signal pin's activity as report_power takes it, by origin: the VCD's, propagated through a cell's
# function, a clock's, a constant's, or set above (the ties). Any other (OpenSTA's default input
# activity, a global one, none) is counted and listed.
set origins {}
set fh [open $out/default_activity.rpt w]
set defaulted 0
foreach pin [concat [get_pins -hierarchical *] [get_ports *]] {
    if {[get_property $pin direction] in {power ground}} continue
    set activity [get_property $pin activity]
    set origin [lindex $activity 2]
    dict incr origins $origin
    if {$origin ni {vcd propagated clock constant} && !($origin eq "user" && [get_full_name $pin] in $ties)} {
        puts $fh "[get_full_name $pin] $activity"
        incr defaulted
    }
}
puts $fh "pins by origin: $origins"
close $fh

puts [format "annotated_pins = %d" $annotated_count]
puts [format "pins = %d" [expr {$annotated_count + $unannotated_count + [llength $ties]}]]
puts [format "tie_pins = %d" [llength $ties]]
puts [format "pins_default_activity = %d" $defaulted]
puts [format "registers = %d" [llength $regs]]
puts [format "registers_not_annotated = %d" [llength $regs_missing]]
puts [format "ports_not_annotated = %d" [llength $ports_missing]]

report_power -digits 6 > $out/report_power.rpt
report_power -digits 6 -format json > $out/report_power.json
puts "power_report = $out/report_power.json"
