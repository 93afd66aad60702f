# The rebuilt converter's conversions were longer than the old ones

Seen: bench resolution (model + converter RTL) on the first cut of the rebuilt converter: the
longest conversion 7.86 / 7.47 / 7.56 ms at ss_cold / tt / ff_hot, against 7.77 / 7.34 / 7.50 ms
before (the issue asks for no worse at any corner).

Cause: the reference side opened its window only once the oscillator domain was released, and
learnt of the release through a flag and two flops: two raw OSC edges (the prescaler's reset
synchroniser), two prescaled edges (the domain's), two reference edges and one more, about four
reference periods more than the old converter, which counted from its first prescaled edge.

Fix: the prescaler runs whenever the ring runs (HOLD high), and the prescaled domain's flops need no
reset synchroniser (at release each has its D input at its cleared value, but win_r's synchroniser
g_s0); the take clears the domain's reset and raises win_r on the same reference edge. The longest
conversions became 7.74 / 7.28 / 7.44 ms (bench resolution, signoff sim at each corner).
