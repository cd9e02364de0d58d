Chivra wake-up from power-down with a -40 dBm 1 GHz tone
* ----------------------------------------------------------------------------
* wake.sp : wake-up time from the EN edge to a settled envelope
* ----------------------------------------------------------------------------
.include cells/chivra.spice

* supplies; EN low at the operating point, rising at 100 ns
vdd   vdd  0   {vdd}
ven   enin 0   dc 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
ren   enin en  500

* -40 dBm available from 50 ohm
vsrc  src  0   sin(0 6.324555e-3 1e9)
rsrc  src  rfin 50

xdut  rfin rfout en vdd 0 chivra

* load: 1 nF block into 50 ohm with 200 fF
cblk  rfout out 1n
cload out  0   200f
rload out  0   50

.control
save v(out) v(en) v(xdut.enb_rf) v(rfout)
tran 10p 1.1u 0 10p
wrdata wake.dat v(out) v(en) v(xdut.enb_rf) v(rfout)
.endc
.end
