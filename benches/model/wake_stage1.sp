Chivra model: stage 1 between its neighbours, wake-up
* ----------------------------------------------------------------------------
* wake_stage1.sp : stage 1 gain and supply current through a wake-up
* ----------------------------------------------------------------------------
* The source is the port, 50 ohm at 0 V. The output sees the next block's
* input as its series capacitance at 1 GHz: the series resistance, tens of
* ohms against about 2 kohm at the tone, is left out, because the follower's
* is negative and rings in a transient. A 250 MHz tone keeps the time step
* coarse, and its envelope at the input and output gives the block's gain as
* it settles. The model bench adds the source level, vlev from lev to ground.

* supplies, the block on its own ammeter
vdd    vdd   0    {vdd}
vddd   vdd   vddd 0

* enable edge, 1 ns rise through 500 ohm, and the block's own bias cell
ven    enin  0    dc 0 pulse(0 {vdd} {en_edge} 1n 1n 10u 20u)
ren    enin  en   500
xbias  en enb_rf vp1 vcas1 vcas2 vb2 vtail vdd 0 chivra_bias

* source: the port, with a tone at the block's wake level
vs     src   lev  sin(0 {amp} {tone})
rs     src   in   {src_r}
cs     in    0    {src_c}

* device under test
xdut   in    out  vcas1 vp1 vddd 0 chivra_stage1

* next block's input
cload  out   0    {load_c}

.csparam t_stop = {t_stop}

.control
save v(in) v(out) i(vddd)
tran 40p $&t_stop 0 200p
wrdata wake_block.dat v(in) v(out) i(vddd)
.endc
.end
