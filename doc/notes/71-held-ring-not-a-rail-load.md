# The held ring is no stand-in for the rail's capacitance

Seen: to place the rail's pole, the noise deck drove the held VREG of the header's copy (ring held,
HOLD low, VREG at the running ring's mean) with a one-point AC analysis at f. At tt (extracted core)
the source's current was -5.05 uA + j 31.7 nA at 1 V: a conductance of 5 uS and a negative
susceptance, an inductive admittance, where a capacitance of some tens of fF was expected.

Cause: with VREG held at the running value, cell 1's hold conflict (the hold devices against the
cell's own devices) draws about 0.2 uA from VREG, and the cells around it have gain: the held ring
is an active load with its own dynamics, not the running ring's mean load. The running ring has no
operating point to linearise, and the extracted core is one flat cell, so no load can replace it.

Fix: the rail's capacitance is left out of the estimate. VREG's noise and the header's share of its
noise current into the ring are then upper bounds above the rail's pole, and the bench's docstring
says so.
