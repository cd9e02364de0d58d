# chivra_stage1: M1 noise above its budget

M1 contributes a noise-factor term of 0.89 at 1 GHz at tt, against 0.5 in the budget, so the stage alone reads 3.5 dB at 1 GHz and 3.8 dB at 0.2 GHz (tt) and 4.9 dB at ss_hot. The budget assumed gamma = 1. The kit's nfet_01v8 uses tnoimod = 1, and its drain noise measured on a single device is 1.5 to 2 times 4kT gm from 0.2 to 1.4 GHz at every length from 0.15 to 0.5 um, the least at L = 0.15 um in moderate inversion. Flicker noise still adds about 0.1 at 1 GHz and more at 0.2 GHz.

M1 was widened to 560 um (gm/ID near 14, gm R_s of 3.3 at tt) to take the lowest-noise point that the 1.2 pF shunt bound allows. A longer channel raises the noise in this model and is not a fix. Raising I1 to 6 mA with M1 at 700 um lowers the stage's figure by about 0.4 dB at tt and ss_hot and costs 1.9 mW of the active power, so it was left for the power budget to decide.
