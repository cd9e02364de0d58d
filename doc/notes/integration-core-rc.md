# Integration: the core extracted with resistance

The supply network was first judged with the VDD and VSS labels at the left end of their met5 bands. The simulation attaches its source at the label, so every block's current crossed the whole band: at tt the drops read 14 to 27 mV on VDD and 25 to 31 mV on VSS, the input resistance at 1 GHz 68 ohm and the noise figure 5.97 dB (`signoff sim signoff/chivra_core.toml core core_noise --corner tt`, 2026-12-21). The labels now sit over the channel between stage 1 and the right-hand blocks, which is where stage 1's current and the other blocks' current balance, and the VSS band widens over the right-hand blocks. In `signoff run signoff/chivra_core.toml` of 2026-12-21, on the core extracted with resistance, the drop at ff_hot from the VDD pin to each block's rail (read at its well ties, or at R_L2's head for stage 2) is then 3.3 to 6.2 mV, and src1's source sits 1.3 mV from its VP1 replica's source, which the bias block's own feed from src1's tap keeps small.

With the labels moved (`signoff sim signoff/chivra_core.toml core core_noise`, every corner of the configuration, same day), S11 at 1.5 GHz read -7.96 dB at ss_hot and -7.78 dB at ss_cold, against -8.39 dB at ss_hot on the same core extracted for capacitance only. Runs on copies of the extracted netlist, each with one net's resistors shorted, showed where the loss came from at ss_hot: VCAS1 0.54 dB, VSS 0.22 dB, D1 0.15 dB, while G1's resistance improved S11 by 0.39 dB. VCAS1 is M2's AC ground through the 2 pF decap in the bias block, and it reached M2 over about 40 ohm of narrow met2 tracks and met3 and met4 lines. It now runs on a 3 um met4 column and strap beside its track, and its met3 line in stage 1 is 2 um wide. In the configuration's run of 2026-12-21 S11 is then -8.19 dB at ss_hot and -7.99 dB at ss_cold, which stays 0.01 dB short of the row and is listed in the pending list. The rest sits in M2's gate access inside stage 1 (one via2 and one via1 at its gate pad, then the gate bars) and in the devices' own contacts. The next step is M2's gate fed from both pads with a via array along each strap, or a local decap on VCAS1.

S21 at 1.5 GHz and ff_hot read 11.96 dB against 12.50 dB for capacitance only. Shorting single nets gave the most back on stage 2's source node S3 (0.49 dB at 1 GHz, M3's source contacts), VSS (0.26 dB) and RFOUT (0.16 dB). RFOUT now has a met3 strap over its met2 from the follower's source band to the edge, and M1's source and R_S3's head reach the VSS band through taller via stacks. S21 at ff_hot is then 12.06 dB in the same run.

The noise figure at ss_hot reads 6.66 dB on this core in the same run, against 5.32 dB on the extracted leaves in the release run of the same day. Shorting G1's resistors alone gives 5.81 dB and shorting every resistor 5.25 dB. G1's resistance is mostly M1's gate access (a single via1 at each gate pad and 58 um gate bars on 0.26 um met1). It was left as drawn, because it also lowers S11 at 1.5 GHz and the row on S11 has no margin. The noise row is out of reach on the leaves as well, and this figure is printed as a stretch row of the core's configuration.

The first drawing of RFOUT's met3 strap overlapped the via2 array of the met3 pad left at its end, and KLayout's deck found 154 via2 of the wrong size and 77 spacing errors at the right edge. The pad was dropped, and the strap now ends at the edge as RFOUT's pin.
