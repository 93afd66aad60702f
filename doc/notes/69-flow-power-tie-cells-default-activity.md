# The tie cells took OpenSTA's default activity in the power estimate

Seen: the first power session of the routed converter (flow/power.tcl on the routed design of this
branch's first flow run, tt_025C_1v80, the tt conversion's activity read with read_vcd): every
register output and port carried the conversion's activity (187 pins annotated), yet the 8 outputs
of the 4 sky130_fd_sc_hd__conb_1 tie cells had OpenSTA's default input activity, 1.28e4
transitions/s at duty 0.5 (origin "input": 0.1 of the fastest clock's rate, OSC at 127.8 kHz), as a
loop over every pin's activity showed. A tie toggling at 12.8 kHz is no part of the chip.

Cause: the kit's Liberty gives conb_1's outputs HI and LO no function, so OpenSTA's activity
propagation cannot find them constant and seeds them with its default, as it does any driver it
cannot evaluate. report_activity_annotation counts them among the unannotated pins with no sign of
the default.

Fix (flow/power.tcl): each tie output is set constant before the activity is read (HI duty 1, LO
duty 0, no transitions), and the session counts every signal pin by the origin of its activity:
any pin on a default (origin input, global or none) fails the bench (pins_default_activity), so
that no net takes a default silently. All 4,949 pins then came from the VCD (184), propagation
through a cell's function (4,596), a clock (161) or the ties (8).
