# The ring on a flipped native follower ran at 0.3 V, too slow and too steep

Seen: first header, a flipped follower of three natives (pass device, a sense device with its gate on
VREG, a bias source), with the first ring (three and five SCCF cells). VREG settled at 0.29-0.31 V at
tt (the gate-source voltage of the long 5 V native at 20-40 nA), and the ring ran at 40-80 kHz with
S about 5.2 %/C (f(70)/f(0) about 37), in scratch runs of the header and ring at tt, 0/27/70 C
(schematic). The budget is S 3.0-4.0 %/C and 120-160 kHz.

Cause: at 0.3 V every lvt device of the ring is deep in subthreshold, where the current's slope
d ln I/dT is about 5 %/C, and the lvt NMOS (about 2 nA per square) is slower than the lvt PMOS, so
the discharge and not the cell's charging current set the period. The sense device's VGS cannot
rise above about 0.33 V at a bias current inside the header's budget.

Fix: the header became a two-transistor reference (5 V natives: bias source with its gate on VREG,
diode-connected reference) and a native follower (nfet_03v3_nvt) whose negative VGS at nA lifts
VREG about 0.1 V above the reference: VREG 0.43 V at tt. The cell's NMOS became 4/0.15 and the
charging PMOS 0.42/4, so the period is the PMOS's. Result (bench freq at tt, schematic): 154 kHz,
S 4.3 %/C. Still open: S above the budget at 0 C, and the header no longer regulates against the
ring's load (design review R4) nor against VDD (line sensitivity): see signoff/pending.
