# jts_fdc: timing constraints for the converter (the kit's OpenROAD flow on sky130_fd_sc_hd, and
# the flow bench's OpenSTA sessions on the routed design, one corner at a time). Times in ns,
# capacitances in pF (the sky130_fd_sc_hd Liberty units).
#
# Clocks (the architecture, sections "Macro pins (jts_top)", "Frequency plan" and "Converter"):
#   clk_ref  the chip's 32.768 kHz reference on port clk_ref;
#   osc      the level-shifted oscillator on port osc, at its fastest: 3 MHz (the frequency plan's
#            bound at ff_hot);
#   osc_p    the prescaled clock OSC / P on the output of the prescaler's tap mux
#            (clk_p = clk_taps[trim_p_q]), at P = 1;
#   start    port start: a rising START sets req_q, so START is a clock pin too.
# The reference, START and the oscillator (osc with osc_p) are asynchronous to each other: the RTL
# crosses between them only through two-flop synchronisers, Gray-coded counts, and values held
# stable before a synchronised flag (its "crossing" comments), so set_clock_groups -asynchronous
# below.
#
# Read in openroad or sta from the project's root or from anywhere: the file finds signoff's
# port-budget helper itself. Before the clock tree is built (::clock_tree_built unset or 0) the
# port delays count from the ideal clock edge; once it is built, from the registers' mean clock
# arrival ('signoff help timing').

source /opt/signoff/sdc.tcl

set t_ref 30517.578   ;# 1 / 32.768 kHz
set t_osc 333.3       ;# 1 / 3 MHz: the oscillator's fastest (the frequency plan, f at ff_hot)

create_clock -name clk_ref -period $t_ref [get_ports clk_ref]
create_clock -name osc     -period $t_osc [get_ports osc]

# START comes from the microcontroller's logic, which changes it at most once a reference
# period: a clock of that period, in a group of its own. Its one register, req_q, is read in the
# reference domain through the two-flop synchroniser req_s and cleared from there (the four-phase
# handshake of the RTL), so the group takes every path between START and the other clocks out,
# the req_q -> DONE and ERR masking at the outputs included (a rising START clears them at once,
# asynchronously, by design).
create_clock -name start -period $t_ref [get_ports start]

# The prescaler. div_q (clocked by osc) divides by 2, 4 and 8, and a mux4 picks OSC or one of the
# three (clk_p = clk_taps[trim_p_q]); trim_p_q changes only while the oscillator domain is held
# clear. One generated clock on the mux's output stands for OSC / P: -combinational, so that its
# latency is traced through the mux's OSC input alone, never through div_q's clock-to-output or
# the select register (the notes on divided clocks behind a mux, 'signoff help closing'). It is
# the master of the whole oscillator domain behind the mux, at P = 1, the fastest: P = 2, 4 and 8
# only stretch its period, and osc_p shares no data path with osc (the osc-clocked registers, the
# prescaler with its reset synchroniser and, once the RTL has them, the watchdogs' OSC edge flag
# and reference watchdog, reach the osc_p domain only as the mux's clock inputs or not at all),
# so no path is timed looser than at P = 1.
# The mux is found as the driver of the RTL's net clk_p. It must be one mux cell of the kit: a
# select or a divided tap that toggles then never reaches the clock through logic of its own, and
# the tree has one root. Synthesis that mapped the mux into gates (ABC's area script did, into
# o21ai and a21oi with OSC beside div_q) or lost the net stops here.
set clk_p_net [get_nets -quiet clk_p]
if {[llength $clk_p_net] != 1} { error "jts_fdc.sdc: no net clk_p (the prescaler's tap mux output) in the netlist" }
set clk_p_pin [get_pins -of_objects $clk_p_net -filter "direction == output"]
if {[llength $clk_p_pin] != 1} { error "jts_fdc.sdc: net clk_p has no single driver pin" }
set clk_p_cell [get_property [get_cells -of_objects $clk_p_pin] ref_name]
if {![string match sky130_fd_sc_hd__mux4_* $clk_p_cell]} {
    error "jts_fdc.sdc: clk_p is driven by $clk_p_cell, not by one sky130_fd_sc_hd__mux4 cell"
}
create_generated_clock -name osc_p -combinational -source [get_ports osc] -master_clock osc $clk_p_pin

# Exceptions: the clock domains are asynchronous (the crossings above); no other exception.
set_clock_groups -asynchronous -group {clk_ref} -group {osc osc_p} -group {start}

# Clock uncertainty: setup gets 1 % of the oscillator's period for the ring's cycle-to-cycle
# jitter, 1 ns for the reference; hold gets 50 ps for both.
set_clock_uncertainty -setup 1.0  [get_clocks {clk_ref start}]
set_clock_uncertainty -setup 3.3  [get_clocks {osc osc_p}]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Derate: 5 % early and late on cell and net delays, data and clock, at both corners.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Electrical: the kit's default maximum transition. OSC comes from the level shifter's output
# chain: the row osc_transition holds its 10-90 % transition into this pin and its wire to 1.5 ns,
# and the worst measured is 0.69 ns (ss_cold, bench freq, extracted core, CI run of commit
# 3908beb). The port gets 1.0 ns, so that its own wire keeps the first clock buffer inside the
# Liberty limit (1.5 ns at the port left the buffer's input 1 ps over it). Every other input is
# driven by a buf_2 of the microcontroller's logic; every output loads a wire and a gate of it
# (20 fF).
set_max_transition 1.5 [current_design]
set inputs [get_ports {clk_ref start rst_n en trim_p[*] trim_m[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_transition 1.0 [get_ports osc]
set_load 0.020 [all_outputs]

# Port budgets. The pins come from and go to the microcontroller's logic, which runs at the
# reference's rate. The outside gets 60 % of the reference period at each side (18.3 us), the
# converter the rest; the converter's own paths from and to the pins take a few ns. The minimum
# delays are 0: a pin may change right at the reference edge, as seen at the registers' mean
# clock arrival.
#   trim_p, trim_m  synchronous to clk_ref (latched at the take; firmware keeps them steady);
#   rst_n, en       asynchronous clears (RST_N of every register, EN of the reference domain),
#                   released through the reference domain's two-flop reset synchroniser rrst_q:
#                   timed as inputs of the reference's rate, so the synchroniser's recovery and
#                   removal checks have a bound; their paths to req_q (the start group) drop out;
#   outputs         HOLD, BUSY, DONE, ERR, N_OSC, N_REF from reference-domain registers. With
#                   the watchdogs, BUSY and ERR also follow the reference watchdog's flag on
#                   OSC at once (a missing reference, which the reference domain cannot
#                   report): asynchronous to the microcontroller by design, so the clock
#                   groups leave that path out, as START's.
set io_max [expr {0.60 * $t_ref}]
set ref_at [at_mean_arrival clk_ref]
set data_in [get_ports {rst_n en trim_p[*] trim_m[*]}]
set_input_delay  {*}$ref_at -max $io_max $data_in
set_input_delay  {*}$ref_at -min 0.0     $data_in
set_output_delay {*}$ref_at -max $io_max [all_outputs]
set_output_delay {*}$ref_at -min 0.0     [all_outputs]
