# The drawn core's dummies: an open end diffusion, and a series dummy that is not shorted

Seen: the first LVS of the drawn core (`signoff run signoff/jts_core.toml --only lvs`) reported
three nfet_05v0_nvt in the layout for one (parallel ones merged) in the schematic, 24 nets against 22,
and two unmatched nets of the layout, each one source/drain of the header's end dummies.

Cause: the current source's outer contact columns (beyond the dummy gates) had li up to the gates'
poly bar, but the bar's li began at the first gate, so those diffusions floated: the dummies were not
shorted (source = drain = gate) and LVS could not drop them.

Fix: the bar's li spans every VREG column, so each dummy has its gate, both diffusions and nothing
else on VREG. LVS then matched (same command). The same reasoning set the ring's dummy PMOS: a
dummy drawn like a cell's stack (charging device and load in series) leaves the node between them
floating, which is no shorted dummy either; a dummy stack has one gate over both devices' length.
