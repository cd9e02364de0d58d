Chivra bias block alone, enable delay into the block loads
* ----------------------------------------------------------------------------
* bias.sp : bias block enable delay and VP1 level
* ----------------------------------------------------------------------------
* EN rises at 100 ns through 500 ohm. Each output drives a capacitor that
* stands for the gates it reaches: src1 on VP1, the cascodes and the tail on
* the bias lines, and both headers on ENB_RF.

* supply and enable
vdd    vdd     0      {vdd}
ven    enin    0      dc 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
ren    enin    en     500

* device under test and its loads
xdut   en enb_rf vp1 vcas1 vcas2 vb2 vtail vdd 0 chivra_bias
cvp1   vp1     0      4p
cvcas1 vcas1   0      300f
cvcas2 vcas2   0      300f
cvb2   vb2     0      300f
cvtail vtail   0      300f
cenb   enb_rf  0      5p

.control
save v(vdd) v(en) v(enb_rf) v(vp1)
tran 0.1n 1.2u 0 0.5n
let half = 0.5 * v(vdd)[0]
meas tran t_en when v(en) = $&half rise = 1
meas tran t_release when v(enb_rf) = $&half fall = 1
let t_enb_rf_ns = (t_release - t_en) * 1e9
meas tran vp1_v find v(vp1) at = 1.15u
echo "t_enb_rf_ns = $&t_enb_rf_ns"
echo "vp1_v = $&vp1_v"
.endc
.end
