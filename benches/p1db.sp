Chivra input 1 dB compression at 1 GHz, stepped tone
* ----------------------------------------------------------------------------
* p1db.sp : input P1dB by stepped 1 GHz tone levels
* ----------------------------------------------------------------------------
* Tone EMF amplitude steps every 20 ns after a 100 ns settling interval. Levels
* in available power: -30 -24 -21 -19 -17 -15 -13 -11 -9 -7 -5 dBm.
.include cells/chivra.spice

* supplies and enable
vdd   vdd  0   {vdd}
ven   enin 0   {vdd}
ren   enin en  500

* stepped tone through 50 ohm
vamp  amp  0   pwl(0 0.02 100n 0.02 100.001n 0.0399052 120n 0.0399052 120.001n 0.0563677
+                  140n 0.0563677 140.001n 0.0709627 160n 0.0709627 160.001n 0.0893367
+                  180n 0.0893367 180.001n 0.112468 200n 0.112468 200.001n 0.141589
+                  220n 0.141589 220.001n 0.17825 240n 0.17825 240.001n 0.224404
+                  260n 0.224404 260.001n 0.282508 280n 0.282508 280.001n 0.355656 320n 0.355656)
btone src  0   v = v(amp) * sin(6.283185307179586e9 * time)
rsrc  src  rfin 50

xdut  rfin rfout en vdd 0 chivra

* load: 1 nF block into 50 ohm with 200 fF
cblk  rfout out 1n
cload out  0   200f
rload out  0   50

.control
save v(out) v(amp) v(xdut.d1) v(xdut.d2) v(rfout)
tran 4p 320n 0 4p
wrdata p1db.dat v(amp) v(out) v(xdut.d1) v(xdut.d2) v(rfout)
.endc
.end
