# The shifter toggled on leakage alone while VREG ramped at ff_hot

Seen: 4 us OSC pulses during the VREG ramp at ff_hot, before the ring ran (scratch run, schematic).

Cause: while VREG is low the keeper bias (a replica at VGS = VREG) is tiny, and the input pair's
off-leakage at 70 C outran it.

Fix: an off lvt device (W = 3.6 um) adds a leakage floor to the keeper bias that tracks the input
devices' leakage.
