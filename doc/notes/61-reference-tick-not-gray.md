# The reference watchdog's tick count was not a Gray code

Seen: in the self-checking bench's first runs, the reference watchdog's largest count on the
fastest die (3 MHz at P = 1, 92 OSC edges a reference cycle) was 183 of its limit of 256 OSC edges:
twice the expected margin gone.

Cause: the 4-bit tick count that crosses to the raw OSC was taken as the low 4 bits of the 16-bit
Gray function. Those are not a Gray count of 4 bits: on one increment in 16 the changing bit is
above them, so none of the 4 bits changed and the watchdog saw two reference cycles as one.

Fix: the 4-bit count's own Gray code (tick_nx ^ (tick_nx >> 1)). The same case now reads 91 to 92
of 256 (bench fdc).
