# The header's inner cascode adds its flicker noise to the ring's current

Seen: bench noise (`signoff sim signoff/jalthermosc.toml noise --corner ...`, extracted core) finds
the header's inner cascode mc (extracted X47, nfet_03v3_nvt 2/0.9) the largest single source of the
header's noise current at ff_hot: 54 % of the density at 1.73 kHz (1/t_conv), against 11 % for each
of mf's four fingers. The flicker part of the resolution floor at ff_hot is 4.2 mK of 4.9 mK. At tt
and ss_cold mf's fingers lead (22-24 % each).

Cause: mf works at a small drain-source voltage. With VREG held at the running ring's mean (the
noise deck's header copy), mf's VDS = c - VREG is 51.8 mV at ss_cold, 47.3 mV at tt and 38.3 mV at
ff_hot (2.2, 1.8 and 1.3 U_T), and mc's VDS = c2 - c is 76, 81 and 84 mV; spice/jts_header.spice
expects about 0.15 V for each. At 1.3 U_T mf is not saturated (1 - exp(-VDS/U_T) = 0.73), its drain
conductance is large, and a cascode's channel noise reaches the output in the ratio of that
conductance to the cascode's g_m. mc's gate area is a ninth of mf's, so its flicker is large.

Fix: not made here; the header is the lead's. A larger |VGS| of mc (a narrower device) would give
mf more VDS, which also bears on line sensitivity. The floor stays under 5 mK at every corner,
about 5 % of the 0.1 C step, so it is reported, not urgent.
