* ----------------------------------------------------------------------------------------------
* halfstep.spice  Drovane half-step tap in P1's branch
* ----------------------------------------------------------------------------------------------
* In COMPARE the OTA's in- moves from A to ap, I_P x R below it, which moves the search's decision
* point up. I_P = dVSG / R1 is PTAT like the trim step 2 Iu / gm1, and the tap is a fraction of R1
* in the same resistor, so the ratio holds over corners: 0.51 mV, 0.6 of the 0.82 mV step at tt.
* Without the tap the search decided 0.05 to 0.25 step below zero; with it the search's decisions
* split at 0.40, 0.63 and 0.68 step at tt, ss_cold and ff_hot (note "Search against the best
* code"). It lowers R1 in the core's equation by 0.4 %.
.subckt halfstep a ap vss
XRT a ap vss sky130_fd_pr__res_xhigh_po w=1.41 l=2.68
.ends halfstep
