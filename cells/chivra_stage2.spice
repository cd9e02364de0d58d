* ----------------------------------------------------------------------------
* chivra_stage2.spice : degenerated cascode second stage
* ----------------------------------------------------------------------------
.subckt chivra_stage2 D1 D2 VB2 VCAS2 VDD VSS

* interstage coupling
* 3 pF against M3's 0.22 pF, and 7 kohm for R_B2 C_c of 17 to 27 ns over corners
XCC    G3    D1     sky130_fd_pr__cap_mim_m3_1  w=38.7  l=38.7
XRB2   VB2   G3     VSS   sky130_fd_pr__res_high_po  w=1   l=20.3

* gain device
* 3 mA at 12.5 uA/um: gm/ID 13, gm3 about 39 mS (tt table)
* L is 0.18 rather than 0.15 because DIBL at 0.15 (gm/gds 19) costs about 1 dB of gain.
XM3    X3    G3     S3    VSS   sky130_fd_pr__nfet_01v8  W=240  L=0.18  nf=24  ad=34.8  as=37.7  pd=246.96  ps=267.54
* 34 ohm: more degeneration holds the input P1dB at ss_cold, for 0.04 dB of NF at ss_hot
XRS3   S3    VSS    VSS   sky130_fd_pr__res_high_po  w=40  l=2.92
* 0.46 pF puts a zero near 10 GHz that lifts the gain at 1.5 GHz against D2's pole
XCS3   VSS   S3     sky130_fd_pr__cap_mim_m3_1  w=15.9  l=14.2

* cascode
* 3 mA at 37.5 uA/um: gm/ID 8.2 (tt table), narrow to keep C at D2 down
XM4    D2    VCAS2  X3    VSS   sky130_fd_pr__nfet_01v8  W=80   L=0.15  nf=8   ad=11.6  as=14.5  pd=82.32  ps=102.9

* load
* 98 ohm holds S21 at ff_hot with the wider follower, and the D2 pole above 3.5 GHz
XRL2   VDD   D2     VSS   sky130_fd_pr__res_high_po  w=12  l=2.31

.ends chivra_stage2
