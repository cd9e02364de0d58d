# Bias replicas out of step with the stages

The first whole-circuit run at tt drew 16 to 18.5 mA (about 31 mW) against the
13.2 mA budget. The bias block had been sized against the plan's starting
devices while the stage cells moved on: M6 grew from 360 to 600 um with its
replica left at 7.2 um, so the tail ran 8.3 mA, and the VB2 and VCAS1 replicas
copied an M3 at L 0.15 and an M2 of 480 um that no longer existed.

Each replica was set to its device's ratio again (M3 and M4 at 1/30 with
30 R_S3, M6 at 1/50, M2 at 1/100), and VCAS2 was switched to VDD because M3's
drain needs about 0.55 V for the -20 dBm swing. The power bench then read
23.8 mW at tt with 4.83, 3.01, 5.02 and 0.36 mA in stage 1, stage 2, the
follower and the bias block.
