Chivra stage 1 loop gain by double injection across RF, input open
* ----------------------------------------------------------------------------
* loop.sp : stage 1 feedback loop phase margin
* ----------------------------------------------------------------------------
* The loop is broken at RF's G1 end. A series voltage probe in RF is applied as
* its Norton equivalent, a current from D1 into G1, so that no probe element
* has to sit inside the cell. RF's resistance comes from a DC injection first.
* The input is left open (1 Gohm), where the loop gain is highest.
.include cells/chivra.spice

* supplies and enable
vdd   vdd  0   {vdd}
ven   enin 0   {vdd}
ren   enin en  500

xdut  rfin rfout en vdd 0 chivra
rin   rfin 0   1e9

* load: 1 nF block into 50 ohm with 200 fF
cblk  rfout out 1n
cload out  0   200f
rload out  0   50

* injection sources, off until used
iprobe xdut.d1 xdut.xs1.g1 dc 0 ac 0
ishunt 0       xdut.xs1.g1 dc 0 ac 0

.control
op
let vfb0 = v(xdut.xs1.g1) - v(xdut.d1)
set vfb0 = "$&vfb0"
alter ishunt dc = 1e-5
op
let rf_ohm = (v(xdut.xs1.g1) - v(xdut.d1) - $vfb0) / 1e-5
echo "rf_ohm = $&rf_ohm"
alter ishunt dc = 0

* voltage injection
alter iprobe acmag = 1
ac dec 40 1e6 1e11
wrdata loop_v.dat v(xdut.xs1.g1) v(xdut.d1)

* current injection
alter iprobe acmag = 0
alter ishunt acmag = 1
ac dec 40 1e6 1e11
wrdata loop_i.dat v(xdut.xs1.g1) v(xdut.d1)
.endc
.end
