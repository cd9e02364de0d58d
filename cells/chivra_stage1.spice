* ----------------------------------------------------------------------------
* chivra_stage1.spice : shunt-feedback cascode input stage
* ----------------------------------------------------------------------------
.subckt chivra_stage1 RFIN D1 VCAS1 VP1 VDD VSS

* input coupling
* 80 pF, 20 ohm at 0.1 GHz
XCIN   G1    RFIN   sky130_fd_pr__cap_mim_m3_1 w=200 l=200

* common source and cascode
* 78 mS at 5.2 mA: gm/ID 15, 6.5 uA/um, 0.72 fF/um (tt table, L 0.15, V_DS 0.3).
* Wider lowers gm/ID little but its gate would push S11 at 1.5 GHz past -8 dB.
XM1    X1    G1     VSS   VSS  sky130_fd_pr__nfet_01v8 W=800 L=0.15 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78
* weak inversion for a small V_DSsat2, narrow to keep C at D1 down
XM2    D1    VCAS1  X1    VSS  sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* feedback and load
* 380 ohm, sets the gain through R_F/R_s, kept low for the match at 1.5 GHz
XRF    D1    G1     VSS   sky130_fd_pr__res_high_po w=2.85 l=2.07
* 135 ohm signal load for the match at the slow corners. src1 then sits at the edge of
* saturation at ss_hot, where the loop's replica follows it.
XRL1   VDD1  D1     VSS   sky130_fd_pr__res_high_po w=8 l=2.12

* load decoupling
* 57 pF at 7.9 fF/um2 in inversion. It is drawn beside the Cin array, because under
* it the array's bottom plate coupled 0.19 pF onto RFIN.
XCD    VSS   VDD1   VSS   VSS  sky130_fd_pr__nfet_01v8 W=1800 L=4 nf=180 ad=261 as=263.9 pd=1852.2 ps=1872.78

* current source and power-down header
* mirrors the VP1 branch 160:1, 3.2 uA/um at gm/ID 12 (ss_cold table, L 0.25).
* L 0.25 holds its off current at ff_hot near 0.3 nA with VP1 at VDD.
XSRC1  VDD1  VP1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=1600 L=0.25 nf=160 ad=232 as=234.9 pd=1646.4 ps=1666.98

.ends chivra_stage1
