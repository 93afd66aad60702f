# A stuck-high stop whose own edge closed the window, counted as a stop case

Seen: bench fdc with the table that serves dies 0.71x to 2.0x: one stop case failed (row
fdc_bench 1 failure, row fdc_done_after_stop 1): OSC stuck high 1.717 ms after the take,
TRIM_P 0, TRIM_M 9 at 179.2 kHz, ended in DONE where ERR was expected.

Cause (a rerun with the window's times printed): the entry named the reference (stop 56);
W_r ended at 1.709 ms, and W_o followed it down on the second prescaled edge after, at 1.7168 ms:
the very edge that forcing OSC high made. The bench took the case as a stop because, just
before the force, BUSY was high and W_o still open. Both windows had ended on real edges, so the
converter's DONE was right: N_OSC 306, N_REF 56 give 179,054 Hz against the model's 179,229 Hz,
0.3 counts of the faster counter. The same timing could fall on any table; this one's trim words
and the drawn phases met it first.

Fix (tb/jts_fdc_tb.sv, stop_run): where W_o fell at the time of the force (within 1 ns: the
forced edge itself), the case is not a stop case and another is drawn, as for a force that comes
after the windows have ended. Stop cases whose window closes on a later edge, and pauses, are
judged as before.
