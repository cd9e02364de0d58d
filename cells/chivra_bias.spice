* ----------------------------------------------------------------------------
* chivra_bias.spice : constant-gm bias, delayed enable and power-down
* ----------------------------------------------------------------------------
.subckt chivra_bias EN ENB_RF VP1 VCAS1 VCAS2 VB2 VTAIL VDD VSS

* ----------------------------------------------------------------------------
* enable buffer
* ----------------------------------------------------------------------------
* EN input inverter
XMENP   en_bar     EN           VDD          VDD  sky130_fd_pr__pfet_01v8     W=2      L=0.15  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMENN   en_bar     EN           VSS          VSS  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* long pfet, it is off in power-down and L 0.15 leaks 37 nA/um at ff_hot
XMEIP   en_buf     en_bar       VDD          VDD  sky130_fd_pr__pfet_01v8     W=4      L=0.35  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMEIN   en_buf     en_bar       VSS          VSS  sky130_fd_pr__nfet_01v8     W=2      L=0.15  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* constant-gm core
* ----------------------------------------------------------------------------
* pmos pair, K = 4: 2.9 uA/um, gm/ID 9, V_SG 1.17 V (tt table, L 0.5)
XMP1    pgate      pgate        VDD          VDD  sky130_fd_pr__pfet_01v8     W=12     L=0.5   nf=2  ad=1.74 as=3.48 pd=12.58 ps=25.16
XMP2    ngate      pgate        core_source  VDD  sky130_fd_pr__pfet_01v8     W=48     L=0.5   nf=8  ad=6.96 as=8.7 pd=50.32 ps=62.9
* about 3 kohm, sets I_ref near 35 uA at tt
XRC     VDD        core_source  VSS               sky130_fd_pr__res_high_po   w=1      l=7.1
* nmos mirror: 3.5 uA/um, gm/ID 11.4, V_GS 0.74 V (tt table, L 1)
XMN1    ngate      ngate        VSS          VSS  sky130_fd_pr__nfet_01v8     W=10     L=1     nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2    pgate      ngate        VSS          VSS  sky130_fd_pr__nfet_01v8     W=10     L=1     nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16
* power-down: pmos gate to VDD, nmos gate to VSS
XMPGU   pgate      en_buf       VDD          VDD  sky130_fd_pr__pfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBD   ngate      en_bar       VSS          VSS  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------------
* The sense node is pulled low by XMSA while pgate sits at VDD (no core current) and is
* pulled high by the XMSP copy once the core runs. XMSA is a ratioed load, not a switched
* one, because a switched load let sense float high during a slow VDD ramp at ss_cold and
* the core never started. It draws 0.1 uA at tt and 0.8 uA at ff_hot once started.
XMSP    sense      pgate        VDD          VDD  sky130_fd_pr__pfet_01v8     W=2      L=0.5   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA    sense      pgate        VSS          VSS  sky130_fd_pr__nfet_01v8     W=0.42   L=8     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick = NOR(sense, en_bar)
XMSKP1  kick_mid   sense        VDD          VDD  sky130_fd_pr__pfet_01v8     W=1      L=0.35  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSKP2  kick       en_bar       kick_mid     VDD  sky130_fd_pr__pfet_01v8     W=1      L=0.35  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSKN1  kick       sense        VSS          VSS  sky130_fd_pr__nfet_01v8     W=0.42   L=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSKN2  kick       en_bar       VSS          VSS  sky130_fd_pr__nfet_01v8     W=0.42   L=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* injector pulls the pmos gate down until the core carries current
XMSI    pgate      kick         VSS          VSS  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* V_GS/R reference
* ----------------------------------------------------------------------------
* The loop holds vr_gate at V_GS of XMV1 and sources V_GS/R through XRV. Its current falls
* with temperature while the core current rises, and the branches mix the two.
* XMV1 bias, half of I_ref
XMVB    vr_drain   pgate        VDD          VDD  sky130_fd_pr__pfet_01v8     W=6      L=0.5   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
* 35 uA/um, gm/ID 8.5, V_GS 0.86 V (tt table, L 0.15)
XMV1    vr_drain   vr_gate      VSS          VSS  sky130_fd_pr__nfet_01v8     W=0.5    L=0.15  nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XMV3    vr_mirror  vr_drain     VSS          VSS  sky130_fd_pr__nfet_01v8     W=2      L=0.5   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 uA at 2.55 uA/um, gm/ID 9.6 (tt table, L 0.5)
XMPV    vr_mirror  vr_mirror    VDD          VDD  sky130_fd_pr__pfet_01v8     W=4      L=0.5   nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVR    vr_gate    vr_mirror    VDD          VDD  sky130_fd_pr__pfet_01v8     W=4      L=0.5   nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 90 kohm
XRV     vr_gate    VSS          VSS               sky130_fd_pr__res_high_po   w=0.35   l=92.5
* Miller compensation with a nulling resistor, 0.5 pF and about 8 kohm. Without it the
* three-node loop rings at tt and oscillates at ff corners.
XCM     vr_drain   vr_zero                        sky130_fd_pr__cap_mim_m3_1  w=15.8   l=15.8
XRZ     vr_zero    vr_gate      VSS               sky130_fd_pr__res_high_po   w=0.35   l=8
* power-down
XMVDD   vr_drain   en_bar       VSS          VSS  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPVU   vr_mirror  en_buf       VDD          VDD  sky130_fd_pr__pfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* bias branches
* ----------------------------------------------------------------------------
* Each branch takes 6% of its current from the core and 94% from the V_GS/R reference,
* which holds the stage 2 and tail currents within -7% and +11% of tt over the corners.
* Copies run at the densities of XMP1 and XMPV (tt table, L 0.5).

