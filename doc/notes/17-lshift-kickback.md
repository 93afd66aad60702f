# The latch's 1.8 V swing kicked charge back into the ring's nodes

Seen: up to 1 fC a edge into INP/INN (about 40 mV on a ring node) from the first shifter (scratch
runs, schematic).

Cause: the latch nodes' full swing coupled through the input devices' gate-drain capacitance into
nodes that only nA charge.

Fix: a low-Vt cascode with its gate on VREG between each input device and the latch keeps the input
drain within 0-0.3 V: under 0.05 fC a edge at every corner.
