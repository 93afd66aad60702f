# A six-transistor Schmitt on a limited sink stuck under mismatch at ss, 0 C

Seen: mismatch sample 189 of 200 at ss, 0 C, 1.8 V: OSC lost 6 of 28 ring periods (the make
target lshift-mc's bench in a scratch run, schematic). In the lost periods Z rose to 1.8 V but S
stayed high for 45 us of a 100 us period, with the Schmitt's sink node at 0.9 V and the middle
node of its NMOS stack at 1.2 V.

Cause: in the classic six-transistor Schmitt the feedback NMOS (gate on S) is a source follower
onto the stack's middle node. With the stack's sink limited to a copy of the native current, the
follower supplied the whole limited current, the middle node stayed at 1.2 V, and the upper input
device (source at 1.2 V, strong body effect at ss, 0 C) never turned on: whether the trip happens
at all was a ratio of the upper input device against the feedback device, which mismatch decided.

Fix: a current-mode Schmitt: one input pair (Z's NMOS through the limited sink, Z's PMOS
unlimited) and hysteresis from copies switched by the output (a copy of Y's current holds S up,
a minimum native copy holds it down). A trip now needs the sink's copy to beat a copy ten times
smaller, or the unlimited PMOS to beat a copy. Sample 189 then runs edge for edge.
