Chivra device margins for the design review, schematic only
* ----------------------------------------------------------------------------
* review.sp : operating margins at rest and at -20 dBm, 1 GHz
* ----------------------------------------------------------------------------
* Device probes need the schematic (signoff sim ... --schematic), so no row
* reads this bench.
.include cells/chivra.spice

vdd   vdd  0   {vdd}
ven   enin 0   {vdd}
ren   enin en  500

* -20 dBm available from 50 ohm, after 100 ns of settling
vamp  amp  0   pwl(0 0 100n 0 100.001n 0.0632456)
btone src  0   v = v(amp) * sin(6.283185307179586e9 * time)
rsrc  src  rfin 50
xdut  rfin rfout en vdd 0 chivra
cblk  rfout out 1n
cload out  0   200f
rload out  0   50

.control
op
let gm1_ms = @m.xdut.xs1.xm1.msky130_fd_pr__nfet_01v8[gm] * 1000
let cgg1_ff = @m.xdut.xs1.xm1.msky130_fd_pr__nfet_01v8[cgg] * 1e15
let i1_ma = abs(@m.xdut.xs1.xsrc1.msky130_fd_pr__pfet_01v8[id]) * 1000
let vp1_branch_ua = (abs(@m.xdut.xbias.xmqa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xmqb.msky130_fd_pr__pfet_01v8[id])) * 1e6
let src1_margin = v(vdd) - v(xdut.xs1.vdd1) - abs(@m.xdut.xs1.xsrc1.msky130_fd_pr__pfet_01v8[vdsat])
let gm1_rl1 = gm1_ms / 1000 * (v(xdut.xs1.vdd1) - v(xdut.d1)) / i1_ma * 1000
echo "gm1_ms = $&gm1_ms"
echo "cgg1_ff = $&cgg1_ff"
echo "i1_ma = $&i1_ma"
echo "vp1_branch_ua = $&vp1_branch_ua"
echo "src1_vsd_margin_v = $&src1_margin"
echo "gm1_rl1 = $&gm1_rl1"

save v(xdut.d1) v(xdut.xs1.x1)
+ @m.xdut.xs1.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xm5.msky130_fd_pr__nfet_01v8[id]
tran 4p 140n 0 4p
wrdata review.dat v(xdut.d1) v(xdut.xs1.x1)
+ @m.xdut.xs1.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xm5.msky130_fd_pr__nfet_01v8[id]
.endc
.end
