Chivra listen burst at 50 MHz: EN from the duty-cycle controller, -40 dBm 1 GHz tone
* ----------------------------------------------------------------------------
* burst_50m.sp : whole circuit through one burst scheduled by chivra_duty at 50 MHz
* ----------------------------------------------------------------------------
* As benches/burst.sp, at the 50 MHz clock at which the controller is signed
* off. chivra_duty runs in Icarus through d_cosim with its clock set to 50 MHz,
* period 60, window 25 and lead 12 (benches/chivra_duty_burst.sv, built with
* the 50 MHz settings). The lead is raised to the least lead, 383.35 ns (the
* worst extracted wake-up, 348.5 ns, with 10% to spare), which is 20 cycles
* (400 ns) at 50 MHz. run rises at 45 ns,
* so lna_en is high from 60 to 960 ns and rx_valid from 460 to 960 ns (500 ns,
* as at 32 MHz). The tone gain is taken over the rx_valid window, and the output
* must fall away after EN drops; the next period would start at 1260 ns.
.include cells/chivra.spice

* supplies
vdd   vdd   0   {vdd}

* clock, reset and run with 1 ns edges. Every edge is kept on the 10 ps step
* grid, because a clock edge half a step off it stopped the transient with
* "timestep too small" once XSPICE had cut trtol to 1.
* The clock crosses VDD/2 on its rising edges at 0.5, 20.5, 40.5 ns and so on,
* so reset and run cross it at 25.5 and 45.5 ns, away from them.
vclk  clk   0   pulse(0 {vdd} 0 1n 1n 9n 20n)
vrst  rstn  0   pwl(0 0 25n 0 26n {vdd})
vrun  run   0   pwl(0 0 45n 0 46n {vdd})

* controller
abridge [clk rstn run] [clk_d rstn_d run_d] to_logic
* one threshold, so that no edge passes through an unknown state (Icarus would
* count 0-x-1 as two rising edges)
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
aduty   [clk_d rstn_d run_d] [lna_en_d rx_valid_d] duty
.model duty d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/chivra_duty_burst_50m.vvp"] delay=10p
aout    [lna_en_d rx_valid_d] [lna_en rx_valid] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

* EN through 500 ohm
ren   lna_en en  500

* -40 dBm available from 50 ohm
vsrc  src   0   sin(0 6.324555e-3 1e9)
rsrc  src   rfin 50

xdut  rfin rfout en vdd 0 chivra

* load: 1 nF block into 50 ohm with 200 fF
cblk  rfout out 1n
cload out   0   200f
rload out   0   50

.control
save v(out) v(en) v(src) v(rx_valid)
tran 10p 1.2u 0 10p
wrdata burst_50m.dat v(out) v(en) v(src) v(rx_valid)
.endc
.end
