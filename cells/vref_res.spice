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

* 9 units, R1's bulk from r1t (the end of the trim's offset piece) to C, sigma 0.16 %. With the
* offset piece and the tapped section R(tp to C) is 957 kohm at code 32, and I_P = dVSG / R(tp
* to C) = 0.125 uA at tt, 27 C
XR1   r1t   c    vss  sky130_fd_pr__res_xhigh_po  w=1.41  l=609.3

* 58 units each, R3 / R(tp to C) = 6.06 at code 32: box TC 73.8, 97.5 and 82.4 ppm/C at tt,
* ss_cold and ff_hot (tc bench); one unit more or less moves the slow or the fast corner over
* 100 ppm/C by the model
XR3a  a     vss  vss  sky130_fd_pr__res_xhigh_po  w=1.41  l=3926.6
XR3b  b     vss  vss  sky130_fd_pr__res_xhigh_po  w=1.41  l=3926.6

* 20 units, VREF = R4 x 0.300 uA = 0.600 V at tt, 27 C, code 32
XR4   vref  vss  vss  sky130_fd_pr__res_xhigh_po  w=1.41  l=1354

.ends vref_res
