Chivra stage 1 alone, input match from a 50 ohm port
* ----------------------------------------------------------------------------
* stage1.sp : stage 1 input impedance between its neighbours
* ----------------------------------------------------------------------------
* D1 drives stage 2's input capacitance. VCAS1 and VP1 are the bias block's
* levels at the corner ({vcas1}, {vp1}), VCAS1 through its 5 kohm and 2 pF filter.

* supply and bias
vdd    vdd      0        {vdd}
vvcas1 vcas1_in 0        {vcas1}
rvcas1 vcas1_in vcas1    5k
cvcas1 vcas1    0        2p
vvp1   vp1      0        {vp1}

* 50 ohm port
vsig   sig      0        dc 0 ac 1
rsrc   sig      rfin     50

* device under test and stage 2's input
xdut   rfin d1 vcas1 vp1 vdd 0 chivra_stage1
cload  d1       0        300f

.control
ac lin 1 1e9 1e9
let zin = 50 * v(rfin) / (1 - v(rfin))
let rin_1g_ohm = real(zin)
echo "rin_1g_ohm = $&rin_1g_ohm"
.endc
.end
