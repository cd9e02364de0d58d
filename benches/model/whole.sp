Chivra model reference: whole circuit S-parameters and noise at the corner
* ----------------------------------------------------------------------------
* whole.sp : whole circuit, the figure that the model is held to
* ----------------------------------------------------------------------------

* supplies and enable
vdd   vdd  0   {vdd}
ven   enin 0   {vdd}
ren   enin en  500

* device under test
xdut  rfin rfout en vdd 0 chivra

* ports: 50 ohm in, 1 nF block into 50 ohm with 200 fF out
vp1   rfin 0   dc 0 ac 1 portnum 1 z0 50
cblk  rfout out 1n
cload out  0   200f
vp2   out  0   dc 0 ac 1 portnum 2 z0 50

.control
op
let d1_dc = v(xdut.d1)
let d2_dc = v(xdut.d2)
echo "d1_dc = $&d1_dc"
echo "d2_dc = $&d2_dc"
sp dec 40 1e7 2e10
wrdata whole_sp.dat S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
