# The converter is over its area budget

Seen: synthesis alone gives 15,131 um2 of cells (283 registers, 6,877 um2 of them; flow/run.sh,
stock script); the routed converter has 16,557 um2 of standard cells on a 24,514 um2 die at 73 %
utilisation (bench flow, this branch). The architecture's budget (section Budgets) is 15,000 um2
for the converter.

Cause: the RTL's registers: 16-bit binary and Gray copies of both counters, two 16-bit two-flop
synchronisers for the Gray counts (64 registers), the window's start values (r0, fo0, fr0) and the
results on both sides, nearly all with asynchronous reset (dfrtp, 25 um2 each). The flow's own
clock tree added 1,350 um2 of clkbuf_16 and 31 dummy loads for clocks of 333 ns and longer.

Fix, in the flow: the clock tree takes clkbuf_4 and clkbuf_8 and no dummy loads (flow/config.mk,
550 um2 of clock buffers), and the core is filled to 65 % at the floorplan. The rest lies in the
RTL (fewer or narrower registers, registers without reset where the domain's clear is not needed)
and is reported to the lead as an unmet budget.
