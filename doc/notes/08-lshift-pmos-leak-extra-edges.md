# Regular-Vt cross-coupled PMOS leaked enough to give extra edges at 0 C

Seen: extra OSC edges at tt, 0 C (scratch run, schematic).

Cause: a regular-Vt cross-coupled PMOS leaked while the other node rested near 0.7 VDD, enough to
move a node that only a nA keeper holds.

Fix: high-Vt PMOS at L = 0.35 um there.
