# The drawn core's first DRC: poly contacts too near the PMOS, npc between columns

Seen: the first drawing of the core (layout/jts_core.py) failed `signoff run signoff/jts_core.toml
--only drc`: Magic's licon.9 + psdm.5a (38 places: every PMOS gate pad 0.19 um from the p+
diffusion), KLayout's npc.2 (4 places: the INN pad's npc of one column 0.21 um from the next
column's INP pad), li.5 (li over a licon with less than 0.08 um on two adjacent sides, in the hold
column's and the guard ring's rows), li.6 (the n stack's bottom contact, 0.0425 um2 of li), licon.7
(the guard ring's corner licons) and ct.4 (a VSS-rail mcon past the li).

Cause: the pads were placed by licon.14 (0.19 um from any diffusion), but a poly contact must also
keep psdm.5a's distance from p+ diffusion, 0.235 um in all; the column pitch (3.0 um) was set by
poly spacing alone, not by the npc around the pads; li was drawn flush with its licons.

Fix: every PMOS gate pad sits 0.235 um from the p+ diffusion, so the n stack moved to 1.54 um from
the p stack and the column pitch to 3.3 um; li runs 0.08 um past each licon on two opposite sides;
the n contact's li is 0.33 um tall; guard-ring licons keep 0.12 um from the ring's corners; the rails'
li covers their mcons. Both decks then found nothing (drc, the same command).
