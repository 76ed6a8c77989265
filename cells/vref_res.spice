* ------------------------------------------------------------------------------------------------
* vref_res.spice
* Core resistors, res_xhigh_po strings of one unit
* ------------------------------------------------------------------------------------------------
* Unit w = 1.41 um, l = 67.7 um, about 100 kohm (body 1477 ohm/um x 67.6 um plus two heads of
* 68 ohm). Every ratio is a whole number of units, so the body TC that ngspice drops (design review
* DR6) cancels in VREF but for ln(I_P). The layout draws each string as separate units in common
* centroid; here each string is one device of the summed length, which has the same mismatch
* distribution (4.64 % / sqrt(w l) over the string) and simulates 13 times faster. LVS merges the
* drawn series units into these devices.
.subckt vref_res a b c r1t vref vss

* 9 units, the fixed part of R1 from the tapped section's end (r1t) to c, sigma 0.16 %
* TODO: I_P = dVSG / R1 = 0.12 uA at 27 C, R1 being this part and the tapped section
XR1   r1t   c    vss  sky130_fd_pr__res_xhigh_po  w=1.41  l=609.3

* 58 units each, R3 / R1 = 6.1 for the least box TC of the ideal-loop sweep (5.8 to 6.3)
XR3a  a     vss  vss  sky130_fd_pr__res_xhigh_po  w=1.41  l=3926.6
XR3b  b     vss  vss  sky130_fd_pr__res_xhigh_po  w=1.41  l=3926.6

* 20 units, VREF = R4 (dVSG / R1 + VSG / R3). TODO: VREF = 0.593 V at tt, 27 C
XR4   vref  vss  vss  sky130_fd_pr__res_xhigh_po  w=1.41  l=1354

.ends vref_res
