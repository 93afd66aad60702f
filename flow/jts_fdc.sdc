# jts_fdc: timing constraints for the converter (the kit's OpenROAD flow on sky130_fd_sc_hd, and
# the flow bench's OpenSTA sessions on the routed design, one corner at a time). Times in ns,
# capacitances in pF (the sky130_fd_sc_hd Liberty units).
#
# Every clock is timed, every crossing between clocks has a bound of its own, and nothing is
# removed by a clock group but the prescaler's taps behind their mux (design review H4; the
# architecture, section "Converter"). The RTL marks each signal that crosses with "crossing"; each
# exception below names the one it covers.
#
# Clocks (the architecture, sections "Macro pins (jts_top)", "Frequency plan" and "Converter"):
#   clk_ref         the chip's 32.768 kHz reference on port clk_ref;
#   start           port start: START's rising edges clock its two-bit Gray count sreq_q;
#   osc             the level-shifted oscillator on port osc, at its fastest: 3 MHz (the frequency
#                   plan's bound at ff_hot); it clocks the prescaler div_q and both watchdogs'
#                   raw-OSC flops;
#   osc_d2/d4/d8    the prescaler's taps div_q[0], div_q[1], div_q[2]: OSC / 2, 4, 8, where they
#                   enter the tap mux;
#   osc_p1/p2/p4/p8 the prescaled clock clk_p = clk_taps[trim_p_q] at the tap mux's output, one
#                   clock a tap, physically exclusive with each other (the select picks one).
#
# Read in openroad or sta from the project's root or from anywhere: the file finds signoff's
# port-budget helper itself. Before the clock tree is built (::clock_tree_built unset or 0) the
# port delays count from the ideal clock edge and only osc_p1 stands on the mux; once it is built,
# the port delays count from the registers' mean clock arrival ('signoff help timing') and every
# tap and mux clock is there ('signoff help closing': two generated clocks on one pin stop the
# tree builder, and one on a divider's own output crashes it, so both come after the tree).
#
# OpenSTA has no set_bus_skew and no -datapath_only. Each crossing gets set_max_delay
# -ignore_clock_latency (the data path alone, launch and capture latency left out, as
# -datapath_only does) with set_false_path -hold on the same paths, the sign-off's form for a
# crossing ('signoff help timing', constrained); each bus's skew bound is recorded with
# jts_bus_skew below, and the flow bench's OpenSTA session (flow/sta.tcl) measures every bus on the
# routed design at each corner against it and fails when one is over.

source /opt/signoff/sdc.tcl

