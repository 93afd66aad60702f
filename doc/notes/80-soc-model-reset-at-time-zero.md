# The SoC model's first conversion stayed unknown: its reset had no edge at time zero

Seen: the first run of tb/jts_top_model_tb.sv (Icarus, the converter's RTL of commit 9d0ffb5 in
model/jts_top_model.sv, each corner's nominal die) failed the first conversion of every die: BUSY did
not rise within 2 ms of START at 10 C. The converter's reference side was unknown throughout (its
state, wake count and take-clear flop X, BUSY X). The 35 and 60 C conversions, after EN had fallen
once, passed.

Cause: RST_N and EN start low at time 0 by their declarations, so arst_n = RST_N & EN is 0 from the
start with no falling edge, and the flops `always_ff @(posedge clk_ref or negedge arst_n)` never see
their asynchronous reset. The bench raised RST_N and EN before the first rising CLK_REF edge, so the
reset synchroniser never clocked in its zeros either, and rrst_n never fell. In silicon the reset is a
level and holds the flops; in an event-driven simulation it needs an edge.

Fix (the bench, and the model's header for SoC users): RST_N is held low across four rising CLK_REF
edges before it rises (the synchroniser clocks in zeros, rrst_n falls from X to 0, and that edge
clears the reference side), and the bench checks that BUSY, DONE and ERR are 0, not X, after that
power-on reset. With it all three dies convert at 10, 35 and 60 C (64 checks, 0 failures). A
scratch copy of the bench with one reference edge under RST_N low also passed; one with none failed
the reset check at every die (BUSY, DONE, ERR X) and the first conversion's BUSY, so the check sees
it. The converter itself is unchanged on this branch; its own benches hold RST_N or EN low across
reference edges before a take. The rebuilt converter (main at 572e8b0), tried in a scratch merge of
this branch, passed the bench (64 checks, 0 failures) both with the four edges and with none.
