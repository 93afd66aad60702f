# Bench fdc: a conversion after an ERR read the old ERR as its own end

Seen: with the table regenerated for the start-phase work (the ss_cold groups cut anew, so the
bench's random draws took other values from case f4 on), bench fdc failed once: trimrun, TRIM_P 1
TRIM_M 8 at 150 kHz, "no DONE (DONE 0 ERR 1 BUSY 0), N_OSC 0 N_REF 0"
(`signoff sim signoff/jalthermosc.toml fdc --corner tt`).

Cause: the testbench, not the converter. In case trimrun the conversions run back to back with EN
high; the one before had TRIM_P 3 with TRIM_M 0 (the calibration row, where only TRIM_M 15 is valid), and ended in ERR as
the table says. ERR stays up until the next request's receipt, 2 to 3 reference periods after
START. The case waited for BUSY or ERR after raising START, so the old ERR ended the wait at once;
with a short random wait after it, the wait for the end also saw the old ERR before the receipt,
and the check read the converter's idle outputs. No converter signal was wrong: a debug copy of
the bench showed no fault condition between the two conversions.

Fix (tb/jts_fdc_tb.sv): the case waits for BUSY alone, as firmware holds START until BUSY rises,
and checks that BUSY rose. Bench fdc: 0 failures in 6,666 checks.
