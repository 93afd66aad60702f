# The wake-up run took six minutes at ff_hot, and looser tolerances gave it no wake-up time

Seen: bench wakeup at ff_hot (2 ms from zero state of a 0.96 MHz ring, about 1,930 periods) took
384 s at the frequency benches' chgtol = 1e-16, against a budget of 2 minutes a bench and corner
(the architecture, section Budgets). At chgtol = 1e-14 (141 s) and at 3e-15 (82 s) it failed:
the periods of the last millisecond scattered by 1.3e-2 and 0.6e-2 rms (4.1e-2 and 1.4e-2 at
most), so the last period outside 1 % of the final one came near the end of the run, and the
mode check after it found no whole period; at reltol 3e-3 with 1e-15 (151 s) it read a wake-up
time of 1.995 ms. At chgtol = 1e-15 and reltol 1e-3 the periods scatter by 8e-4 rms (3.9e-3 at
most) and it reads 0.124 ms, the same as at 1e-16 (`signoff sim signoff/jalthermosc.toml wakeup
--corner ff_hot` in scratch copies of the worktree, schematic, ratio-free shifter).

Cause: at ff_hot each period holds two nanosecond edges of the level shifter; the step control
takes about 75 steps a period at 1e-15 (about 17 on each edge of OSC) and rejects a third of its
steps, at 1.6 ms a step. Taking the step control looser lets the ring's nA nodes go uncontrolled
(doc/notes on the charge tolerance) and the periods scatter past the 1 % that the figure judges.

Fix, in part: the wake-up run and the header's settling run (0.6 ms from zero state) take
chgtol = 1e-15 (WAKE_PRECISION in benches/oscbench.py), the wake-up session no edge counter (its
XSPICE bridges cost 18 % of the run): 208 s at ff_hot, 28 s at tt, 6 s at ss_cold. Still over the
2-minute budget at ff_hot; the method (gear of order 1: three times slower) and KLU (no faster)
did not help.
