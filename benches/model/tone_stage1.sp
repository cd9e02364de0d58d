Chivra model: stage 1 between its neighbours, noise and compression
* ----------------------------------------------------------------------------
* tone_stage1.sp : stage 1 noise figure and third-order coefficient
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
xdut  in    out vcas1 vp1 vdd 0 chivra_stage1

* next block's input
* a DC block keeps the output at its bias; noiseless, its noise is the next block's
cdc   out   outac 1u
rload outac 0   {load_r} noisy=0
cload outac 0   {load_c}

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
