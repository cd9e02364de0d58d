# chivra_stage2: VCAS2 level

G3 rises by 0.2 V on the peaks of the -20 dBm case, so M3 needs about 0.55 V or more on its drain to stay saturated. A VCAS2 that sets V_D3 at V_DSsat3 + R_S3 I2 + 0.25 V (about 0.5 V) leaves M3 in triode on the peaks at tt and by 50 to 100 mV at the slow corners.

A sweep of VCAS2 in 0.1 V steps, with D1 at 0.2 V peak and 1 GHz, keeps both M3 and M4 at least 50 mV above V_DSsat over the ranges in the table below. The sweep was run with C_c at 2.4 pF and a replica without cascode, and the final cell was checked at VDD - 0.05 V and at VDD.

| Corner | VCAS2 range |
|---|---|
| tt | 1.45 V to above 1.8 V |
| ss_hot | 1.56 V to 1.62 V (VDD) |
| ss_cold | 1.5 V to 1.62 V (VDD) |
| ff_hot | 1.4 V to 1.98 V (VDD) |
| ff_cold | 1.3 V to 1.98 V (VDD) |

VCAS2 = VDD - 0.05 V lies inside every range and was used for all the corner figures. VCAS2 at VDD also works. At ss_hot it leaves 97 mV on M3 and 123 mV on M4.
