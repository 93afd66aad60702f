# The window's shift amount overflowed for M of 512 and more

Seen: in the converter's first cut, before any bench ran a long window, the sum that gives log2 of the window (3 +
TRIM_M[3:1], plus TRIM_P for the LUT's exponent) was held in three bits.

Cause: 3 + 7 = 10 for M = 1024 and 1536 does not fit three bits, so those windows would have
wrapped to a short one.

Fix: the sum is four bits wide. The smoke bench runs M = 768 at 3 MHz and M = 96 at P = 8.
