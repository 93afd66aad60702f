# A START raised while the reference was missing was lost, against the comment

Seen: the self-checking bench's dead-reference case with CLK_REF stopped 5 ns after the take: a
START raised while the reference was missing was not taken once it came back, while the
converter's header comment (written with the watchdogs) said that such a START stays pending.

Cause: the take sets req_clr_q, which holds the START flop cleared until the two-flop
synchroniser shows the request low; that takes reference edges. With the reference stopped inside
those two to three cycles, the clear holds for as long as it is missing, and a rising START is not
recorded (the same window that loses a START raised right after a take).

Fix: the design is kept (ERR stays high while the reference is missing, so firmware learns of it;
when the reference is back the reference side ends the conversion with ERR, and a new START
converts), and the comment now says it: a START raised in the two to three reference cycles after
a take is not recorded, nor, if the reference stopped within them, until it is back. The bench
checks that behaviour (no take, ERR, then a START converts) and, for a reference stopped later, that
the START raised meanwhile is taken once it is back.
