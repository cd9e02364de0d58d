Chivra core with its supply network: power, gain and match
* ----------------------------------------------------------------------------
* core.sp : whole core extracted with resistance, power and S-parameters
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
* operating point with every node, for the supply drops
op
let vsupply = v(vdd)
let i_total_ma = -i(vdd) * 1000
echo "vsupply = $&vsupply"
echo "i_total_ma = $&i_total_ma"
set filetype=ascii
write core_op.raw

* band in 25 MHz steps, both ends on the grid
sp lin 57 1e8 1.5e9
wrdata band.dat S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
