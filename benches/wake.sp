Chivra wake-up from power-down with a -40 dBm 1 GHz tone
* ----------------------------------------------------------------------------
* wake.sp : wake-up time, from power-down and after a short EN gap
* ----------------------------------------------------------------------------
* xdut wakes from its power-down operating point on an EN edge at 100 ns.
* xgap listens from 50 to 650 ns, sees EN low for 31 ns (one controller clock)
* and wakes again at 681 ns; its delayed enable must restart in full.
.include cells/chivra.spice

vdd   vdd  0   {vdd}
vsrc  src  0   sin(0 6.324555e-3 1e9)

* wake from power-down
ven   enin 0   dc 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
ren   enin en  500
rsrc  src  rfin 50
xdut  rfin rfout en vdd 0 chivra
cblk  rfout out 1n
cload out  0   200f
rload out  0   50

* wake after a 31 ns gap
veng  engin 0  pwl(0 0 50n 0 51n {vdd} 650n {vdd} 651n 0 681n 0 682n {vdd})
reng  engin eng 500
rsrcg src  rfing 50
xgap  rfing rfoutg eng vdd 0 chivra
cblkg rfoutg outg 1n
cloadg outg 0  200f
rloadg outg 0  50

.control
save v(out) v(en) v(xdut.enb_rf) v(rfout) v(xdut.vp1) v(outg) v(eng) v(xgap.enb_rf)
tran 10p 1.7u 0 10p
wrdata wake.dat v(out) v(en) v(xdut.enb_rf) v(rfout) v(xdut.vp1)
wrdata wake_gap.dat v(outg) v(eng) v(xgap.enb_rf)
.endc
.end
