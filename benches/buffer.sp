Chivra output buffer alone, gain from D2 to RFOUT at 1 GHz
* ----------------------------------------------------------------------------
* buffer.sp : follower block gain into the 50 ohm load
* ----------------------------------------------------------------------------
* D2 sits at stage 2's DC level, 0.3 V below the supply. VTAIL is the bias
* block's level at the corner ({vtail}) through its 5 kohm filter resistor.

* supply, tail bias and enable
vdd    vdd      0        {vdd}
vvtail vtail_in 0        {vtail}
rvtail vtail_in vtail    5k
venb   enb_rf   0        0

* stage 2 output
vsig   d2       0        dc {vdd - 0.3} ac 1

* device under test and the output load
xdut   d2 rfout vtail enb_rf vdd 0 chivra_buffer
cblk   rfout    out      1n
cload  out      0        200f
rload  out      0        50

.control
ac lin 1 1e9 1e9
let gain_1g_db = db(v(rfout)/v(d2))
echo "gain_1g_db = $&gain_1g_db"
.endc
.end
