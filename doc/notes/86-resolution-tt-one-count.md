# Resolution spread at tt one count wider with the rebuilt converter

Seen: bench resolution at tt (model + converter RTL, the nominal die, one conversion at each whole
degree with its fixed-seed starting phase): res_spread_pct 18.72 % against 18.36 % with the old
converter; ss_cold 21.93 % (old 24.8 %) and ff_hot 18.91 % (old 20.1 %) are narrower.

Cause: at 49 C (entry on the reference, stop count 69) the oscillator's count was 284 against 285
with the old converter: one count of the faster counter, which either converter gives at some start
phase (each count is exact to one count; which way it falls depends on the phase of the oscillator
against the window's edges, and the rebuilt converter's window starts on different edges of the
same seeded phases). The table and its arithmetic are unchanged: the measured window ends at the
same stop count of the same counter.

Tried: the generator's minimax over both whole counts of the faster counter (floor and ceiling
of N_fast, as it already takes both of K), the table regenerated: bench resolution gave 22.64 /
18.72 / 18.91 % (ss_cold wider, tt unchanged, ff_hot unchanged); reverted.

Status: not mended. The spread is set by the table's bins (two estimate bits: about +-20 %) and
the one count that each conversion may fall either way. Recorded against the issue's "no worse at
any corner".
