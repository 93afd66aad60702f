# Under mismatch at the cold end OSC loses the ring's edges

Seen: in the CI run of commit 547a1a8 (`signoff run`, schematic), mismatch samples 17 and 25 of
30 at ss_cold gave no inaccuracy figure: "sample at 0 C: 1 edges on OSC, the ring did not run". A
rerun of sample 17's session (its own header, the cells and signoff's start-up file) saved the
ring's nodes: OUTP and OUTN toggle with a ~90 us period, while OSC stays at 1.8 V for the whole
2.7 ms. The nominal circuit, and 28 of the 30 samples, run at the same corner. At ff_hot (1.8 V
for this row) 5 of the first 21 samples failed too: OSC at 0 and 10 C ran at a half or a third
of the nominal's frequency (sample 16: periods of 25.9 us against 8.5 us at 0 C, 11.3 against
5.6 us at 10 C) or stayed high (sample 17), while from 35 C up it matched the nominal; whether the
shifter drops edges or the ring runs in another mode there was not checked.

Cause (not yet confirmed by a run of the shifter alone): at ss_cold the ring's edges are ~10 us
long and the input device barely beats its keeper (1/8 of its on-current at the corner, by the
block's own comments); the sample's mismatch tips that balance, so the latch never regenerates.

Fix (in the issue that followed): the keeper design was replaced by a ratio-free shifter with no
state bit, in which every deciding node is pulled by the on input against the off input or a copy
of the complementary input's current (notes 21 to 23), and its edges were counted against the
ring's for 200 mismatch samples at ss and ff, 0 and 70 C (make lshift-mc). What the first cut's
note planned instead: The shifter needs margin against its keeper under mismatch (a larger
input-to-keeper ratio or a keeper that is released by the state bit), checked with mismatch on at
ss_cold. The inaccuracy row stays in signoff/pending until then.
