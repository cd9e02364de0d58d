Chivra active power, EN high
* ----------------------------------------------------------------------------
* power.sp : active supply current and power per block
* ----------------------------------------------------------------------------
.include cells/chivra.spice

* supplies and enable from a real edge
vdd   vdd  0   {vdd}
ven   enin 0   dc 0 pulse(0 {vdd} 10n 1n 1n 10u 20u)
ren   enin en  500

* quiet 50 ohm input and the output load
rsrc  rfin 0   50
xdut  rfin rfout en vdd 0 chivra
cblk  rfout out 1n
cload out  0   200f
rload out  0   50

.control
* per-block supply current and stage 1 operating point, EN high
let vsupply_dc = @vdd[dc]
alter ven dc = $&vsupply_dc
op
let i_stage1_ma = abs(@m.xdut.xs1.xhdr.msky130_fd_pr__pfet_01v8[id]) * 1000
let i_stage2_ma = abs(@m.xdut.xs2.xm4.msky130_fd_pr__nfet_01v8[id]) * 1000
let i_buffer_ma = abs(@m.xdut.xbuf.xhdr3.msky130_fd_pr__pfet_01v8[id]) * 1000
let i_bias_ma = -i(vdd) * 1000 - i_stage1_ma - i_stage2_ma - i_buffer_ma
let vgs1 = v(xdut.xs1.g1)
let gm1_ms = @m.xdut.xs1.xm1.msky130_fd_pr__nfet_01v8[gm] * 1000
let vds1 = v(xdut.xs1.x1)
let vdsat1 = @m.xdut.xs1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
echo "i_stage1_ma = $&i_stage1_ma"
echo "i_stage2_ma = $&i_stage2_ma"
echo "i_buffer_ma = $&i_buffer_ma"
echo "i_bias_ma = $&i_bias_ma"
echo "vgs1_v = $&vgs1"
echo "gm1_ms = $&gm1_ms"
echo "vds1_v = $&vds1"
echo "vdsat1_v = $&vdsat1"

* active supply current from a transient, EN rising at 10 ns
alter ven dc = 0
tran 1n 1.2u
wrdata power.dat i(vdd)
let vsupply = v(vdd)[0]
echo "vsupply = $&vsupply"
.endc
.end
