# A START raised together with EN was lost

Seen: in the converter's first cut, a scratch d_cosim check with a stand-in oscillator raised START
on the same edge as EN; no conversion followed.

Cause: the flop that records a rising START was cleared by EN low as well as by RST_N, so a START
that rose while EN was still low (or with it) was cleared before the wake sequence ended.

Fix: only RST_N and the take of the request clear it; a START raised during the wake sequence (or
with EN) stays pending and is taken when the wake ends (the case from the second review of the
plan, now in the converter's header comment). The typ bench raises START during the wake.