* VB2: 50 uA into a cascoded replica of M3 (1/60) so that its V_DS matches the stage
XMB2C   VB2        pgate        VDD          VDD  sky130_fd_pr__pfet_01v8     W=1.13   L=0.5   nf=1  ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMB2V   VB2        vr_mirror    VDD          VDD  sky130_fd_pr__pfet_01v8     W=20.28  L=0.5   nf=4  ad=2.94 as=4.41 pd=21.44 ps=32.16
* replica of M4, W 80/60
XM4R    VB2        VCAS2        m3_drain     VSS  sky130_fd_pr__nfet_01v8     W=1.33   L=0.15  nf=1  ad=0.3857 as=0.3857 pd=3.24 ps=3.24
* replica of M3, W 240/60, 12.5 uA/um at L 0.18 (tt table)
XM3R    m3_drain   VB2          m3_source    VSS  sky130_fd_pr__nfet_01v8     W=4      L=0.18  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
* 60 x R_S3 with the same head-to-body ratio, 2.1 kohm
XRS3R   m3_source  VSS          VSS               sky130_fd_pr__res_high_po   w=0.667  l=2.92
XMB2D   VB2        en_bar       VSS          VSS  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 pF decap, bottom plate on VSS
XCB2    VB2        VSS                            sky130_fd_pr__cap_mim_m3_1  w=31.6   l=31.6

* VTAIL: 50 uA into a replica of M6 and R_S6 (1/100), for a 5 mA tail
XMTC    vtail_rep  pgate        VDD          VDD  sky130_fd_pr__pfet_01v8     W=1.13   L=0.5   nf=1  ad=0.3277 as=0.3277 pd=2.84 ps=2.84
XMTV    vtail_rep  vr_mirror    VDD          VDD  sky130_fd_pr__pfet_01v8     W=20.28  L=0.5   nf=4  ad=2.94 as=4.41 pd=21.44 ps=32.16
* replica of M6, W 600/100, 8.3 uA/um, gm/ID 11 (tt table, L 0.5)
XM6R    vtail_rep  vtail_rep    s6_replica   VSS  sky130_fd_pr__nfet_01v8     W=6      L=0.5   nf=1  ad=1.74 as=1.74 pd=12.58 ps=12.58
* 100 x R_S6, 2 kohm
XRS6R   s6_replica VSS          VSS               sky130_fd_pr__res_high_po   w=0.35   l=0.89
* 5 kohm into the decap and M6's gate, a 9 MHz pole on the replica's noise
XRTF    vtail_rep  VTAIL        VSS               sky130_fd_pr__res_high_po   w=1      l=13.2
* VTAIL is held low until ENB_RF falls, so that the tail cannot discharge the output
* block while the follower header is still off.
XMTD    VTAIL      ENB_RF       VSS          VSS  sky130_fd_pr__nfet_01v8     W=2      L=0.15  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 pF decap, bottom plate on VSS
XCT     VTAIL      VSS                            sky130_fd_pr__cap_mim_m3_1  w=31.6   l=31.6

