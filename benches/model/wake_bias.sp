Chivra model: the bias cell between its neighbours, wake-up
* ----------------------------------------------------------------------------
* wake_bias.sp : the bias cell's supply current and VP1 through a wake-up
* ----------------------------------------------------------------------------
* The bias cell, on its own ammeter, drives the three RF blocks, so that its
* outputs carry their real loads. The blocks are not chained: each
* input sits at its DC level behind the previous block's output at 1 GHz, and
* each output sees the next block's input as in the block benches. No tone.

* supplies, the bias cell on its own ammeter
vdd    vdd   0    {vdd}
vddb   vdd   vddb 0

* enable edge, 1 ns rise through 500 ohm
ven    enin  0    dc 0 pulse(0 {vdd} {en_edge} 1n 1n 10u 20u)
ren    enin  en   500

* device under test
xbias  en enb_rf vp1 vcas1 vcas2 vb2 vtail vddb 0 chivra_bias

* stage 1 from the port, into stage 2's input
rs1    0     in1  50
xs1    in1   d1   vcas1 vp1 vdd 0 chivra_stage1
cl1    d1    0    {load1_c}

* stage 2 from stage 1's output, into the follower's input
vs2    src2  0    {in2_dc}
rs2    src2  in2  {src2_r}
cs2    in2   0    {src2_c}
xs2    in2   d2   vb2 vcas2 vdd 0 chivra_stage2
cl2    d2    0    {load2_c}

* the follower from stage 2's output, into the bench load
vs3    src3  0    {in3_dc}
rs3    src3  in3  {src3_r}
cs3    in3   0    {src3_c}
xbuf   in3   rfout vtail enb_rf vdd 0 chivra_buffer
cblk   rfout outac 1n
cload  outac 0    200f
rload  outac 0    50

.csparam t_stop = {t_stop}

.control
save v(vp1) i(vddb)
tran 40p $&t_stop 0 1n
wrdata wake_bias.dat v(vp1) i(vddb)
.endc
.end
