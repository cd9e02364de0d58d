Chivra model reference: whole circuit noise figure at the corner
* ----------------------------------------------------------------------------
* whole_noise.sp : whole circuit noise, noiseless 50 ohm source
* ----------------------------------------------------------------------------

* supplies and enable
vdd   vdd  0   {vdd}
ven   enin 0   {vdd}
ren   enin en  500

* noiseless source and load: the extractor adds 4kT0Rs
vsrc  src  0   dc 0 ac 1
rsrc  src  rfin 50 noisy=0
xdut  rfin rfout en vdd 0 chivra
cblk  rfout out 1n
cload out  0   200f
rload out  0   50 noisy=0

.control
op
noise v(out) vsrc lin 1 1e9 1e9
setplot noise1
wrdata whole_noise.dat inoise_spectrum
.endc
.end
