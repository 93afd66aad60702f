# The oscillator watchdog saw one OSC edge twice and tripped late

Seen: the converter bench's stop cases (OSC stuck at a random point of a conversion) gave ERR 13
to 15 reference periods after OSC's last edge (limit of the architecture: at most 12), first with
the watchdog's count at 10 and then at 9; one case at ss, 25 kHz, P = 1, stuck high, 14 periods.

Cause: the edge flag is read through two flops. After a sighting the reference side clears the flag
for one reference period, but the second flop already holds the flag from before the clear, so the
same OSC edge was seen again two edges later; the count restarted then, two edges late. The trip
itself came on the third reference edge after the last sighting plus the limit, one edge more than
first reckoned.

Fix: a sighting is ignored for the two reference edges after one (aclr_q and its copy aclr_d), and
the limit is 9 reference edges in a row without a sighting: ERR at most 12 reference periods after
OSC's last edge. The slowest healthy oscillator, 8 kHz, goes at most 7 edges without a sighting (the
bench's slow case: largest count 4 of 9). Bench fdc: every stop case within 8 to 12 periods.
