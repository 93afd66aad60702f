# A maximum step that bound on some runs moved the inaccuracy figure by 0.03 C

Seen: bench mc at tt (two samples, schematic, ratio-free shifter) read the nominal's own trimmed
error, inaccuracy_systematic_c, as -0.166 C with the maximum step at a twentieth of each run's
expected period, and -0.137 C with it halved; the nominal's frequency at 35 C moved by 1.4e-3
(`JTS_BENCH_CHECK=half signoff sim ... mc --corner tt --samples 2`, scratch copies).

Cause: a run's maximum step comes from the period of the session's run before it, scaled to its
own temperature on the short side, so the estimate misses by tens of percent and the maximum is
a different fraction of each run's true period. Where it binds (on the slow stretches of the
ring's charging), the frequency carries an error of about 1e-3 that depends on that fraction (the
ring alone reads 1e-3 high at a hundredth of a period, doc/notes on the trapezoidal rule), and the
five temperatures of the batch curve each got a different error.

Fix: the maximum step is a fifth of the expected period (STEPS_PER_PERIOD = 5), so that the error
control sets the step on every run. Halving it (a tenth) then moved the systematic figure from
-0.1746 to -0.1754 C and the two samples' figures by 0.004 and 0.002 C; a tenth against a twentieth
had moved them by 0.009 C.
