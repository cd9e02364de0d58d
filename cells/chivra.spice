* ----------------------------------------------------------------------------
* chivra.spice : Chivra LNA top, four blocks and their wiring
* ----------------------------------------------------------------------------
.subckt chivra RFIN RFOUT EN VDD VSS

* signal path
xs1   RFIN D1 VCAS1 ENB_RF VDD VSS        chivra_stage1
xs2   D1 D2 VB2 VCAS2 VDD VSS             chivra_stage2
xbuf  D2 RFOUT VTAIL ENB_RF VDD VSS       chivra_buffer

* bias and enable
xbias EN ENB_RF VCAS1 VCAS2 VB2 VTAIL VDD VSS chivra_bias

* estimated wire loads between the blocks until the top is drawn
cw_d1     D1     VSS  20f
cw_d2     D2     VSS  15f
cw_out    RFOUT  VSS  25f
cw_enb    ENB_RF VSS  40f
cw_vcas1  VCAS1  VSS  30f
cw_vcas2  VCAS2  VSS  20f
cw_vb2    VB2    VSS  20f
cw_vtail  VTAIL  VSS  20f
.ends chivra
