* ----------------------------------------------------------------------------
* chivra_stage1.spice : shunt-feedback cascode input stage
* ----------------------------------------------------------------------------
.subckt chivra_stage1 RFIN D1 VCAS1 ENB_RF VDD VSS

* input coupling
* 80 pF, 20 ohm at 0.1 GHz
XCIN   G1    RFIN   sky130_fd_pr__cap_mim_m3_1 w=200 l=200
* estimated wire load: metal3 bottom plate, 40000 um2 at 13 aF/um2
CCINB  RFIN  VSS    0.52p
* estimated wire load
CG1    G1    VSS    20f

* common source and cascode
* gm/ID 14.2, 7.6 uA/um, fT 24 GHz, 0.73 fF/um (tt table, L 0.15, V_DS 0.3)
XM1    X1    G1     VSS   VSS  sky130_fd_pr__nfet_01v8 W=640 L=0.15 nf=64 ad=92.8 as=95.7 pd=658.56 ps=679.14
* gm/ID 10.4, 20 uA/um, fT 43 GHz (tt table, L 0.15, V_DS 0.3), narrow to keep C at D1 down
XM2    D1    VCAS1  X1    VSS  sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
* estimated wire load
CX1    X1    VSS    10f

* feedback and load
* 395 ohm, sets the gain through R_F/R_s
XRF    D1    G1     VSS   sky130_fd_pr__res_high_po w=2.85 l=2.21
* 175 ohm signal load
XRL1   VDD1  D1     VSS   sky130_fd_pr__res_high_po w=5.73 l=1.8
* 33 ohm, sets I1 near 4.8 mA at tt
XRDC   VDDH  VDD1   VSS   sky130_fd_pr__res_high_po w=20 l=0.73
* estimated wire load
CD1    D1    VSS    20f

* load decoupling
* 57 pF at 7.9 fF/um2 in inversion, drawn under the Cin array
XCD    VSS   VDD1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1800 L=4 nf=180 ad=261 as=263.9 pd=1852.2 ps=1872.78

* power-down header
* 8.4 ohm at ss_cold, 0.2 nA off at ff_hot (L 0.25 cuts the L 0.15 leakage by 10^4)
XHDR   VDDH  ENB_RF VDD   VDD  sky130_fd_pr__pfet_01v8 W=800 L=0.25 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78

.ends chivra_stage1
