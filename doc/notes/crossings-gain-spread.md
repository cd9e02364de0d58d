# Crossings: gain spread with the resistors

The crossings run on the extracted leaves (`make crossings`, 2026-12-20) missed five cases, all from the same cause. Stage 1's gain rests on R_F/R_s and stage 2's on R_L2/(R_S3 + 1/gm3), so the total gain follows res_high_po, while the VP1 loop raises stage 1's current where the mobility falls. At ff, 85 C and 1.62 V the loop asks for 7.6 mA, src1 runs out of headroom and S21 falls to 11.02 dB with NF at 5.66 dB. With high resistors and fast or cold devices the gain rises to 15.8 and 16.2 dB, and input P1dB falls to -21.07 dBm (ff, -40 C, 1.98 V) and -20.04 dBm (ss, -40 C, 1.98 V).

No fix was taken in this step. A mend needs a stage whose gain falls as res_high_po rises (for example stage 2 biased by a V/R current with a load of another resistor type), which is an architecture change for review. The cases stand on the pending list.
