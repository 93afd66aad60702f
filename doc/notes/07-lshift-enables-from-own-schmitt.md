# Strong-path enables driven by each node's own Schmitt left a contention point

Seen: with each latch node's strong paths enabled from its own Schmitt trigger, the shifter had a
DC contention point and gave extra OSC edges (scratch run, schematic).

Cause: the two enables could disagree while a node sat between the Schmitt's trip points.

Fix: the enables come from the one shared state bit after the C-element.
