Chivra start-up: EN edge, zero-current core, slow supply ramp
* ----------------------------------------------------------------------------
* startup.sp : bias and stage 1 start-up in three cases
* ----------------------------------------------------------------------------
* Three copies run side by side. xa wakes from its power-down operating point
* on an EN edge at 100 ns. xb has EN high with its core and its VP1 loop held
* at zero current (pmos gates at VDD, nmos gates at VSS) by initial conditions.
* xc has EN tied to a supply that ramps from 0 over 10 us. Currents are read
* at 13 to 14 us.
* Each copy wires the four blocks as the top does, with stage 1 on its own
* supply source, and drives the 1 nF block into 50 ohm with 200 fF.
.include cells/chivra.spice

* case a: EN edge from power-down
vdda  vdda 0   {vdd}
vena  ena  0   dc 0 pulse(0 {vdd} 100n 1n 1n 20u 40u)
rena  ena  en_a 500
vs1a  vdda s1_a 0
rsa   rfa  0   50
xs1a  rfa d1a vcas1a vp1a s1_a 0                chivra_stage1
xs2a  d1a d2a vb2a vcas2a vdda 0                 chivra_stage2
xbufa d2a outa vtaila enba vdda 0                chivra_buffer
xbiasa en_a enba vp1a vcas1a vcas2a vb2a vtaila vdda 0 chivra_bias
cba   outa loada 1n
rla   loada 0   50
cla   loada 0   200f

* case b: EN high, core held at zero current
vddb  vddb 0   {vdd}
renb  vddb en_b 500
vs1b  vddb s1_b 0
rsb   rfb  0   50
xs1b  rfb d1b vcas1b vp1b s1_b 0                chivra_stage1
xs2b  d1b d2b vb2b vcas2b vddb 0                 chivra_stage2
xbufb d2b outb vtailb enbb vddb 0                chivra_buffer
xbiasb en_b enbb vp1b vcas1b vcas2b vb2b vtailb vddb 0 chivra_bias
cbb   outb loadb 1n
rlb   loadb 0   50
clb   loadb 0   200f
.ic v(xbiasb.pgate)={vdd} v(xbiasb.ngate)=0 v(xbiasb.vp1_loop)={vdd} v(xbiasb.vp1_gate)=0

* case c: supply ramped over 10 us with EN high
vddc  vddc 0   pwl(0 0 10u {vdd})
renc  vddc en_c 500
vs1c  vddc s1_c 0
rsc   rfc  0   50
xs1c  rfc d1c vcas1c vp1c s1_c 0                chivra_stage1
xs2c  d1c d2c vb2c vcas2c vddc 0                 chivra_stage2
xbufc d2c outc vtailc enbc vddc 0                chivra_buffer
xbiasc en_c enbc vp1c vcas1c vcas2c vb2c vtailc vddc 0 chivra_bias
cbc   outc loadc 1n
rlc   loadc 0   50
clc   loadc 0   200f

* copy of the core resistor XRC, to read the reference current from its drop
vrs   rs_top 0 1
xrs   rs_top 0 0 sky130_fd_pr__res_high_po w=1 l=7.1

.control
save v(vdda) v(vddb) v(vddc) v(xbiasa.core_source) v(xbiasb.core_source) v(xbiasc.core_source)
+ i(vs1a) i(vs1b) i(vs1c) i(vrs)
tran 5n 14u 0 20n
let rc = 1 / abs(i(vrs))
let iref_a = (v(vdda) - v(xbiasa.core_source)) / rc
let iref_b = (v(vddb) - v(xbiasb.core_source)) / rc
let iref_c = (v(vddc) - v(xbiasc.core_source)) / rc
wrdata startup.dat iref_a iref_b iref_c i(vs1a) i(vs1b) i(vs1c)
.endc
.end
