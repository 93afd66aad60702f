# A short Schmitt input PMOS drew 36 nA during each slow edge

Seen: 36 nA of crowbar current in a Schmitt trigger during the slow part of each latch edge
(scratch run at tt, schematic).

Cause: a minimum-length top PMOS stayed well on while its input crawled through mid-rail.

Fix: the top PMOS is L = 0.35 um.
