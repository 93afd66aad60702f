# With the converter in d_cosim the analog part ran at a sevenfold tighter step control

Seen: the macro run's log said "Reducing trtol to 1 for xspice 'A' devices". At tt, with the new
level shifter, the run took 108 s against 43 s with trtol kept at 7, for the same counts
(N_OSC 445, N_REF 113) and figures of 0.139 and 0.106 counts (scratch copies of this branch,
signoff sim macro at tt, schematic; the two runs shared the machine with other runs).

Cause: ngspice lowers the truncation-error factor trtol from 7 to 1 for the whole circuit as soon
as it has an XSPICE 'A' device: the analog part's truncation-error bound is seven times tighter
than in every other bench. The bridges and d_cosim are event-driven and take no
truncation error.

Fix: the macro deck sets `xtrtol=7` in its control block, so the analog part steps as in every
other bench; the bench fails if ngspice does not report the override.
