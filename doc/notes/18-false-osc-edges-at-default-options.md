# At ngspice's default options the shifter showed false OSC edges

Seen: at default options, 52 OSC edges for 34 ring periods at tt (0.1 us step), and a negative
supply current; still extra edges with a 20 ns step and with reltol=1e-4 alone (scratch runs of the
analog top, schematic). An active bench at defaults read 1.4 nA and a freq bench 195 kHz for a
128 kHz ring.

Cause: the default charge tolerance (chgtol = 1e-14 C) is more than a latch node of the shifter
holds, so the step control passes over its nanosecond regeneration.

Fix: every simulation runs with `method=gear reltol=1e-4 chgtol=1e-17` ([spice] options in
signoff/jalthermosc.toml; the mc bench's sessions include the same header). The ring alone agrees
within 0.2 % either way. Cost: a mismatch sample takes about 4.7 minutes of one core (R9's budget
is one minute): see signoff/pending.
