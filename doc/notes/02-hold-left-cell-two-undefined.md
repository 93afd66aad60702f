# HOLD with cell 1's OUTN left free gave cell 2 equal inputs

Seen: the first HOLD pulled only cell 1's OUTP to VSS, as the architecture's block table says. In a
scratch run of a five-cell ring at 0.3 V (tt, 27 C, schematic), cell 1's OUTN sat at 0.16 V while
held, between the rails.

Cause: in an odd ring with one conflict at cell 1, cell 1's own input also asks for OUTN low. With
OUTP forced low, both of cell 1's outputs go low and the footer that OUTN drives turns off half way,
so OUTN floats mid-rail; cell 2 then sees nearly equal inputs and its latch is set by offsets.

Fix: HOLD also pulls cell 1's OUTN to VREG (an lvt PMOS, W/L 2/0.35, gate on HOLD), so every node
rests in one defined state and releasing HOLD sends exactly one edge round. The mode bench (from
exact zero state, mismatch off) shows one edge at tt: ring_edges 1, lags 0.98-1.02 of T/(2N),
OUTP/OUTN phase 0.497-0.500.