* VP1: stage 1 current from a constant-gm loop on replicas of M1, so that gm1 R_L1
* holds over corners. XMQB and its 160x copy src1 run at the same V_SD because
* XRQL (160 x R_L1, 21.6 kohm) lifts XMQB's drain to the VDD1 of stage 1. XMQA and XMQ4 carry
* twice XMQB's current, so that at release XMQ4 can sink src1's gate charge in
* about 60 ns while XCQ holds its gate.
XMQA    vp1_loop   vp1_loop     VDD          VDD  sky130_fd_pr__pfet_01v8     W=20     L=0.25  nf=2  ad=2.9 as=5.8 pd=20.58 ps=41.16
XMQB    vp1_left   vp1_loop     VDD          VDD  sky130_fd_pr__pfet_01v8     W=10     L=0.25  nf=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
XRQL    vp1_left   vp1_gate     VSS               sky130_fd_pr__res_high_po   w=0.9    l=58.6
* replica of M1, W 800/160
XMQ1    vp1_gate   vp1_gate     VSS          VSS  sky130_fd_pr__nfet_01v8     W=5      L=0.15  nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
* K = 16 with R_B: gm of XMQ1 times R_B is set by K. K = 4 let gm1 R_L1 fall 22%
* at ss_cold, where the pair leaves weak inversion.
XMQ4    vp1_loop   vp1_gate     vp1_source   VSS  sky130_fd_pr__nfet_01v8     W=160    L=0.15  nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XRQB    vp1_source VSS          VSS               sky130_fd_pr__res_high_po   w=1      l=3.75
* start-up trickle from the core, about 9 uA, so the loop settles inside the enable delay
XMQS    vp1_gate   pgate        VDD          VDD  sky130_fd_pr__pfet_01v8     W=3      L=0.5   nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58
* power-down
XMQU    vp1_loop   en_buf       VDD          VDD  sky130_fd_pr__pfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQD    vp1_gate   en_bar       VSS          VSS  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 pF decap, bottom plate on VSS
XCQ     vp1_gate   VSS                            sky130_fd_pr__cap_mim_m3_1  w=22.4   l=22.4

* VP1 filter: 5 kohm into src1's gate (about 4 pF), an 8 MHz pole on the branch noise.
* The pull-up holds src1 off until ENB_RF falls, and the pass switch keeps the pull-up
* from loading the loop meanwhile.
XRQF    vp1_loop   vp1_filter   VSS               sky130_fd_pr__res_high_po   w=1      l=14.1
XMQP    vp1_filter ready        VP1          VSS  sky130_fd_pr__nfet_01v8     W=2      L=0.15  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQH    VP1        ready        VDD          VDD  sky130_fd_pr__pfet_01v8     W=4      L=0.15  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCAS1: V_GS of an M2 replica on 13.6 kohm, so V_DS1 is near V_DSsat1 + 0.15 V
XMC1C   vcas1_rep  pgate        VDD          VDD  sky130_fd_pr__pfet_01v8     W=0.485  L=0.5   nf=1  ad=0.1407 as=0.1407 pd=1.55 ps=1.55
XMC1V   vcas1_rep  vr_mirror    VDD          VDD  sky130_fd_pr__pfet_01v8     W=8.76   L=0.5   nf=2  ad=1.27 as=2.54 pd=9.34 ps=18.68
* replica of M2, W 240/200 at 24 uA, 20 uA/um, gm/ID 10.4 (tt table, L 0.15)
XM2R    vcas1_rep  vcas1_rep    m2_source    VSS  sky130_fd_pr__nfet_01v8     W=1.2    L=0.15  nf=1  ad=0.348 as=0.348 pd=2.98 ps=2.98
* 5 kohm into the decap, a 16 MHz pole on the branch noise
XRCF    vcas1_rep  VCAS1        VSS               sky130_fd_pr__res_high_po   w=1      l=13.2
XRX1    m2_source  VSS          VSS               sky130_fd_pr__res_high_po   w=1      l=40.6
XMC1D   VCAS1      en_bar       VSS          VSS  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 pF decap, bottom plate on VSS
XCC1    VCAS1      VSS                            sky130_fd_pr__cap_mim_m3_1  w=31.6   l=31.6

