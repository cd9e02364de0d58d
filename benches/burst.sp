Chivra listen burst: EN pulse with a -40 dBm 1 GHz tone
* ----------------------------------------------------------------------------
* burst.sp : whole circuit through one listen burst
* ----------------------------------------------------------------------------
* EN rises at 50 ns and falls at 900 ns. The tone gain is taken over 700 to
* 900 ns, once awake, and the output must fall away after EN drops.
.include cells/chivra.spice

* supplies and enable burst
vdd   vdd  0   {vdd}
ven   enin 0   dc 0 pulse(0 {vdd} 50n 1n 1n 849n 10u)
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
save v(out) v(en) v(src)
tran 10p 1.1u 0 10p
wrdata burst.dat v(out) v(en) v(src)
.endc
.end
