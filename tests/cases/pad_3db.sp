Resistive 3 dB T pad between 50 ohm ports, every resistor at 290 K
* ----------------------------------------------------------------------------
* pad_3db.sp : 3 dB pad for the noise figure extractor
* ----------------------------------------------------------------------------
.temp 16.85
vsrc  src  0    dc 0 ac 1
rsrc  src  in   50 noisy=0
rser1 in   mid  8.5499
rshnt mid  0    141.9262
rser2 mid  out  8.5499
rload out  0    50 noisy=0
.control
noise v(out) vsrc lin 53 2e8 1.5e9 1
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
set filetype=ascii
write noise_devices.raw
.endc
.end
