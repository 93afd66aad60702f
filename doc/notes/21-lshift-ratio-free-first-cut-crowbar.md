# The ratio-free shifter's first cut drew 85 nA through its output gate

Seen: the first cut of the new level shifter (current-steering pair with a native tail, current
comparator Z, a Schmitt trigger whose sink was a minimum native copy, OSC = NOR of its output and
EN) ran edge for edge with the ring, but the analog top drew 92-100 nA at tt, 27 C, of which the
ring and header take about 9 (scratch runs of switch, header, ring and shifter, schematic).

Cause: the Schmitt's output S fell only as fast as its 5 nA sink allowed (about 0.5 us), and the
output gate, fed by S directly, conducted microamperes of crowbar current all that time.

Fix: a sink ten times larger (native 4/0.9, still a copy of the header's source), then a
slow-input inverter (L = 1 um) and two minimum inverters before the output gate: 28 nA for the
analog top at tt. Without the two minimum inverters OSC's rise took 2.2 ns at ss_cold (limit
1.5 ns, design review G3); with them 0.8 ns.
