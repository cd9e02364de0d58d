Chivra model: the output follower between its neighbours, small signal
* ----------------------------------------------------------------------------
* small_buffer.sp : the output follower input, gain and output impedance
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
xdut  in    out vtail enb_rf vdd 0 chivra_buffer

* next block's input
* the bench load: 1 nF block into 50 ohm with 200 fF
cblk  out   outac 1n
cload outac 0   200f
rload outac 0   50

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
