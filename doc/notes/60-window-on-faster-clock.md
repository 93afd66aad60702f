# The measured window ran on the faster clock's edges near f_ref

Seen: the first run of the converter's self-checking bench (tb/jts_fdc_tb.sv, Icarus, with a stand-
in oscillator of the model's interface before the model landed; the first hand table) failed the
slower-clock assertion in 39 of 208 conversions: 9 in the trim sweep, 17 of 120 random ratios, 13 of
24 ratios near 1. All had the window on reference edges with the prescaled oscillator the slower
clock, r = f_p / f_ref from 0.69 to 0.99 (for example P 1, M 32, 22.5 kHz: N_OSC 309, N_REF 450).
Their ratio errors stayed under one count of the faster counter (worst 0.97) only by their start
phases: with the window on the faster clock the bound is 1 / r counts, up to 1.5.

Cause: the table names the slower counter from a two-bit estimate of K. The bins at g = 0 with h = b
hold K = M, where r lies in (M / (M + 1), M / (M - 1)) and either clock may be the slower; the hand
table's rule puts every bin whose r may reach 1 on reference edges, so most of those bins (r down to
2/3) ran on the faster clock. No table can place K = M right: the estimate alone cannot tell.

Fix (rtl/jts_fdc.sv): the window still ends on the named counter's edge when that counter reaches
its stop count, but if by then it has counted more cycles than the other counter, the window ends on
the other clock's next edge instead (reference side: oend_q to the oscillator side; oscillator side:
refreq_o with asap_o). A window on oscillator edges with N_REF < N_OSC means r > 1 strictly, so the
reference window that replaces it has N_OSC >= N_REF, and the other way round: the window's clock
always has the smaller count, and the error stays under one count of the faster counter (N_fast =
max(N_OSC, N_REF)). The bench now counts these hand-overs: 44 to oscillator edges with the first
hand table (bench fdc on the branch that built it, the model); the hand-over to reference edges,
which that table never needs, runs 8 times under the bench's test table (tb/lut_handover). A window
handed over ends at most one period of the other clock and a synchroniser's two to three cycles
later.
