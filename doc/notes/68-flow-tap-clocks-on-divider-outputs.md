# The tap clocks on the divider's outputs left the flow a hold miss it could not mend

Seen: the first flow run with a generated clock on each prescaler tap (flow/jts_fdc.sdc, this
branch, `flow/run.sh`), the taps placed on the outputs of div_q[0], div_q[1], div_q[2]: after the
clock tree, the flow's hold repair (flow/post_cts.tcl) found 9 endpoints short, the worst
div_q[0]/D at -0.366 ns, inserted 7 hold buffers and ended with the same -0.366 ns
(4_1_cts.log). The routed design's own session at the fast corner alone (flow/sta.tcl, ff -40 C
1.95 V, min extraction rules) times that path, osc_d2 launched at div_q[0]/Q and captured by OSC
at div_q[0]/D, at +0.32 ns.

Cause: a clock on a register's output also launches that register's data. div_q[0] feeds its own
next state (D = not Q) and the other divider bits, so a path from the divided clock to OSC stood
beside the counter's ordinary OSC-to-OSC path. The flow times its slow and fast Liberty in one
session, where a divided clock takes the slow corner's latency up to its divider at the fast corner
too ('signoff help closing', the note on divided clocks in one session with several corners): the
hold check saw a late launch clock that the chip never has, and no buffer could mend it.

Fix (flow/jts_fdc.sdc): each tap clock stands where the tap enters the clock mux (the mux's A1, A2,
A3 pins, each checked to be driven from its div_q bit), so no data path starts from a divided clock
and the divider is timed on OSC alone; the four mux clocks on the mux's output take their latency
through their own input (-combinational). The tap clocks and the mux clocks are made once the tree
is built, as before (two clocks on one pin stop the tree builder).
