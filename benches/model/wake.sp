Chivra model: wake-up of each block from power-down
* ----------------------------------------------------------------------------
* wake.sp : block envelopes and supply currents through a wake-up
* ----------------------------------------------------------------------------
* The leaves are wired as in the top, each on its own supply ammeter. A 250 MHz
* tone keeps the time step coarse, and its envelope at each block boundary
* gives that block's gain as it settles.

* supplies, one ammeter a block
vdd    vdd   0    {vdd}
vdds1  vdd   vdd1 0
vdds2  vdd   vdd2 0
vddbuf vdd   vdd3 0
vddb   vdd   vdd4 0

* enable edge at 100 ns, 1 ns rise through 500 ohm
ven    enin  0    dc 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
ren    enin  en   500

* -40 dBm tone from 50 ohm
vsrc   src   0    sin(0 6.324555e-3 250e6)
rsrc   src   rfin 50

* the circuit, leaves wired as in the top
xs1    rfin d1 vcas1 vp1 vdd1 0                 chivra_stage1
xs2    d1 d2 vb2 vcas2 vdd2 0                   chivra_stage2
xbuf   d2 rfout vtail enb_rf vdd3 0             chivra_buffer
xbias  en enb_rf vp1 vcas1 vcas2 vb2 vtail vdd4 0 chivra_bias

* load: 1 nF block into 50 ohm with 200 fF
cblk   rfout out  1n
cload  out   0    200f
rload  out   0    50

.control
save v(rfin) v(d1) v(d2) v(out) v(vp1) v(en) i(vdds1) i(vdds2) i(vddbuf) i(vddb)
tran 40p 900n 0 40p
wrdata wake.dat v(rfin) v(d1) v(d2) v(out) v(vp1) v(en) i(vdds1) i(vdds2) i(vddbuf) i(vddb)
.endc
.end
