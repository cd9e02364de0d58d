Chivra power-down supply current, EN high then low
* ----------------------------------------------------------------------------
* pd.sp : power-down supply current after a burst
* ----------------------------------------------------------------------------
* EN is high for 1 us and falls at 1 us. The supply current is averaged over
* 6 to 7 us and 11 to 12 us, and taken at the power-down operating point.
.include cells/chivra.spice

* supplies and enable from a real edge
vdd   vdd  0   {vdd}
ven   enin 0   dc 0 pulse({vdd} 0 1u 1n 1n 20u 40u)
ren   enin en  500

* quiet 50 ohm input and the output load
rsrc  rfin 0   50
xdut  rfin rfout en vdd 0 chivra
cblk  rfout out 1n
cload out  0   200f
rload out  0   50

.control
tran 2n 12u 0 20n
wrdata pd.dat i(vdd) v(en)
op
let i_pd_op_ua = -i(vdd)*1e6
echo "i_pd_op_ua = $&i_pd_op_ua"
.endc
.end
