# The idle keeper-bias node drifted for milliseconds in power-down

Seen: after EN fell, the keepers' bias node rose slowly over milliseconds and the keepers leaked
meanwhile (scratch power-down run at ff_hot, schematic).

Cause: with the replica branch cut, nothing drove the bias node.

Fix: an hvt PMOS ties the bias node to VDD while EN is low, turning the keepers fully off at once.
