* ----------------------------------------------------------------------------
* chivra.spice : Chivra LNA top, four blocks and their wiring
* ----------------------------------------------------------------------------
.subckt chivra RFIN RFOUT EN VDD VSS

* signal path
xs1   RFIN D1 VCAS1 VP1 VDD VSS           chivra_stage1
xs2   D1 D2 VB2 VCAS2 VDD VSS             chivra_stage2
xbuf  D2 RFOUT VTAIL ENB_RF VDD VSS       chivra_buffer

* bias and enable
xbias EN ENB_RF VP1 VCAS1 VCAS2 VB2 VTAIL VDD VSS chivra_bias

.ends chivra
