# Resolution spread over 25 % for dies off their class's nominal

Seen: bench resolution (model + converter RTL) with the corner's die scaled by 2^(k/32),
k = -16..31 (0.71x to 1.96x of the nominal die's f), each die calibrated and trimmed by the trim
rule: 45.2 % at ss_cold (worst die 0.707x), 59.1 % at tt (0.771x), 175.6 % at ff_hot (0.723x);
the nominal dies 21.1 / 18.7 / 18.6 % (`signoff sim signoff/jalthermosc.toml resolution`, the
table as it stood before this change). Every conversion ended in DONE, the longest in 8.8 ms.

Cause: the table's index {TRIM_P, g = p - 3 - TRIM_M[3:1], h, b} placed the prescaled frequency
f_p alone. A die twice as fast as another reaches a given f_p some ln 2 / S colder (about 20 C at
tt), where S is larger, and needs a stop count about a fifth larger for the same 0.1 C; the two
dies had one entry. The generator designed the entries for the nominal die scaled by 2^(k/8),
k = 0..7 (one octave from the nominal up), so the windows that the trim rule gives slower dies,
or dies near 2x, reached entries designed for dies an octave away, or filled from the class's
curve at the bin's centre.

Fix (rtl/jts_fdc.sv, jts/lut.py, rtl/gen_lut.py, the generated table and trim constants):
- The index is {TRIM_P, TRIM_M, p, b}: each pair of trim words has entries of its own (11 bits,
  as before; the subtraction that made g is gone).
- The trim rule cuts each class's dies by their f70 estimate into groups, each group with its own
  pair (TRIM_P, TRIM_M); the generator picks the cut on a grid of 2^(1/64) and the pairs by a
  search for the least worst deviation over the served dies (0.71x to 2.0x), each group scored
  over its dies widened by 0.5 % either way (a die near an edge is designed into both groups).
- The tt class may use P = 1 as well as P = 2: at P = 2 its dies below about 0.9x run slower than
  the reference at cold, where a window closed on the slower oscillator spreads r by the bin's
  1.5x times S's own fall across the bin (a single die's floor about 24 % in the generator's
  reckoning); at P = 1 their ring is the faster clock there.
- The generator's model of the window's end follows the handshake: once the entry is known, the
  window can end 3 to 5 counts after K on the reference, and on the oscillator M + 3 plus the
  prescaled edges in 3 to 4 reference periods (bench resolution's counts: N_OSC = 100 for
  M = 96 at 0 C, where the model had said 97).
- Entries that a served die reaches only within 2 C beyond 0 to 70 C are designed from those
  points. Dies up to 2x beyond the served range (0.35x to 4x) take the first or the last group's
  words; the bins they reach are filled from the class's curve, so they convert with a resolution
  that is not designed, as every die did with the old table's fills (a first cut left them out:
  the planted fault header_source_narrow, a die near 0.5x, then ended its nominal conversions at
  0 C in ERR, bench resolution gave no figure, and CI counted the fault as not caught). 145 valid
  entries against 120 before.

Attempts, bench resolution over the 48 dies (ss_cold / tt / ff_hot, model + converter RTL):
1. The new index with the old trim rule (smallest half-octave window with K >= K_MIN at 70 C,
   K_MIN searched per class): 25.92 / 25.36 / 20.22 %. The half-octave groups that K_MIN makes
   are 1.5x and 1.33x wide; the 1.5x ones miss.
2. Groups cut by the generator's search, one TRIM_P a class: 26.96 / 25.62 / 20.22 %. The worst
   ss_cold die ended its window four prescaled cycles after the estimate where the generator had
   modelled one.
3. The window's end modelled as the RTL has it: 25.09 / 25.62 / 20.22 %.
4. tt's groups allowed P = 1: 25.09 / 17.87 / 20.22 %.
5. The cut on a grid of 2^(1/64) in place of 2^(1/32), the assignment margin 0.5 % in place of
   1 %, fewer groups only where that costs at most 0.05 %: 24.46 / 17.87 / 20.22 %, longest
   conversion 7.56 / 7.25 / 8.81 ms. Met.

Status: the rows hold at every corner in bench resolution. At ss_cold the margin is small: the
generator's own worst case over every start phase (K either way and the window's end at either
count, 0.1 C steps) is 26.2 % over the served ss_cold dies (20.1 % tt, 22.1 % ff_hot), so a
conversion at a phase that the bench does not draw can exceed 25 % by about 1 %. Its cause is the
ss ring running slower than the reference below about 22 C at P = 1, the fastest prescaler: a
window closed on the slower oscillator across a 1.5x bin. The datasheet gives these figures.
