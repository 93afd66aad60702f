# The first shifter drew 180-250 nA once VREG rose to 0.5 V

Seen: with the level shifter sized for a 0.3 V rail and the header that put VREG near 0.5 V, the
analog top drew 250 nA from VDD at tt, 27 C (active bench in a scratch copy, schematic; limit
100 nA), and OSC showed extra edges.

Cause: the low-Vt input pair and the replica that biases the keepers pass exponentially more current
at VGS = 0.5 V than at 0.3 V.

Fix: regular-Vt input NMOS (0.42/0.25) under a low-Vt cascode whose gate is on VREG, and one long
regular-Vt replica (0.42/8, ~3 nA at tt). The shifter now takes 17 nA at tt (helper's scratch run
with the ring attached), and the active bench reads 24.8 nA for the whole analog part.
