# The prescaler's tap mux became AND-OR gates under the flow's area script

Seen: with ABC_AREA = 1 in flow/config.mk (a scratch run of `flow/run.sh` on this branch), the
routed netlist drove the oscillator domain's clock net clk_p from an o21ai whose inputs were an
o21ai on OSC and two gates on div_q and trim_p_q, not from one mux. The clock ran through three
cells of general logic, with the divider's outputs and the select register beside it.

Cause: the RTL writes the tap mux as an array index (clk_p = clk_taps[trim_p_q]), so synthesis is
free to map it as any logic. ABC's area script chose AND-OR gates; only the stock speed script
kept one sky130_fd_sc_hd__mux4 cell. In gates, a divided tap or a select that toggles reaches the
clock through logic of its own, which may glitch, and the gates give the tree no single root.

Fix: the flow keeps the stock speed script (flow/config.mk), and flow/jts_fdc.sdc stops with an
error unless clk_p is driven by one sky130_fd_sc_hd__mux4 cell, so a netlist that loses the mux
fails the flow bench instead of being timed. The RTL itself should name the clock mux as a cell
(reported to the lead; rtl/ is not this branch's to edit).
