Chivra core, S21 at 1 GHz between 50 ohm ports
* ----------------------------------------------------------------------------
* core.sp : whole extracted core, gain at 1 GHz
* ----------------------------------------------------------------------------

* supply and enable
vdd   vdd   0    {vdd}
ven   en_in 0    {vdd}
ren   en_in en   500

* device under test
xdut  rfin rfout en vdd 0 chivra

* ports: 50 ohm in, 1 nF block into 50 ohm with 200 fF out
vp1   rfin  0    dc 0 ac 1 portnum 1 z0 50
cblk  rfout out  1n
cload out   0    200f
vp2   out   0    dc 0 ac 1 portnum 2 z0 50

.control
sp lin 3 0.9e9 1.1e9
let s21_db = db(S_2_1)
let s21_1g_db = s21_db[1]
echo "s21_1g_db = $&s21_1g_db"
.endc
.end