* VCAS2: switched to VDD. M3's drain must sit near 0.55 V for the -20 dBm swing,
* which leaves no room below the supply at 1.62 V.
XMC2U   VCAS2      en_bar       VDD          VDD  sky130_fd_pr__pfet_01v8     W=2      L=0.35  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2D   VCAS2      en_bar       VSS          VSS  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.25 pF decap, bottom plate on VSS. Kept small because VB2 waits for VCAS2.
XCC2    VCAS2      VSS                            sky130_fd_pr__cap_mim_m3_1  w=11.2   l=11.2

* ----------------------------------------------------------------------------
* delayed enable
* ----------------------------------------------------------------------------
* RC of about 72 kohm and 1 pF into a Schmitt trigger, 150 ns at ss_cold
XMCH    rc_top     en_bar       VDD          VDD  sky130_fd_pr__pfet_01v8     W=1      L=0.35  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD     rc_top     delay        VSS               sky130_fd_pr__res_high_po   w=0.35   l=70.5
* 1 pF, bottom plate on VSS
XCD     delay      VSS                            sky130_fd_pr__cap_mim_m3_1  w=22.4   l=22.4
* EN low empties the capacitor in about 4 ns, so a 31 ns gap restarts the full delay
XMDIS   delay      en_bar       VSS          VSS  sky130_fd_pr__nfet_01v8     W=2      L=0.15  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58

* Schmitt trigger
XMS1    schmitt    delay        schmitt_p    VDD  sky130_fd_pr__pfet_01v8     W=1      L=0.35  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2    schmitt_p  delay        VDD          VDD  sky130_fd_pr__pfet_01v8     W=1      L=0.35  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3    schmitt_p  schmitt      VSS          VDD  sky130_fd_pr__pfet_01v8     W=1      L=0.35  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4    schmitt    delay        schmitt_n    VSS  sky130_fd_pr__nfet_01v8     W=0.5    L=0.15  nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS5    schmitt_n  delay        VSS          VSS  sky130_fd_pr__nfet_01v8     W=0.5    L=0.15  nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS6    schmitt_n  schmitt      VDD          VSS  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ready = NOR(schmitt, en_bar), so EN low raises ENB_RF at once
XMR1    ready_mid  schmitt      VDD          VDD  sky130_fd_pr__pfet_01v8     W=4      L=0.15  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2    ready      en_bar       ready_mid    VDD  sky130_fd_pr__pfet_01v8     W=4      L=0.15  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3    ready      schmitt      VSS          VSS  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4    ready      en_bar       VSS          VSS  sky130_fd_pr__nfet_01v8     W=1      L=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* header gate driver, 4.8 pF of header gates with edges near 2 ns
XMOP    ENB_RF     ready        VDD          VDD  sky130_fd_pr__pfet_01v8     W=48     L=0.15  nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
XMON    ENB_RF     ready        VSS          VSS  sky130_fd_pr__nfet_01v8     W=20     L=0.15  nf=8  ad=2.9 as=3.625 pd=22.32 ps=27.9

.ends chivra_bias
