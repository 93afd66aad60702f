# Disarming the shifter's strong paths after a fixed pulse failed at the slow corner

Seen: a version that disarmed the armed paths a fixed delay after the latch started to move lost
transitions at ss (scratch run, schematic).

Cause: the pulse was timed from the slow start of the swing, so at ss it ended before the nodes had
regenerated.

Fix: Schmitt triggers on both latch nodes feed a C-element; the state bit that arms the paths
changes only once both nodes have completed their swing, then two inverters of delay let the strong
paths finish.
