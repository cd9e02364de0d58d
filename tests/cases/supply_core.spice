* Test input: a flat core netlist in the form of the extraction with resistance,
* one or two devices a block on pieces of VDD and VSS.
.subckt chivra RFIN RFOUT EN VDD VSS
X0 xs1_vdd1 vp1__label7xt1 VDD__label4xt1 VDD__label4xt2 sky130_fd_pr__pfet_01v8 w=10 l=0.25
X1 xs1_vdd1 vp1__label7xt2 VDD__label4xt3 VDD__label4xt2 sky130_fd_pr__pfet_01v8 w=10 l=0.25
X2 xs1_x1 xs1_g1 VSS__label5xt1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
X3 VDD__label4xt4 d2__label6xt1 VSS sky130_fd_pr__res_high_po w=12 l=2.1
X4 xs2_x3 xs2_g3 VSS__label5xt2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18
X5 VDD__label4xt5 enb_rf xbuf_dh VDD__label4xt6 sky130_fd_pr__pfet_01v8 w=20 l=0.25
X6 rfout vtail xbuf_s6 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X7 xbias_vp1_loop xbias_vp1_loop VDD__label4xt7 VDD__label4xt8 sky130_fd_pr__pfet_01v8 w=10 l=0.25
X8 xbias_vp1_left xbias_vp1_loop VDD__label4xt7 VDD__label4xt8 sky130_fd_pr__pfet_01v8 w=10 l=0.25
X9 vtail enb_rf VSS__label5xt3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X10 VDD__label4xt9 VDD__label4xt9 VDD__label4xt9 VDD__label4xt9 sky130_fd_pr__pfet_01v8 w=10 l=0.25
Rw0 VDD VDD__label4xt1 0.1
C0 xs1_g1 VSS 1f
.ends chivra
