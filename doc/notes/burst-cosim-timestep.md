# burst bench: time step with the controller under d_cosim

The first burst run with chivra_duty in Icarus stopped at 46.875 ns with "timestep too small" on the supply branch, at tt. The clock's falling edge sat half a 10 ps step off the step grid (pulse width 14.625 ns), and XSPICE had cut trtol from 7 to 1, so the step after that breakpoint could not be accepted. The same edge on an unconnected source stopped the run too, so the controller itself was not the cause. The clock's pulse width is now 14.62 ns, which keeps every edge on the grid, and the run completes at tt in 103 s.

The first adc_bridge had separate low and high thresholds, so each clock edge passed through the unknown state and Icarus counted 0-x-1 as two rising edges (lead and window came out halved). The bridge now has one threshold at VDD/2.
