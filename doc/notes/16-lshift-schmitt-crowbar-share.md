# The Schmitt triggers' crowbar was 40 % of the shifter's charge

Seen: 63 of 151 fC a period at tt went through the two Schmitt triggers (scratch run, schematic).

Cause: their feedback devices fight the input stack through every slow swing of the latch nodes.

Fix: one always-on pair (PMOS 0.42/1, NMOS 0.42/1) limits the Schmitt triggers' supply: 23.1 to
18.7 nA for the block (standalone run).
