# jts_fdc: the flow bench's own checks of the converter's constraints, sourced by flow/sta.tcl in
# its OpenSTA session once the SDC is read and the design timed (one corner a session). Each proc
# writes its report into the folder it is given and returns a count or a figure; any object it
# can't read stops the session with an error, so that no check reads as clean by default.

# The mux clocks behind the prescaler's tap mux (flow/jts_fdc.sdc): physically exclusive.
set ::jts_mux_clocks {osc_p1 osc_p2 osc_p4 osc_p8}

# The clock families: the clocks made from OSC (its taps and the mux clocks) are synchronous to OSC
# and to each other, so a path between two of them is timed by their relation, rightly; the
# reference, START and OSC have no relation to each other.
proc jts_family {clock} {
    if {[string match osc* $clock]} { return osc }
    return $clock
}

# The clock of a tag of OpenSTA's search, and whether it is a clock's own arrival: "IDX SCENE
# ^max CLOCK ^ (clock prop) clk_src ..." for a clock, "IDX SCENE ^max CLOCK ^ clk_src ..." for
# data launched by CLOCK.
proc jts_tag_clock {tag} {
    if {![regexp {^\S+ \S+ [v^](?:min|max) (\S+) [v^] (\(clock \S+\) |\(genclk\) )?clk_src } $tag -> clock kind]} {
        error "checks.tcl: unparsed tag of OpenSTA's search: $tag"
    }
    return [list $clock [expr {$kind ne ""}]]
}

# {CLOCK {min SECONDS max SECONDS}}: the earliest and latest arrival at PIN of each clock's data
# (is_clock 0, both transitions), or of each clock itself at its active edge (is_clock 1, PIN a
# register's clock pin; the edge as signoff's port-budget helper finds it).
proc jts_arrivals {pin is_clock} {
    set found {}
    set vertex [lindex [$pin vertices] 0]
    set edges {rise fall}
    if {$is_clock} {
        set edges [::clock_arrival::active_edge $vertex]
        if {$edges eq ""} { error "checks.tcl: [get_full_name $pin] is no active clock pin" }
    }
    foreach side {min max} {
        foreach rf $edges {
            set paths [$vertex path_iterator $rf $side]
            while {[$paths has_next]} {
                set path [$paths next]
                lassign [jts_tag_clock [$path tag]] clock clock_tag
                if {$clock_tag != $is_clock} continue
                set t [$path arrival]
                if {[dict exists $found $clock $side]} {
                    set t [tcl::mathfunc::$side $t [dict get $found $clock $side]]
                }
                dict set found $clock $side $t
            }
            $paths finish
        }
    }
    return $found
}

# check_setup's unconstrained endpoints: the count, the pins in REPORT.
proc jts_unconstrained_endpoints {report} {
    set errors [sta::check_timing_cmd 0 0 0 0 1 0 0]
    set fh [open $report w]
    set count 0
    foreach error $errors {
        set pins [lrange $error 1 end]
        if {![regexp {There (?:is|are) (\d+) unconstrained endpoints?} [lindex $error 0] -> n] || $n != [llength $pins]} {
            close $fh
            error "checks.tcl: unparsed check_setup line: [lindex $error 0] ([llength $pins] pins)"
        }
        puts $fh [lindex $error 0]
        foreach pin $pins { puts $fh "  $pin" }
        incr count $n
    }
    close $fh
    return $count
}

# check_setup's registers with more than one clock: each must be a register of the prescaled
# domain, clocked by the mux clocks alone. Returns the count of those that are not.
proc jts_multiple_clock_outside_mux {report} {
    set errors [sta::check_timing_cmd 0 0 1 0 0 0 0]
    set fh [open $report w]
    set bad 0
    foreach error $errors {
        puts $fh [lindex $error 0]
        foreach name [lrange $error 1 end] {
            set clocks [lsort [dict keys [jts_arrivals [get_pins $name] 1]]]
            set outside {}
            foreach c $clocks { if {$c ni $::jts_mux_clocks} { lappend outside $c } }
            puts $fh "  $name: $clocks[expr {[llength $outside] ? "  (not behind the mux: $outside)" : ""}]"
            if {[llength $outside]} { incr bad }
        }
    }
    close $fh
    return $bad
}