set t_ref 30517.578   ;# 1 / 32.768 kHz
set t_osc 333.3       ;# 1 / 3 MHz: the oscillator's fastest (the frequency plan, f at ff_hot)
set jts_tree [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# The pins that the exceptions name, found by the RTL's register names (Yosys keeps a register's
# name in its instance's name). Each set must have the count the RTL gives it: a renamed or merged
# register stops the read here, instead of leaving an exception that matches nothing.
proc jts_pins {pattern count} {
    set pins [get_pins -quiet $pattern]
    if {[llength $pins] != $count} {
        error "jts_fdc.sdc: $pattern matches [llength $pins] pins, not $count (the RTL's registers)"
    }
    return $pins
}

# The data pins (D) of a clock's registers, their asynchronous clears left out.
proc jts_d_pins {clock} {
    set async [all_registers -clock $clock -async_pins]
    set pins {}
    foreach pin [all_registers -clock $clock -data_pins] {
        if {[lsearch -exact $async $pin] < 0} { lappend pins $pin }
    }
    return $pins
}

# Bounds that OpenSTA has no command for, recorded here and measured by flow/sta.tcl on the routed
# design at each corner (the flow itself only reads them):
#   jts_bus_skew NAME BOUND_NS CLOCKS PINS: the data launched by CLOCKS (names) must reach every pin
#     of PINS (register data pins) within BOUND_NS of each other, each arrival taken against its
#     register's own clock arrival: the latest (late arrival less the early clock) less the
#     earliest (early arrival less the late clock), derates included;
#   jts_max_arrival NAME BOUND_NS CLOCKS PINS: the data launched by CLOCKS must reach PINS, pins
#     that OpenSTA does not take as endpoints, within BOUND_NS of the launching clock's edge at its
#     port (the tree's latency included: stricter than the data path alone).
set ::jts_bounds {}
proc jts_bus_skew {name bound clocks pins} {
    dict set ::jts_bounds $name [list skew $bound $clocks $pins]
}
proc jts_max_arrival {name bound clocks pins} {
    dict set ::jts_bounds $name [list arrival $bound $clocks $pins]
}

# ---------------------------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------------------------
create_clock -name clk_ref -period $t_ref [get_ports clk_ref]
create_clock -name osc     -period $t_osc [get_ports osc]

# START comes from the microcontroller's logic, which changes it at most once a reference period
# (firmware holds it until BUSY rises, 2 to 3 reference periods): a clock of that period. Its only
# registers are the Gray count sreq_q, read in the reference domain through rq_s0 and rq_s1.
create_clock -name start -period $t_ref [get_ports start]

# The prescaler's tap mux, found as the driver of the RTL's net clk_p. It must be one mux cell of
# the kit (flow/synth_clkmux.tcl makes it one): a select or a divided tap that toggles then never
# reaches the clock through logic of its own, and the tree has one root. Synthesis that mapped the
# mux into gates or lost the net stops here.
set clk_p_net [get_nets -quiet clk_p]
if {[llength $clk_p_net] != 1} { error "jts_fdc.sdc: no net clk_p (the prescaler's tap mux output) in the netlist" }
set clk_p_pin [get_pins -of_objects $clk_p_net -filter "direction == output"]
if {[llength $clk_p_pin] != 1} { error "jts_fdc.sdc: net clk_p has no single driver pin" }
set clk_mux [get_cells -of_objects $clk_p_pin]
if {![string match sky130_fd_sc_hd__mux4_* [get_property $clk_mux ref_name]]} {
    error "jts_fdc.sdc: clk_p is driven by [get_property $clk_mux ref_name], not by one sky130_fd_sc_hd__mux4 cell"
}

# The mux clock of P = 1: OSC through the mux's A0. -combinational, so that its latency is traced
# through the mux's OSC input alone, never through a divider's clock-to-output or the select
# register ('signoff help closing', divided clocks behind a mux). Before the tree it is the one
# clock on the mux, and the oscillator domain's tree is built for it.
create_generated_clock -name osc_p1 -combinational -source [get_ports osc] -master_clock osc \
    $clk_p_pin

if {$jts_tree} {
    # The prescaler's taps: div_q counts OSC's rising edges, so div_q[k] is OSC / 2^(k+1), with OSC
    # as the source. Each stands where the tap enters the mux (A1, A2, A3, each checked to be
    # driven from div_q[k]), not on the register's own output: there the clock would also launch
    # the counter's own data (div_q[k] into div_q's next state) against OSC, and the flow, which
    # times its slow and fast corners in one session, gives a divided clock the slow corner's
    # latency at the fast one ('signoff help closing'): its hold repair chased -0.37 ns at
    # div_q[0] that it could not mend, where the bench's session at the fast corner alone
    # finds +0.32 ns (doc/notes, the tap clocks on the divider's outputs).
    # One mux clock for each tap, on the same pin as osc_p1: OSC / P through the mux's A1, A2 or
    # A3, each -combinational from its tap (its latency through that input alone, as osc_p1's).
    foreach k {0 1 2} p {2 4 8} {
        set tap [get_pins -of_objects $clk_mux -filter "lib_pin_name == A[expr {$k + 1}]"]
        set tap_reg [get_fanin -to $tap -flat -startpoints_only -only_cells]
        if {[llength $tap] != 1 || [llength $tap_reg] != 1
            || ![string match "div_q\\\[$k\\\]*" [get_full_name $tap_reg]]} {
            error "jts_fdc.sdc: the tap mux's A[expr {$k + 1}] is not driven from div_q\[$k\]"
        }
        create_generated_clock -name osc_d$p -source [get_ports osc] -divide_by $p $tap
        create_generated_clock -name osc_p$p -add -combinational -source $tap -master_clock osc_d$p \
            $clk_p_pin
    }
    # The mux passes one tap at a time: trim_p_q changes only at a receipt, while the prescaled
    # domain is held clear (the RTL's "Clock select"), so no path runs between two of these
    # clocks. Exclusive groups behind a clock mux, the one place they serve ('signoff help
    # timing', constrained); every P is still timed on its own.
    set_clock_groups -name jts_taps -physically_exclusive \
        -group osc_p1 -group osc_p2 -group osc_p4 -group osc_p8
}

# The master clocks stop at the mux's output: behind it the prescaled domain runs on the mux clocks
# alone. Without this, OSC (through A0) and each tap (through A1 to A3) would clock the domain
# beside its mux clock, and a path launched by one and captured by another (OSC against OSC / 2
# on the same counter) would be timed, though the mux never passes two at once.
# The stop stands on the mux output's loads (the flops before the tree, the tree's root buffer
# after it), since the mux clocks' own latency is traced from their masters to the output pin.
# Before the tree, the tree builder's latency balancing for OSC then finds no path to the
# prescaled domain's 23 flops (CTS-0179, one warning each, no delay buffer inserted): that
# domain's tree hangs from osc_p1 at the mux and shares no path with OSC's own flops.
set clk_p_loads [get_pins -of_objects $clk_p_net -filter "direction == input"]
set_sense -type clock -stop_propagation -clocks [get_clocks -quiet {osc osc_d*}] $clk_p_loads

# Clock uncertainty: setup gets 1 % of the oscillator's fastest period for the ring's cycle-to-cycle
# jitter on every clock made from OSC, 1 ns for the reference and START; hold gets 50 ps for all.
set_clock_uncertainty -setup 1.0  [get_clocks {clk_ref start}]
set_clock_uncertainty -setup 3.3  [get_clocks {osc osc_d* osc_p*}]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Derate: 5 % early and late on cell and net delays, data and clock, at both corners.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------------------------------------
# Electrical
# ---------------------------------------------------------------------------------------------
# The kit's default maximum transition. OSC comes from the level shifter's output chain, whose
# contract is a 10-90 % transition of at most 1.5 ns into this pin and its wire (the row
# osc_transition; worst measured 0.69 ns at ss_cold, bench freq, extracted core, CI run of commit
# 3908beb). The Liberty measures slew between 20 and 80 % (slew_lower_threshold_pct 20,
# slew_upper_threshold_pct 80, slew_derate_from_library 1.0 in every sky130_fd_sc_hd corner the
# flow reads), so on a linear edge the bound is 1.5 ns x 0.6 / 0.8 = 1.125 ns in the Liberty's own
# measure. Every other input is driven by a buf_2 of the microcontroller's logic; every output
# loads a wire and a gate of it (20 fF).
set_max_transition 1.5 [current_design]
set inputs [get_ports {clk_ref start rst_n en trim_p[*] trim_m[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_transition [expr {1.5 * (80.0 - 20.0) / (90.0 - 10.0)}] [get_ports osc]
set_load 0.020 [all_outputs]

# ---------------------------------------------------------------------------------------------
# Port budgets. The pins come from and go to the microcontroller's logic, which runs at the
# reference's rate. The outside gets 60 % of the reference period at each side (18.3 us), the
# converter the rest; the converter's own paths from and to the pins take a few ns. The minimum
# delays are 0: a pin may change right at the reference edge, as seen at the registers' mean
# clock arrival.
#   trim_p, trim_m  synchronous to clk_ref (latched at a receipt; firmware keeps them steady);
#   rst_n, en       the asynchronous clear of the reference domain, released through its two-flop
#                   synchroniser rrst_q: timed as inputs of the reference's rate, so that rrst_q's
#                   recovery and removal checks have a bound; their clear of START's count is an
#                   exception below;
#   outputs         HOLD, BUSY, DONE, N_REF and ERR's err_q part from reference-domain registers;
#                   N_OSC and ERR's rdead_q part from the oscillator's domains, each an exception
#                   below, under the same budget.
# ---------------------------------------------------------------------------------------------
set io_max [expr {0.60 * $t_ref}]
set ref_at [at_mean_arrival clk_ref]
set data_in [get_ports {rst_n en trim_p[*] trim_m[*]}]
set_input_delay  {*}$ref_at -max $io_max $data_in
set_input_delay  {*}$ref_at -min 0.0     $data_in
set_output_delay {*}$ref_at -max $io_max [all_outputs]
set_output_delay {*}$ref_at -min 0.0     [all_outputs]

# ---------------------------------------------------------------------------------------------
# Crossings. Each is set_max_delay -ignore_clock_latency of one period of the destination clock
# (for the prescaled domain, osc_p1's: P = 1 is the fastest, so the bound holds for every P) and
# set_false_path -hold on the same paths: a hold check between clocks of no fixed phase has no
# meaning, and the RTL's synchronisers and held buses are what make each crossing safe.
# Bus-skew bounds, one source period or less:
#   a Gray count: the next code's bit must not overtake this code's, so the bits must land within
#     one period of the source (the least time between two codes); a code then reads as the old
#     or the new one at every sample;
#   a bus held stable behind a synchronised flag: the flag is raised one source period at least
#     after the bus last changed (go_q one reference edge after lut_stop and sure_q settle; the
#     oscillator domain released one reference edge at least after trim_p_q and trim_m_q are
#     latched; cnt_o frozen on the clk_p edge where win_o falls), so the bits must land within
#     one source period of each other as well as within the max delay.
# ---------------------------------------------------------------------------------------------

# START -> reference: the Gray count of START's rising edges, sreq_q -> rq_s0 (two flops, rq_s0 and
# rq_s1). Source period: START's clock, one reference period.
set rq_d [jts_pins {rq_s0[*]*/D} 2]
set_max_delay -ignore_clock_latency $t_ref -from [get_clocks start] -to $rq_d
set_false_path -hold -from [get_clocks start] -to $rq_d
jts_bus_skew start_gray $t_ref start $rq_d

# Reference -> OSC: the reference watchdog's Gray tick tick_q -> tk_s1 (two flops, tk_s1 and
# tk_s2). Source period: one reference period.
set tk_d [jts_pins {tk_s1[*]*/D} 4]
set_max_delay -ignore_clock_latency $t_osc -from [get_clocks clk_ref] -to $tk_d
set_false_path -hold -from [get_clocks clk_ref] -to $tk_d
jts_bus_skew ref_tick_gray $t_ref clk_ref $tk_d

# Reference -> OSC: trim_p_q into the reference watchdog's limit rwd_lim (rwd_q, rdead_q). It
# changes only at a receipt; a watchdog released there starts counting two OSC edges later at
# least (through wrst_q's two flops), one that keeps running (a receipt that aborts a conversion)
# compares its count with the new limit from the next OSC edge on.
set rwd_d [concat [jts_pins {rwd_q[*]*/D} 11] [jts_pins {rdead_q*/D} 1]]
set_max_delay -ignore_clock_latency $t_osc -from [get_clocks clk_ref] -to $rwd_d
set_false_path -hold -from [get_clocks clk_ref] -to $rwd_d
jts_bus_skew trim_p_watchdog $t_ref clk_ref $rwd_d

# Reference -> prescaled: trim_p_q into the tap mux's select. It changes only at a receipt, while
# the prescaled domain is held clear (osc_clr_q) until the take, one reference edge later at least;
# the mux's output then runs on the new tap. OpenSTA takes no path into a clock mux's select as a
# data path (the select pins are no endpoint, and no clock-gating check is inferred on a mux), so
# the bound of one OSC period and the skew of the two select bits are recorded for flow/sta.tcl.
set sel_pins [get_pins -of_objects $clk_mux -filter "lib_pin_name =~ S*"]
if {[llength $sel_pins] != 2} { error "jts_fdc.sdc: the tap mux has [llength $sel_pins] select pins, not 2" }
jts_max_arrival trim_p_select_delay $t_osc clk_ref $sel_pins
jts_bus_skew trim_p_select_skew $t_ref clk_ref $sel_pins

# Reference -> prescaled: one-bit flags into two-flop synchronisers: win_r -> g_s0 (then win_o),
# go_q -> go_s[0] (then go_s[1]).
set ref_flag_d [concat [jts_pins {g_s0*/D} 1] [jts_pins {go_s[0]*/D} 1]]
set_max_delay -ignore_clock_latency $t_osc -from [get_clocks clk_ref] -to $ref_flag_d
set_false_path -hold -from [get_clocks clk_ref] -to $ref_flag_d

# Reference -> prescaled: the buses held stable behind a flag, into the prescaled domain's
# registers other than the synchronisers: the stop count lut_stop (the look-up table's entry from
# kp_q, kb_q, trim_p_q, trim_m_q) and sure_q into self_end and rch_o, held from one reference
# edge before go_q rises; m_len (from trim_m_q) into est_o, held from one reference edge before
# the domain's release. Every register of the domain is a destination: the whole set of its data
# pins but the two synchronisers' (counted: the RTL's 23 registers of the domain).
set p_regs_d [jts_d_pins osc_p1]
if {[llength $p_regs_d] != 23} {
    error "jts_fdc.sdc: the prescaled domain has [llength $p_regs_d] register data pins, not the RTL's 23"
}
set p_bus_d {}
foreach pin $p_regs_d { if {[lsearch -exact $ref_flag_d $pin] < 0} { lappend p_bus_d $pin } }
set_max_delay -ignore_clock_latency $t_osc -from [get_clocks clk_ref] -to $p_bus_d
set_false_path -hold -from [get_clocks clk_ref] -to $p_bus_d
jts_bus_skew ref_to_prescaled $t_ref clk_ref $p_bus_d

# Prescaled -> reference: one-bit flags into two-flop synchronisers: win_o -> wo_s, est_o -> es_s,
# rch_o -> rc_s. Destination period: one reference period.
set p_flag_d [concat [jts_pins {wo_s[0]*/D} 1] [jts_pins {es_s[0]*/D} 1] [jts_pins {rc_s[0]*/D} 1]]
set_max_delay -ignore_clock_latency $t_ref -from [get_clocks osc_p*] -to $p_flag_d
set_false_path -hold -from [get_clocks osc_p*] -to $p_flag_d

# OSC -> reference: one-bit flags into two-flop synchronisers: the oscillator watchdog's edge
# flag alive_q -> al_s, the reference watchdog's flag rdead_q -> dd_s.
set osc_flag_d [concat [jts_pins {al_s[0]*/D} 1] [jts_pins {dd_s[0]*/D} 1]]
set_max_delay -ignore_clock_latency $t_ref -from [get_clocks osc] -to $osc_flag_d
set_false_path -hold -from [get_clocks osc] -to $osc_flag_d

# Prescaled -> reference: the oscillator count cnt_o into the reference side's comparison
# (o_cnt <= cnt_o, which picks the window's pair) and its end check (cnt_o at its end: ERR), that
# is into the reference domain's registers other than the synchronisers. It is read only once the
# reference side sees win_o low through wo_s, two reference edges at least after cnt_o last
# changed on the clk_p edge where win_o fell. cnt_o's registers are found as the drivers of N_OSC.
# Source period: osc_p1's (P = 1, the fastest).
set cnt_o_regs [get_fanin -to [get_ports {n_osc[*]}] -flat -startpoints_only -only_cells]
if {[llength $cnt_o_regs] != 16} { error "jts_fdc.sdc: N_OSC is driven by [llength $cnt_o_regs] registers, not cnt_o's 16" }
set cnt_o_ck {}
foreach c $cnt_o_regs { lappend cnt_o_ck [get_pins [get_full_name $c]/CLK] }
set ref_bus_d {}
foreach pin [jts_d_pins clk_ref] {
    if {[lsearch -exact [concat $p_flag_d $osc_flag_d] $pin] < 0} { lappend ref_bus_d $pin }
}
set_max_delay -ignore_clock_latency $t_ref -from $cnt_o_ck -to $ref_bus_d
set_false_path -hold -from $cnt_o_ck -to $ref_bus_d
jts_bus_skew cnt_o_compare $t_osc osc_p* $ref_bus_d

# ---------------------------------------------------------------------------------------------
# Asynchronous by design. Each clear below is set and released by a register of another clock and
# acts at once; its release is synchronised or harmless as the RTL's "crossing" comment says. The
# bound is one period of the cleared domain's clock (recovery), and no removal check (hold), as
# for the crossings above.
# ---------------------------------------------------------------------------------------------
# osc_clr_q (reference) clears the whole prescaled domain; released at the take, where every
# register of the domain but the synchronisers' first stages has its D input at its cleared
# value (the RTL's comment on the domain).
set p_async [all_registers -clock osc_p1 -async_pins]
if {[llength $p_async] != 23} { error "jts_fdc.sdc: the prescaled domain has [llength $p_async] clear pins, not 23" }
set_max_delay -ignore_clock_latency $t_osc -from [get_clocks clk_ref] -to $p_async
set_false_path -hold -from [get_clocks clk_ref] -to $p_async

# aclr_q (reference) clears the OSC edge flag alive_q for one reference period after each
# sighting; a release near an OSC edge leaves it either way, which its synchroniser al_s resolves.
# wclr_q (reference) clears the reference watchdog through wrst_q, whose release is synchronised
# by wrst_q's two flops on OSC. hold_q (reference, HOLD) clears the prescaler through prst_q,
# whose release is synchronised by prst_q's two flops on OSC.
set osc_async [concat [jts_pins {alive_q*/RESET_B} 1] [jts_pins {wrst_q[*]*/RESET_B} 2] \
                      [jts_pins {prst_q[*]*/RESET_B} 2]]
set_max_delay -ignore_clock_latency $t_osc -from [get_clocks clk_ref] -to $osc_async
set_false_path -hold -from [get_clocks clk_ref] -to $osc_async

# RST_N and EN (inputs of the reference's rate) clear START's Gray count asynchronously; a START
# held high through them is no request, so the release has no relation to START's edges. Bound:
# one period of START's clock, the port's input budget included.
set sreq_async [jts_pins {sreq_q[*]*/RESET_B} 2]
set_max_delay -ignore_clock_latency $t_ref -from [get_ports {rst_n en}] -to $sreq_async
set_false_path -hold -from [get_ports {rst_n en}] -to $sreq_async

# ERR = err_q | rdead_q: rdead_q (OSC) raises ERR at once when the reference is missing, which the
# reference domain cannot report; asynchronous to the reader by design. Bound: one reference
# period, the port's output budget included.
set rdead_ck [jts_pins {rdead_q*/CLK} 1]
set_max_delay -ignore_clock_latency $t_ref -from $rdead_ck -to [get_ports err]
set_false_path -hold -from $rdead_ck -to [get_ports err]

# N_OSC is the oscillator counter cnt_o itself: frozen when win_o falls, two reference edges at
# least before N_REF's last change and so before DONE rises, and held while DONE is high. A reader
# synchronises DONE and then samples N_OSC on its own clock, of the reference's rate: so N_OSC is
# timed as an output of the reference's rate, one reference period with the port's output budget
# included, and has no hold check (it does not change while it is read).
set_max_delay -ignore_clock_latency $t_ref -from $cnt_o_ck -to [get_ports {n_osc[*]}]
set_false_path -hold -from $cnt_o_ck -to [get_ports {n_osc[*]}]
