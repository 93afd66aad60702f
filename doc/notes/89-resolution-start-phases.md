# Resolution spread at ss_cold over 25 % at some start phases

Seen: the 48 dies of bench resolution (the corner's model die with f scaled by 2^(k/32),
k = -16..31, each calibrated and trimmed by the trim rule, model + converter RTL) converted at six
seeded start phases a whole degree in place of one: 25.78 % at ss_cold (die 0.897x, 3 C, r =
74.2 mC; 3 of 20,448 conversions over 25 %), 18.2 % at tt, 20.2 % at ff_hot
(`signoff sim signoff/jalthermosc.toml resolution`, the table of e190cd9). With one phase a degree
the same dies gave 24.46 %. The generator's own reckoning over every phase gave 26.15 %.

Cause: below about 20 C the ss_cold ring runs slower than the 32.768 kHz reference even at P = 1,
so the window closes on the oscillator and N_fast is the reference count: across one bin of K's
two leading bits (f within 1.5x or 4/3) r follows f / S, and S falls across the bin (4.50 to
4.94 %/C over the bin (5, 0) of TRIM_M 4, 19 to 28 C): a single die's r spans 76 to 125 mC there.
Near the crossing K is close to M (K 32 to 47 for M = 32), so the start phase, which moves K by
one, moves the bin's edges by 2 to 3 % in f, and the window's end by one count. M cannot grow
there: at the group's coldest point the estimation window alone would then exceed the counts that
give 0.1 C. The generator's search over the cuts into groups and the pairs of trim words finds no
plan below 25.5 % over the served dies (its 0.2 C grid; 25.85 % on the 0.1 C grid), and a die up
to 1.5x alone, at its best TRIM_M, scores 23.6 to 24.5 %: a floor of this structure (the bin width and the
integer K), not of one table.

Attempts (the generator's every-phase worst over the served ss_cold dies; bench resolution at
ss_cold, six phases a degree; tt and ff_hot tables unchanged):
1. Pairs of trim words ordered by P M and then the words, so that two rows may share one P M, and
   ss_cold allowed P = 2 beside P = 1 (seven groups, one of them 1 / 4): 25.99 %; bench 25.21 %
   (die 1.384x, 21 C: the P = 2 group counts the oscillator in steps of two cycles).
2. The search for the groups on the final 0.1 C grid in place of 0.2 C, P = 1 only (six groups):
   25.99 %; bench 24.98 %, 0 conversions over 25 %. Kept.
3. Both: 25.99 %; bench 25.21 %.
Each of these, and the generator's time budget at 9.5 ms, the assignment margin at 0.25 %, no
tolerance for fewer groups, and P = 1, 2 and 4 allowed, gave the same search worst (25.55 % to
25.92 % on the search grid): none of them moves the floor.

Check beyond the bench, attempt 2's table: the 48 dies at every 0.25 C from 0 to 70 C, six
phases each (80,928 conversions, a one-off run of the bench with that temperature grid): 25.94 %,
13 conversions over 25 % (die 1.114x, 6.25 C, r = 74.1 mC), every one ending in DONE, the longest
in 8.56 ms. Another seed for the whole-degree bench gave 24.98 % again.

Status: the project's row resolution_spread_phases (six phases a whole degree) holds at every
corner; the specification's row, which binds every start phase, is missed at ss_cold by about 1 %
(25.9 %): listed in signoff/pending, and said in the README and the datasheet.
