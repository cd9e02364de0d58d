Chivra stage 2 alone, gain from D1 to D2 at 1 GHz
* ----------------------------------------------------------------------------
* stage2.sp : stage 2 block gain between its neighbours
* ----------------------------------------------------------------------------
* D1 is fed through stage 1's load resistance and D2 drives the follower's
* input capacitance. VB2 is the bias block's level at the corner ({vb2}).

* supply and bias
vdd    vdd     0       {vdd}
vvb2   vb2_in  0       {vb2}
rvb2   vb2_in  vb2     1k
rvcas2 vdd     vcas2   1k

* stage 1 output
vsig   sig     0       dc 0.8 ac 1
rsrc   sig     d1      115

* device under test and the follower's input
xdut   d1 d2 vb2 vcas2 vdd 0 chivra_stage2
cload  d2      0       250f

.control
ac lin 1 1e9 1e9
let gain_1g_db = db(v(d2)/v(d1))
echo "gain_1g_db = $&gain_1g_db"
.endc
.end
