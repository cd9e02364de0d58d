# chivra_bias: VP1 release and the wake time

With the first VP1 branch the wake took 611 ns at ss_cold against 500 ns. Two things were slow. The loop started from a 2 uA trickle into a 4 pF decap on vp1_loop and had not settled when ENB_RF fell, and at release src1's gate (about 4 pF at VDD) had to be discharged through the filter by the loop's own 20 to 33 uA, while the pass switch XMQP stayed off until vp1_loop fell below VDD minus its threshold. When src1's gate charge pulled vp1_loop up, XMQB's current fell, XMQ1's gate fell with it and XMQ4 sank less, so the loop nearly collapsed before it recovered.

The fix keeps the pull-up and the pass switch. XMQA and XMQ4 now carry twice XMQB's current, the decap moved from vp1_loop to vp1_gate (1 pF to VSS), so XMQ4's current holds while the gate charge flows in, and the trickle from the core is 9 uA. The loop settles inside the enable delay, VP1 settles 80 to 100 ns after ENB_RF falls, and the wake is 230 ns at tt and 287 ns at ss_cold on the schematic. The branch now draws about 113 uA at tt, of which 66 uA is the loop's extra leg.
