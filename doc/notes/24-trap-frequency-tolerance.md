# With the trapezoidal rule the frequency depended on reltol

Seen: the analog top with the new shifter at tt, 27 C, the same maximum step (a hundredth of a
period): 128.828 kHz at reltol 1e-3 against 128.740 kHz at 1e-4 (7e-4 apart), and OSC's
frequency differed from the ring's by 6e-4 in the same run; the supply current rang at each OSC
edge (scratch runs, schematic). With method=gear: 128.833 and 128.837 kHz (3.5e-5 apart), and OSC
and ring agree within 1e-5.

Cause: the trapezoidal rule is not damped: at the nanosecond edges of the output it rings from
step to step, which moves edge times and the supply current.

Fix: every simulation runs with method=gear at the default tolerances (the [spice] options of the
sign-off configurations). The first shifter's chgtol = 1e-17 is not needed: the new shifter has
no race to resolve.

Still to know: the frequency itself converges slowly with the maximum step. The ring alone at tt
(gear, reltol 1e-5, abstol 1e-15, vntol 1e-8) read 128.487, 128.389, 128.360, 128.355 and
128.353 kHz at 78, 39, 19, 10 and 5 ns (a hundredth to a 1,600th of a period): a hundredth of a
period is 1e-3 high. A bench's figure is a ratio of frequencies run at the same step, so most of
this cancels; each frequency bench shows its own figure's convergence.
