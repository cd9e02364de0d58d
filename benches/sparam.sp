Chivra S-parameters, two 50 ohm ports, EN high
* ----------------------------------------------------------------------------
* sparam.sp : S-parameters, Rollett K and Delta, input match
* ----------------------------------------------------------------------------
.include cells/chivra.spice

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
let i_total_ma = -i(vdd)*1000
echo "i_total_ma = $&i_total_ma"
* band in 25 MHz steps, both ends on the grid; stability over the wide sweep
sp lin 57 1e8 1.5e9
wrdata band.dat S_1_1 S_1_2 S_2_1 S_2_2
sp dec 40 1e7 2e10
wrdata sparam.dat S_1_1 S_1_2 S_2_1 S_2_2
* the decade sweep stops short of 20 GHz, so the top end is swept on its own
sp lin 3 1.99e10 2e10
wrdata sparam_top.dat S_1_1 S_1_2 S_2_1 S_2_2

* stage 2 and follower response from D1, for the D2 pole
alter vp2 acmag = 0
ac dec 40 1e7 2e10
wrdata interstage.dat v(xdut.d1) v(xdut.d2) v(out)
.endc
.end
