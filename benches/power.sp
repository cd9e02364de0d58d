Chivra active power, EN high
* ----------------------------------------------------------------------------
* power.sp : active supply current and power per block
* ----------------------------------------------------------------------------
* The blocks are wired as in the top, each from its own supply source, so
* that every block's current is read without device probes.
.include cells/chivra.spice

* supplies and enable from a real edge
vdd   vdd  0   {vdd}
vdd1  vdd_s1   vdd  0
vdd2  vdd_s2   vdd  0
vdd3  vdd_buf  vdd  0
vdd4  vdd_bias vdd  0
ven   enin 0   dc 0 pulse(0 {vdd} 10n 1n 1n 10u 20u)
ren   enin en  500

* the four blocks, wired as in the top
rsrc  rfin 0   50
xs1   rfin d1 vcas1 vp1 vdd_s1 0              chivra_stage1
xs2   d1 d2 vb2 vcas2 vdd_s2 0                chivra_stage2
xbuf  d2 rfout vtail enb_rf vdd_buf 0         chivra_buffer
xbias en enb_rf vp1 vcas1 vcas2 vb2 vtail vdd_bias 0 chivra_bias

* output load
cblk  rfout out 1n
cload out  0   200f
rload out  0   50

.control
* per-block supply current and stage 1 operating point, EN high
let vsupply_dc = @vdd[dc]
alter ven dc = $&vsupply_dc
op
let i_stage1_ma = -i(vdd1) * 1000
let i_stage2_ma = -i(vdd2) * 1000
let i_buffer_ma = -i(vdd3) * 1000
let i_bias_ma = -i(vdd4) * 1000
let vgs1 = v(xs1.g1)
let vds1 = v(xs1.x1)
let vsd_src1 = v(vdd) - v(xs1.vdd1)
let vsg_src1 = v(vdd) - v(vp1)
echo "i_stage1_ma = $&i_stage1_ma"
echo "i_stage2_ma = $&i_stage2_ma"
echo "i_buffer_ma = $&i_buffer_ma"
echo "i_bias_ma = $&i_bias_ma"
echo "vgs1_v = $&vgs1"
echo "vds1_v = $&vds1"
echo "vsd_src1_v = $&vsd_src1"
echo "vsg_src1_v = $&vsg_src1"

* active supply current from a transient, EN rising at 10 ns
alter ven dc = 0
tran 1n 1.2u
wrdata power.dat i(vdd)
let vsupply = v(vdd)[0]
echo "vsupply = $&vsupply"
.endc
.end
