Chivra model: stage 2 between its neighbours, small signal
* ----------------------------------------------------------------------------
* small_stage2.sp : stage 2 input, gain and output impedance
* ----------------------------------------------------------------------------
* The input is driven by an ideal source at its DC level in the whole circuit,
* so V2/V1 holds with any source. The output sees the next block's input.

* supplies, enable and the block's own bias cell
vdd   vdd   0   {vdd}
ven   enin  0   {vdd}
ren   enin  en  500
xbias en enb_rf vp1 vcas1 vcas2 vb2 vtail vdd 0 chivra_bias

* device under test
vin   in    0   dc {in_dc} ac 1
xdut  in    out vb2 vcas2 vdd 0 chivra_stage2

* next block's input
* a DC block keeps the output at its bias
cdc   out   outac 1u
rload outac 0   {load_r}
cload outac 0   {load_c}

* output injection for the output impedance, input held at AC ground
iinj  0     out dc 0 ac 0

.control
op
ac dec 40 1e7 2e10
wrdata small_drive.dat v(in) i(vin) v(out)
alter vin acmag = 0
alter iinj acmag = 1
ac dec 40 1e7 2e10
wrdata small_inject.dat v(out)
.endc
.end
