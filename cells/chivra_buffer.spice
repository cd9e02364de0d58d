* ----------------------------------------------------------------------------
* chivra_buffer.spice : source-follower output buffer
* ----------------------------------------------------------------------------
.subckt chivra_buffer D2 RFOUT VTAIL ENB_RF VDD VSS

* drain header
* 4.1 ohm at ss_cold and 0.5 nA off at ff_hot with 1.98 V across it
* L is 0.25 because at 0.15 the same width leaks about 70 uA at ff_hot.
XHDR3  DH     ENB_RF  VDD    VDD   sky130_fd_pr__pfet_01v8  W=1600  L=0.25  nf=80  ad=232   as=237.8  pd=1623.2  ps=1663.78

* follower
* 5 mA at 12.5 uA/um: gm/ID 12.6, fT 35 GHz (tt table). Wide for the gain into
* 50 ohm, so that stage 2 swings less for the same output.
XM5    DH     D2      RFOUT  VSS   sky130_fd_pr__nfet_01v8  W=400   L=0.15  nf=40  ad=58    as=60.9   pd=411.6   ps=432.18

* tail
* 5 mA at 8.3 uA/um: gm/ID 10.5, gm/gds 103 (tt table), wide for V_DSsat near 0.15 V
XM6    RFOUT  VTAIL   S6     VSS   sky130_fd_pr__nfet_01v8  W=600   L=0.5   nf=60  ad=87    as=89.9   pd=617.4   ps=637.98
* 20 ohm cuts the tail's noise current into RFOUT by 2.5 for 0.1 V of headroom
XRS6   S6     VSS     VSS   sky130_fd_pr__res_high_po  w=30  l=0.58

.ends chivra_buffer
