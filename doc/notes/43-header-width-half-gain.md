# The wider current source gains half its width

Seen: the header's current source mf widened from four 3.5 um fingers to four 4.0 um fingers
(14/0.9 to 16/0.9, +14 %), in the schematic and the drawing alike, to bring the ring into the
architecture's frequency plan (section "Frequency plan": 120 to 160 kHz at tt). `signoff sim
signoff/jalthermosc.toml linesens --corner ss_cold,tt,ff_hot` on the extracted core, at 1.8 V
(freq_v18_hz):

| corner | 14/0.9 | 16/0.9 |
|---|---|---|
| ss_cold | 8.787 kHz | 9.496 kHz |
| tt | 112.18 kHz | 119.54 kHz |
| ff_hot | 864.1 kHz | 896.4 kHz |

+6.6 % at tt, not +14 %: the ring stays under the plan's 120 kHz. The core alone (bench core of
signoff/jts_core.toml at tt, extracted, a scratch copy that also averaged I(VDDSW) over the ten
measured periods): 9.02 nA and VREG 476.8 mV before, 9.74 nA (+8.1 %) and 482.4 mV after;
111.74 and 119.04 kHz.

Cause: three losses, each measured in scratch runs (schematic header, tt, 27 C):
- the model's narrow-width effect: one nfet_05v0_nvt at VGS = 0, VDS = 0.15 V, VSB = 0.477 V
  carries 0.748 nA/um at W = 3.5 and 0.742 nA/um at W = 4 (-0.75 %);
- the cascode: at a forced VREG of 0.477 V the whole header gives 9.05 nA before and 10.04 nA after,
  +11 %, since mc's |VGS| falls with the larger current and with it mf's VDS;
- mf's body effect: its source is VREG, its body VSS, so the header's current falls with VREG by
  5.3 %/(10 mV) (header alone, VREG swept 0.45 to 0.50 V). The ring needs more VREG to take the
  larger current (+5.6 mV), which takes back 3 %; and f ~ I / (C VREG) loses the VREG rise's 1.2 %.
Together d ln f / d ln W is about 0.48 at tt, not 1.

Fix: not made here; the size is a decision of the frequency plan's owner. At 0.48, 128 kHz at tt
needs about 18.4/0.9: a scratch copy with four 4.6 um fingers (the drawing's diffusion 0.6 um taller,
the header still inside the ring's height; `signoff extract` matched it, DRC not run) ran linesens at tt at
127.57 kHz, line sensitivity 0.17 C/V, slope 3.87 %/C (extracted core). The plan's centre, 140 kHz,
would take about 22/0.9.

Fix (the lead's, after this note): four 4.6 um fingers, 18.4/0.9 (the drawing's diffusion 0.6 um
taller; `signoff run signoff/jts_core.toml` passes DRC, LVS and the core's row, area unchanged at
505.8 um2). `signoff sim signoff/jalthermosc.toml linesens --corner ss_cold,tt,ff_hot` on the
extracted core at 1.8 V: 10.29 kHz, 127.57 kHz and 929.5 kHz; line sensitivity 0.082, 0.172 and
0.732 C/V; slope 5.94, 3.87 and 1.87 %/C.
