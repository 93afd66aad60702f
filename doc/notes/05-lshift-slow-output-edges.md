# A plain current-limited latch gave microsecond edges and a hungry output inverter

Seen: the level shifter's first scratch version (a cross-coupled latch whose pull-ups were current
limited so the subthreshold input NMOS could win) moved its latch nodes with nA currents, edges of
microseconds; the output inverter then conducted through most of each edge, about 0.8 uA on
average at tt (scratch run, schematic).

Cause: the same current limit that lets the weak input win also makes the latch's own swing slow.

Fix: each latch node keeps only a small current-limited keeper while it rests; two strong paths
of minimum devices, armed only for the next transition, regenerate both nodes in nanoseconds once
the input has pulled the resting node about a threshold away from its rail.
