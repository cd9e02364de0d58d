Chivra input 1 dB compression at 1 GHz, stepped tone
* ----------------------------------------------------------------------------
* p1db.sp : input P1dB by stepped 1 GHz tone levels
* ----------------------------------------------------------------------------
* The first level is small-signal and is held to the AC gain by the reader. The
* tone EMF steps every 20 ns after it, in 0.5 dB steps from -21 to -17 dBm.
* Levels in available power: -40 -30 -24 -22 -21 -20.5 -20 -19.5 -19 -18.5 -18
* -17.5 -17 -15 -13 -11 -9 -7 -5 dBm.
.include cells/chivra.spice

* supplies and enable
vdd   vdd  0   {vdd}
ven   enin 0   {vdd}
ren   enin en  500

* stepped tone through 50 ohm, and a unit AC source for the small-signal gain
vamp  amp  0   pwl(0 0.0063246 100n 0.0063246 100.001n 0.02 120n 0.02 120.001n 0.0399052
+                 140n 0.0399052 140.001n 0.0502377 160n 0.0502377 160.001n 0.0563677
+                 180n 0.0563677 180.001n 0.0597077 200n 0.0597077 200.001n 0.0632456
+                 220n 0.0632456 220.001n 0.0669931 240n 0.0669931 240.001n 0.0709627
+                 260n 0.0709627 260.001n 0.0751675 280n 0.0751675 280.001n 0.0796214
+                 300n 0.0796214 300.001n 0.0843393 320n 0.0843393 320.001n 0.0893367
+                 340n 0.0893367 340.001n 0.1124683 360n 0.1124683 360.001n 0.1415892
+                 380n 0.1415892 380.001n 0.1782502 400n 0.1782502 400.001n 0.2244037
+                 420n 0.2244037 420.001n 0.2825075 440n 0.2825075 440.001n 0.3556559
+                 460n 0.3556559)
btone src  0   v = v(amp) * sin(6.283185307179586e9 * time)
vac   srcac src  dc 0 ac 1
rsrc  srcac rfin 50

xdut  rfin rfout en vdd 0 chivra

* load: 1 nF block into 50 ohm with 200 fF
cblk  rfout out 1n
cload out  0   200f
rload out  0   50

.control
save v(out) v(amp) v(xdut.d1) v(xdut.d2) v(rfout)
ac lin 1 1e9 1e9
wrdata p1db_ac.dat v(out)
tran 4p 460n 0 4p
wrdata p1db.dat v(amp) v(out) v(xdut.d1) v(xdut.d2) v(rfout)
.endc
.end
