# The reset test counted the reset's own zero-time settling

Seen: the reset test's first run (tb/jts_fdc_reset_tb.sv) printed unknown_outputs = 4, all at the
first fall of RST_N at power-up: BUSY, DONE and ERR unknown for a moment.

Cause: the test judged every change of an output at once. From power-up (every flop unknown) the
asynchronous reset reaches the outputs through several zero-time steps (RST_N, then the reset
synchroniser, then the flops it clears), and the change monitor saw the steps in between.

Fix: a change is judged 1 ps after it, once its time step has settled; the sample points 1 ns after
each event are unchanged. With that the count is 0; a scratch copy of the converter with N_OSC's
reset removed reads 16 unknown bits at every sample point from the first reset on, so the test
still sees a flop that the reset misses.
