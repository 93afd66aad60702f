# Capacitive positive feedback in the shifter left half-made edges at coarse steps

Seen: a variant of the new shifter that made its edge regenerative through a capacitor (2-8 fF,
from the output of two inverters back onto the comparator node Z) gave two extra OSC edges in 146
ring periods at ff, 0 C, 1.8 V, with the benches' step of a hundredth of a period; the larger the
capacitor, the more current (58 nA with 2 fF, 116 nA with 8 fF at tt, fine-step runs) (scratch
runs of the analog top, schematic).

Cause: within one coarse step the implicit integrator couples the capacitor weakly (C/h), so the
kick that completes the edge did not happen, and the stage sat part-way while its limited sink
could not finish the swing; physically the capacitor also adds to Z's load, so Z reaches the
inverter's threshold more slowly and the crowbar lasts longer.

Fix: no capacitive feedback. Regeneration is a DC hysteresis (a Schmitt trigger), whose stable
states the simulator's Newton solution finds whatever the step.
