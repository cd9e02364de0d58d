Chivra start-up: EN edge, zero-current core, slow supply ramp
* ----------------------------------------------------------------------------
* startup.sp : bias and stage 1 start-up in three cases
* ----------------------------------------------------------------------------
* Three copies run side by side. xa wakes from its power-down operating point
* on an EN edge at 100 ns. xb has EN high with its core held at zero current
* (PMOS gate at VDD, NMOS gate at VSS) by initial conditions. xc has EN tied to
* a supply that ramps from 0 over 10 us. Currents are read at 13 to 14 us.
* Each output drives the 1 nF block into 50 ohm with 200 fF.
.include cells/chivra.spice

* case a: EN edge from power-down
vdda  vdda 0   {vdd}
vena  ena  0   dc 0 pulse(0 {vdd} 100n 1n 1n 20u 40u)
rena  ena  en_a 500
rsa   rfa  0   50
xa    rfa  outa en_a vdda 0 chivra
cba   outa loada 1n
rla   loada 0   50
cla   loada 0   200f

* case b: EN high, core held at zero current
vddb  vddb 0   {vdd}
renb  vddb en_b 500
rsb   rfb  0   50
xb    rfb  outb en_b vddb 0 chivra
cbb   outb loadb 1n
rlb   loadb 0   50
clb   loadb 0   200f
.ic v(xb.xbias.pgate)={vdd} v(xb.xbias.ngate)=0

* case c: supply ramped over 10 us with EN high
vddc  vddc 0   pwl(0 0 10u {vdd})
renc  vddc en_c 500
rsc   rfc  0   50
xc    rfc  outc en_c vddc 0 chivra
cbc   outc loadc 1n
rlc   loadc 0   50
clc   loadc 0   200f

.control
save @m.xa.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xb.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xc.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xa.xs1.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xb.xs1.xhdr.msky130_fd_pr__pfet_01v8[id] @m.xc.xs1.xhdr.msky130_fd_pr__pfet_01v8[id]
tran 5n 14u 0 20n
wrdata startup.dat @m.xa.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xb.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xc.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xa.xs1.xhdr.msky130_fd_pr__pfet_01v8[id]
+ @m.xb.xs1.xhdr.msky130_fd_pr__pfet_01v8[id] @m.xc.xs1.xhdr.msky130_fd_pr__pfet_01v8[id]
.endc
.end
