# A bench started at a DC operating point with EN high left the latch metastable

Seen: a scratch shifter bench that began from a DC operating point with EN high left the latch at
its metastable point; OSC pulsed during the start.

Cause: a failed or symmetric operating point gives the latch no defined state (kit notes: a failed
operating point silently becomes a transient one).

Fix: EN low while VDD ramps forces every latch node (X high, Y low); the benches start from zero
state (uic), and the macro's converter holds EN's effect until the wake sequence.
