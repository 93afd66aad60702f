# The START edge count stayed unknown when the clear was held from time zero

Seen: bench resolution's first calibration reading (tb/jts_fdc_res_tb.sv, RST_N and EN low by their
declarations) on the rebuilt converter: no BUSY, no DONE, no ERR within 2 s; the later readings,
after EN had fallen once, converted.

Cause: the START edge count (sreq_q, clocked by START) is cleared by RST_N & EN alone; with that
low from time zero, an `assign` gave its flops no falling edge, so they stayed X, and X + 1 is X:
the reference side never saw a request. (The reference side itself is cleared on the first CLK_REF
edge through its reset synchroniser, as the note on the SoC model's reset at time zero describes.)

Fix: arst_n is made by always_comb, which runs once at time zero after every process has started,
so a clear held from time zero reaches the flops as an event. The benches and bench resolution then
converted from the first request.
