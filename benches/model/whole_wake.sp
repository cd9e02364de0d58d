Chivra model reference: whole circuit supply current through a wake-up
* ----------------------------------------------------------------------------
* whole_wake.sp : whole circuit supply current from power-down, the energy
* per wake that the model is held to
* ----------------------------------------------------------------------------
* No tone: the supply current alone is read, so the circuit alone sets the
* time step, up to 200 ps.

* supply on an ammeter, and enable edge, 1 ns rise through 500 ohm
vdd   vdd  0   {vdd}
vddm  vdd  vddc 0
ven   enin 0   dc 0 pulse(0 {vdd} {en_edge} 1n 1n 10u 20u)
ren   enin en  500

* device under test, 50 ohm source
rsrc  rfin 0   50
xdut  rfin rfout en vddc 0 chivra

* load: 1 nF block into 50 ohm with 200 fF
cblk  rfout out 1n
cload out  0   200f
rload out  0   50

.csparam t_stop = {t_stop}

.control
save i(vddm)
tran 40p $&t_stop 0 200p
wrdata whole_wake.dat i(vddm)
.endc
.end
