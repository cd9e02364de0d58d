Chivra model: the output follower between its neighbours, noise and compression
* ----------------------------------------------------------------------------
* tone_buffer.sp : the output follower noise figure and third-order coefficient
* ----------------------------------------------------------------------------
* The source is the previous block's output impedance at 1 GHz as a noiseless
* resistor with a shunt capacitor, so 4kT0Rs is added by the extractor.

* supplies, enable and the block's own bias cell
vdd   vdd   0   {vdd}
ven   enin  0   {vdd}
ren   enin  en  500
xbias en enb_rf vp1 vcas1 vcas2 vb2 vtail vdd 0 chivra_bias

* source: previous block's output
vs    src   0   dc {in_dc} ac 1 sin({in_dc} {amp_small} 1e9)
rs    src   in  {src_r} noisy=0
cs    in    0   {src_c}

* device under test
xdut  in    out vtail enb_rf vdd 0 chivra_buffer

* next block's input
* the bench load: 1 nF block into a noiseless 50 ohm with 200 fF
cblk  out   outac 1n
cload outac 0   200f
rload outac 0   50 noisy=0

.csparam in_dc = {in_dc}
.csparam amp_large = {amp_large}

.control
op
noise v(out) vs lin 1 1e9 1e9
setplot noise1
wrdata tone_noise.dat inoise_spectrum
setplot op1
tran 2p 10n 0 2p
wrdata tone_small.dat v(in) v(out)
alter @vs[sin] = [ $&in_dc $&amp_large 1e9 ]
tran 2p 10n 0 2p
wrdata tone_large.dat v(in) v(out)
.endc
.end
