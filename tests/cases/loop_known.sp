Transconductor loop with resistive feedback, broken at the resistor's gate end
* ----------------------------------------------------------------------------
* loop_known.sp : loop of known return ratio for the injection method
* ----------------------------------------------------------------------------
* gm 50 mS into 200 ohm || 0.5 pF, feedback 400 ohm onto 1 pF at the gate.
.param gm=50m rl=200 cl=0.5p rf=400 cx=1p
gm1    d1  0   g1 0 {gm}
rl     d1  0   {rl}
cl     d1  0   {cl}
rfb    d1  g1  {rf}
cx     g1  0   {cx}
iprobe d1  g1  dc 0 ac 0
ishunt 0   g1  dc 0 ac 0
.control
op
let vfb0 = v(g1) - v(d1)
set vfb0 = "$&vfb0"
alter ishunt dc = 1e-5
op
let rf_ohm = (v(g1) - v(d1) - $vfb0) / 1e-5
echo "rf_ohm = $&rf_ohm"
alter ishunt dc = 0
alter iprobe acmag = 1
ac dec 10 1e6 1e11
wrdata loop_v.dat v(g1) v(d1)
alter iprobe acmag = 0
alter ishunt acmag = 1
ac dec 10 1e6 1e11
wrdata loop_i.dat v(g1) v(d1)
.endc
.end
