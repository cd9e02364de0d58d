* ----------------------------------------------------------------------------
* chivra_stage2.spice : degenerated cascode second stage
* ----------------------------------------------------------------------------
.subckt chivra_stage2 D1 D2 VB2 VCAS2 VDD VSS

* interstage coupling
* 2.2 pF and 8.5 kohm give R_B2 C_c of 14 to 24 ns over corners
XCC    G3    D1     sky130_fd_pr__cap_mim_m3_1  w=33  l=33
XRB2   VB2   G3     VSS   sky130_fd_pr__res_high_po  w=1   l=25
* estimated metal3 bottom plate of C_c, 13 aF/um2 over 1089 um2
CCB    D1    VSS    14.2f
* estimated wire load
CG3    G3    VSS    5f

* gain device
* 3 mA at 15.8 uA/um: gm/ID 12.2, fT 33 GHz, gm/gds 39 (tt table)
* L is 0.18 rather than 0.15 because DIBL at 0.15 (gm/gds 19) costs about 1 dB of gain.
XM3    X3    G3     S3    VSS   sky130_fd_pr__nfet_01v8  W=190  L=0.18  nf=19  ad=29    as=29    pd=205.8  ps=205.8
* 44 ohm, so R_L2/(R_S3 + 1/gm3) gives 2.3 dB after the C_c divider
XRS3   S3    VSS    VSS   sky130_fd_pr__res_high_po  w=30  l=2.8

* cascode
* 3 mA at 37.5 uA/um: gm/ID 8.2 (tt table), narrow to keep C at D2 down
XM4    D2    VCAS2  X3    VSS   sky130_fd_pr__nfet_01v8  W=80   L=0.15  nf=8   ad=11.6  as=14.5  pd=82.32  ps=102.9
* estimated wire load
CX3    X3    VSS    3f

* load
* 120 ohm with at most 0.3 pF keeps the D2 pole above 3.5 GHz
XRL2   VDD   D2     VSS   sky130_fd_pr__res_high_po  w=8   l=1.7

.ends chivra_stage2
