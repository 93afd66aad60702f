Design review: cases from the second review of the plan
=======================================================

The cases that held for the plan, in brief. Their tests, status and the rows that stand for them
are kept in the project's review table (docs/review.md, lines S1 to S3) and in signoff/pending.

1. The frequency floor at the slow corner allowed a die that can't meet both the resolution and
   the conversion-time rows: a slow die with a low slope stays below the reference over much of the
   range, and one look-up entry then spans a wide band of frequencies, so the stop count that gives
   the resolution at the band's fast end takes more than 10 ms at its slow end. The look-up
   generator must check every bin's time on simulated f(T) before the core is drawn.

2. Calibration readings "taken with any trim" could fail: with a short window a fast die's estimate
   has fewer than two valid bits (no look-up entry), and an oscillator-side watchdog of 64 cycles
   trips on a healthy fast die. One calibration trim word for every die (P = 8, M = 1536) is to be
   fixed in the plan, the datasheet and the converter's bench, and K < 2 ends in ERR (built).

3. The START handshake was undefined: the converter samples START on the reference clock, so a
   poll of DONE right after raising START could read the previous result, and a short pulse could
   be missed. A rising START now requests one conversion and clears DONE and ERR at once; firmware
   holds START until BUSY or ERR rises; a START raised during the wake sequence stays pending
   (built in the converter's RTL; its bench cases are still to come).
