# At ngspice's default chgtol the line-sensitivity figure was numerical noise

Seen: the first cut of benches/oscbench.py (ratio-free shifter, gear, reltol 1e-3, 16 periods a
segment, maximum step a twentieth of a period) read line_sensitivity_c_per_v at tt as 0.355 C/V
at the default chgtol (1e-14 C) and 0.510 C/V in a run twice as long; at chgtol 1e-15, 0.123
and 0.062 C/V. The three supply segments' frequencies differed by up to 3e-3 in an order that
changed from run to run, while the line sensitivity needs differences of 8e-4 (0.1 C/V x 0.2 V x
4 %/C) (`JTS_BENCH_CHECK=long signoff sim signoff/jalthermosc.toml linesens --corner tt`, in
scratch copies of the worktree, schematic).

Cause: a ring node moves a few fC an edge (about 15 fF over 0.5 V, at nA), less than the default
charge tolerance. ngspice's step control then does not see the ring's charge, and the step, and
with it the frequency, follows whatever else limits it.

Fix: the oscillator benches run at chgtol = 1e-16 (PRECISION in benches/oscbench.py; the tighter
of it and the sign-off's [spice] options): 0.0815 C/V, 0.0800 C/V in a run twice as long (0.0003 C
over the 0.2 V step). reltol stays at the default 1e-3: at 1e-4 every run took twice as long
(linesens at tt 33 s against 17 s) for figures within 0.002 C.

Also seen: ngspice lowers trtol from 7 to 1 in a deck that has XSPICE devices (the benches' edge
counter); `set xtrtol=7` keeps the default, and every run took half the time.
