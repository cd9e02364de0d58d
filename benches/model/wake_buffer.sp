Chivra model: the output follower between its neighbours, wake-up
* ----------------------------------------------------------------------------
* wake_buffer.sp : the follower gain and supply current through a wake-up
* ----------------------------------------------------------------------------
* The source is the previous block's output at 1 GHz as a resistor with a
* shunt capacitor, its level following that block's output through its own
* wake bench. The output sees the bench load, as in the whole circuit. A
* 250 MHz tone keeps the time step coarse, and its envelope at the input and
* output gives the block's gain as it settles. The model bench adds the
* source level, vlev from lev to ground.

* supplies, the block on its own ammeter
vdd    vdd   0    {vdd}
vddd   vdd   vddd 0

* enable edge, 1 ns rise through 500 ohm, and the block's own bias cell
ven    enin  0    dc 0 pulse(0 {vdd} {en_edge} 1n 1n 10u 20u)
ren    enin  en   500
xbias  en enb_rf vp1 vcas1 vcas2 vb2 vtail vdd 0 chivra_bias

* source: previous block's output, with a tone at the block's wake level
vs     src   lev  sin(0 {amp} {tone})
rs     src   in   {src_r}
cs     in    0    {src_c}

* device under test
xdut   in    out  vtail enb_rf vddd 0 chivra_buffer

* the bench load: 1 nF block into 50 ohm with 200 fF
cblk   out   outac 1n
cload  outac 0    200f
rload  outac 0    50

.csparam t_stop = {t_stop}

.control
save v(in) v(out) i(vddd)
tran 40p $&t_stop 0 200p
wrdata wake_block.dat v(in) v(out) i(vddd)
.endc
.end
