# .ci/run exited 0 after a failed make test

Seen: `.ci/run` on a clean clone of 5af5d3f printed "SIGNOFF FAIL jalthermosc" and
"make: *** [Makefile:99: test] Error 1", then exited 0. Bench flow ran past its 30-minute
time-out beside the other benches (27.3 minutes in the CI run of 7969f03; 10.8 minutes when the
bench ran alone).

Cause: `.ci/run` calls `step make-test make test || rc=$?`. On the left of `||`, set -e does not
stop at the failed command inside the function. The function then ended with its echo, which
returned 0, so rc stayed 0. CI runs before 5af5d3f that printed SIGNOFF OPEN or PASS were not
affected: their make test exited 0.

Fix: step keeps its command's status and returns it. A check with `false` and `true` through the
function gave 1 and 0. Still open: bench flow's wall time beside the other benches, near its
30-minute time-out (signoff/pending, simulation-budget).
