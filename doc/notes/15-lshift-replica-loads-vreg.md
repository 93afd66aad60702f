# The shifter's replica gate on VREG slowed the ring by 1.1 % at ss_cold

Seen: with the current-source header, the first retuned replica (three 0.42/8 devices in series,
10 um2 of gate on VREG) slowed the ring by 1.14 % at ss_cold against the ring with an equal passive
load (scratch runs with the real ring, schematic).

Cause: a current-fed ring's frequency falls with the capacitance on VREG (50 fF slows it 1.3 % at
ss_cold), and the replica's gate sat on VREG.

Fix: one 0.42/8 replica: the ring with the shifter attached runs within 0.5 % of the ring with an
equal passive load at ss_cold, tt (0, 27, 70 C) and ff_hot.
