# The ring_hold row counted the settling into the held state at ss_cold

Seen: in the CI run of commit 547a1a8, bench mode at ss_cold printed held_edges = 1 (row ring_hold,
max 0): OUTN rose at 21.6 us, p2 at 14 us, after the count began at 20 us.

Cause: from zero state the held ring's nodes charge into their rest state with nA currents; at
ss_cold that takes about 22 us, so the window that starts at 20 us caught the last settling edge,
not an oscillation.

Fix: held edges are counted from 50 us to HOLD's release at 100 us. The same CI run's waveforms
give 0 at ss_cold, tt and ff_hot with the new window, and the planted fault (HOLD removed) still
gives 48 at tt (post script rerun on the saved waveforms; the benches were not rerun).