# Crossings timed by their clocks' relation alone: every path end from one clock family to another
# (setup and recovery checks, output delays) must be a set_max_delay's, and no hold or removal
# check may remain between two families (each crossing's is false by design). Returns the count of
# such path ends, listed in REPORT.
proc jts_crossings_unbounded {report} {
    set fh [open $report w]
    set bad 0
    set clocks [lmap c [all_clocks] {get_name $c}]
    foreach from $clocks {
        foreach to $clocks {
            if {[jts_family $from] eq [jts_family $to]} continue
            foreach side {max min} {
                set ends [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] \
                              -path_delay $side -group_path_count 100000 -endpoint_path_count 1]
                foreach end $ends {
                    set ok [expr {$side eq "max" && [$end is_path_delay]}]
                    if {!$ok} {
                        incr bad
                        puts $fh "$side $from -> $to: [get_full_name [$end pin]]"
                    }
                }
            }
        }
    }
    puts $fh "path ends timed by their clocks' relation alone: $bad"
    close $fh
    return $bad
}

# The SDC's recorded bounds (::jts_bounds, flow/jts_fdc.sdc): each bus's skew and each arrival at
# pins that are no endpoint, measured here. Returns {worst_margin_ns largest_skew_ns}; REPORT has
# every bound with its figure.
proc jts_recorded_bounds {report} {
    if {![info exists ::jts_bounds] || ![dict size $::jts_bounds]} {
        error "checks.tcl: the SDC recorded no bounds (::jts_bounds)"
    }
    set fh [open $report w]
    set worst ""
    set largest 0.0
    dict for {name entry} $::jts_bounds {
        lassign $entry kind bound pattern pins
        set clocks [lmap c [get_clocks $pattern] {get_name $c}]
        if {![llength $clocks] || ![llength $pins]} { error "checks.tcl: $name: no clock $pattern or no pins" }
        set lo ""
        set hi ""
        foreach pin $pins {
            set data [jts_arrivals $pin 0]
            # the capturing register's clock arrivals; none at a pin that is no register's
            set cap {}
            set ck [get_pins -quiet [get_full_name [get_cells -of_objects $pin]]/CLK]
            if {$kind eq "skew" && [llength $ck]} { set cap [jts_arrivals $ck 1] }
            foreach clock $clocks {
                if {![dict exists $data $clock]} continue
                set early [dict get $data $clock min]
                set late [dict get $data $clock max]
                if {$kind eq "skew" && [llength $ck]} {
                    if {![dict size $cap]} { error "checks.tcl: $name: [get_full_name $pin]'s register has no clock" }
                    set cap_early [tcl::mathfunc::min {*}[lmap c [dict keys $cap] {dict get $cap $c min}]]
                    set cap_late [tcl::mathfunc::max {*}[lmap c [dict keys $cap] {dict get $cap $c max}]]
                    set early [expr {$early - $cap_late}]
                    set late [expr {$late - $cap_early}]
                }
                set lo [expr {$lo eq "" ? $early : min($lo, $early)}]
                set hi [expr {$hi eq "" ? $late : max($hi, $late)}]
            }
        }
        if {$hi eq ""} { error "checks.tcl: $name: no data of $pattern reaches its [llength $pins] pins" }
        set figure [sta::time_sta_ui [expr {$kind eq "skew" ? $hi - $lo : $hi}]]
        set margin [expr {$bound - $figure}]
        puts $fh [format "%-22s %-7s %4d pins  %10.4f ns  bound %10.3f ns  margin %10.3f ns" \
                      $name $kind [llength $pins] $figure $bound $margin]
        set worst [expr {$worst eq "" ? $margin : min($worst, $margin)}]
        if {$kind eq "skew"} { set largest [expr {max($largest, $figure)}] }
    }
    close $fh
    return [list $worst $largest]
}
