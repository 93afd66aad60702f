# The conversion figure counted a prescaled count as P counts

Seen: the first cut's macro post script took N_fast = max(P N_OSC, N_REF). Its one run was at
P = 1, where this is harmless; the second review (G1) worked it through for ff_hot at P = 8: a
correct converter ends the window on reference edges with N_OSC exact to one prescaled count, and
the figure, P N_OSC |f_conv / f_OSC - 1|, reads up to 8 counts.

Cause: N_fast was taken in oscillator cycles, not in the converter's own counts; with P > 1 one
count of N_OSC is P oscillator cycles, and the resolution is one count of the faster counter.

Fix: the macro bench (benches/macro.py) takes N_fast = max(N_OSC, N_REF), the counts the converter
outputs, as the specification (section Figures, conversion_err_counts) now defines. The ff_hot
run at P = 4 reads 0.41 counts (N_OSC 421, N_REF 57; signoff sim macro at ff_hot, schematic).
