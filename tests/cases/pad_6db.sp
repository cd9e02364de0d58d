Resistive 6 dB T pad between 50 ohm ports, every resistor at 290 K
* ----------------------------------------------------------------------------
* pad_6db.sp : 6 dB pad for the noise figure extractor
* ----------------------------------------------------------------------------
* K = 10^(6/20): series arms 50(K-1)/(K+1), shunt arm 100K/(K^2-1).
.temp 16.85
vsrc  src  0    dc 0 ac 1
rsrc  src  in   50 noisy=0
rser1 in   mid  16.6139
rshnt mid  0    66.9310
rser2 mid  out  16.6139
rload out  0    50 noisy=0
.control
noise v(out) vsrc lin 53 2e8 1.5e9 1
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
set filetype=ascii
write noise_devices.raw
.endc
.end
