# The model's S misses the transistors' by 1.8 % at tt, 0 C

Row model_s_error (the project's, design review R10: S within 1 %), bench model at every corner,
model/jts_osc_model.sv against the extracted core, first fit (`make model`).

Seen: f within 0.30 % of the transistors at 0, 27 and 70 C at every corner (model_agreement met),
but S at tt, 0 C reads 5.318 %/C against the transistors' 5.225 %/C: +1.76 %. The other corners are
inside 1 % (ss_cold +0.57 / -0.20 / -0.96 %, ff_hot +0.52 / +0.01 / -0.21 % at 0 / 27 / 70 C; tt
+1.76 / +0.17 / -0.94 %).

Cause: the tt die's ln f(T) flattens below 5 C more than a + b/T + c ln T + e T can follow: the
fit's residual ln f (transistors less model) is +0.3e-3 at 0 C and +5.8e-3 at -2.5 C, while all five
fit points lie within 2.3e-4. It is the curve, not the simulation's scatter: the same form fitted
to all fourteen points from -2.5 to 72.5 C still misses S by +1.13 % at 0 C and -1.06 % at 70 C.

Attempts (each read from the same runs of benches modelfit and model, extracted core; analysis
script outside the repository), S error at tt, 0 C / 70 C:
1. The form of the issue and the design review's G4, e T as the fourth term, fitted at 5, 20, 35,
   50, 65 C: +1.76 % / -0.94 %.
2. The fourth term as e T^2 or e / T^2 in place of e T: +1.77 % / -0.94 % and +1.75 % / -0.93 %.
3. A fifth term (e T + g T^2), five parameters through five points: +1.46 % / -0.45 %.

None reaches 1 % at tt, 0 C, so the form of G4 stays (attempt 1; the model reads like the
architecture's equation) and the row stands in signoff/pending with its figure. What would: a fit
point nearer 0 C (the check at 0 C would then lean on a fit point, R10's fault), or a circuit whose
cold end bends less (the cause of the bend at tt, not at ss or ff, is not found yet).
