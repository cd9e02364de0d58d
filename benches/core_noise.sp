Chivra core with its supply network: noise figure from .noise
* ----------------------------------------------------------------------------
* core_noise.sp : whole core extracted with resistance, noise figure
* ----------------------------------------------------------------------------

* supply and enable
vdd   vdd  0   {vdd}
ven   enin 0   {vdd}
ren   enin en  500

* noiseless source, as in the leaves' noise bench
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
noise v(out) vsrc lin 53 2e8 1.5e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
