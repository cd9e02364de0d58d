Chivra noise figure from .noise, noiseless source
* ----------------------------------------------------------------------------
* noise.sp : noise figure, 0.2 to 1.5 GHz
* ----------------------------------------------------------------------------
.include cells/chivra.spice

* supplies and enable
vdd   vdd  0   {vdd}
ven   enin 0   {vdd}
ren   enin en  500

* noiseless source: its 4kT0Rs is added by the extractor, because a resistor's
* instance temperature does not give 290 K here
vsrc  src  0   dc 0 ac 1
rsrc  src  rfin 50 noisy=0

xdut  rfin rfout en vdd 0 chivra

* load: 1 nF block into a noiseless 50 ohm with 200 fF
cblk  rfout out 1n
cload out  0   200f
rload out  0   50 noisy=0

.control
op
* band in 25 MHz steps, both ends on the grid
noise v(out) vsrc lin 53 2e8 1.5e9 1
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
set filetype=ascii
write noise_devices.raw
.endc
.end
