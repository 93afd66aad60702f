# The extracted core runs 15 % slower than the schematic with its wire estimate

Seen: the core alone (bench core of signoff/jts_core.toml: jts_core from an ideal VDDSW, 1 fF on each
output) at tt: schematic without wire loads 148.2 kHz, the schematic with the old estimate (3 fF from
each ring node to VSS, a scratch copy) 129.3 kHz, the extracted core 110.4 kHz (first drawing). The
extraction gives each ring node 4.4 to 6.6 fF of wiring, of which 8.7 fF in all is coupling between
ring nodes. Removing the couplings from the extracted netlist (scratch run) gives 130.7 kHz, keeping
only them 122.3 kHz, removing all wiring 147.7 kHz.

Cause: not the routing alone. Each ring node drives one charging device's gate (0.42/8): its poly
runs 8 um along the diffusion's two edges over the n-well, about 1.2 fF of fringe and end-cap to
VREG by Magic's tables, which the kit's model does not hold (cgbo = 0). The rest is the cells' own li
and metal 1 (each node's wires pass beside its cell's other three ring nodes) and the metal-2 tracks.
Coupling between two ring nodes that swing apart costs about twice its value. Moving the tracks
changed the frequency by under 0.3 % (three track orders tried).

Fix (part): the NMOS signal contact columns (OUTP, b, b, OUTN) were cut to the top two licons each
(at nA a contact need not spread the current); 111.7 kHz, and at ss_cold 8.75 kHz, ff_hot 862 kHz
(core alone, extracted). The ring's sizes were kept. The architecture's frequency plan (tt 120 to
160 kHz, ss_cold at least 8 kHz) now rests on the header's current: the lead's decision, stated in
the drawn core's report.
