# The follower header followed VDD: line sensitivity 8-13 C/V (three attempts)

The row: line sensitivity <= 2.0 C/V over 1.6 to 2.0 V, at every corner.

Attempt 1 (scratch runs, tt, schematic): the flipped follower of three natives (note 01). VREG moved
13.8 mV/V and the ring ran at 0.3 V; line sensitivity about 5 C/V, not run through signoff, since the
ring was too slow and steep to keep.

Attempt 2 (`signoff run`, schematic, first cut of the issue): a two-transistor native reference
(5 V natives, long L) and a native follower, nfet_03v3_nvt at its longest bin (L = 0.9 um).
Figures: 7.9 C/V at tt, 5.8-13.0 C/V over the three corners; supply rejection 0.36 C at tt (limit
0.3). Cause: VREG = y - VGS(follower), and both the follower's VGS and the reference's bias current
move with VDD through DIBL (VREG rose 12-24 mV/V); the ring's frequency moves ~15 %/V per volt of
VREG near 0.45 V. A native's L cannot exceed 0.9 um (03v3) and a longer 5 V native has too high a
threshold to lift VREG, and R4's slow-follower fault also stood (VREG settled in 1 ms at ss_cold,
in a band of 28 mV of ripple).

Attempt 3 (signoff sim, linesens at each corner, schematic): the header became a twice-cascoded
native current source (jts_header.spice): mf, a 5 V native at VGS = 0, sets the ring's current; two
03v3 native cascodes, each gated one node below its source, hold mf's VDS. Figures: 0.22 C/V at
ss_cold, 0.29 C/V at tt (two cascodes: 0.36 C/V at ff_hot, against 0.71 C/V with one), supply shift
0.004 C at tt, schematic with a stand-in level shifter (signoff sim runs in a scratch copy). The
ring's current at tt fell from ~60 nA to ~9 nA. Met on the schematic; the extracted core is still to
come.

A tool finding met on the way: two `signoff sim` runs started at once in the same project folder
(with different --out) gave inconsistent frequencies (a 152.7 kHz run against 125.7 kHz for the same
deck run alone). Runs are now started one at a time per folder.
