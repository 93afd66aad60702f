# The noise runs' plots are not where their names said

Seen: the noise bench's first deck ran two DC sweeps, then `noise v(h_out) ...` followed by
`setplot noise1` and `noise v(c_out) ...` followed by `setplot noise3`, each before `wrdata ... all`.
ngspice stopped with "Error: no such plot named noise1". The session's plots, listed after each
.noise run, were dc1, dc2, noise2, noise3, then noise4, noise5: `setplot noise3` would have
written the first run's integrated noise in place of the cell's spectrum.

Cause: ngspice's name for a new plot is not fixed by its place among the .noise runs (after two
DC sweeps the first run's spectrum was noise2), so a deck can't name it in advance. Also,
`wrdata FILE all` of a noise spectrum writes its scale, frequency, twice (as the scale and as one
of the plot's vectors), which the measurement package's table reader refuses as a repeated column.

Fix: after each `noise` the deck takes `setplot previous` (the spectrum, made just before its
integral), and the bench checks that the largest share of each file comes from a device of the
copy of the core that the run is about; its own reader of a noise spectrum takes the doubled scale
as such, checks that both columns agree, and refuses any other repeat, short row or non-number
(benches/noise.py, read_noise and Density; tests/test_noise.py).
