* ---------------------------------------------------------------------------------------------
* ota_inpair.spice: NMOS input pair of the OTA
* ---------------------------------------------------------------------------------------------
* in+ (from B, from A in COMPARE) drives XMP, whose drain dp is the first-stage output side (nO).
* A higher in+ pulls nO down, so the PMOS second stage and the OTA output rise (DR1 sign chain).
* in- (from A) drives XMM, whose drain dm is on the load's diode side (nL).
* Each device is drawn as two 3/7 um halves on the diagonals of a cross-coupled quad, inside a
* ring of dummies. Junction areas and perimeters are those of the two halves.
.subckt ota_inpair inp inm dp dm ns vss

* Pair
* 42 um2 each for an offset sigma of about 0.78 mV. Weak inversion at 41 nA a side (gm/Id 24.7
* /V at tt), so the trim step tracks n UT. At a common mode of 1.0 V the tail sits at 0.40, 0.43
* and 0.48 V at ss_cold, tt and ff_hot. The tail device should stay in saturation down to a common
* mode of about 0.65 V at ff_hot, an estimate from VGS that was not simulated.
XMP  dp  inp  ns  vss  sky130_fd_pr__nfet_01v8  w=6  l=7  ad=1.74  as=1.74  pd=13.16  ps=13.16
XMM  dm  inm  ns  vss  sky130_fd_pr__nfet_01v8  w=6  l=7  ad=1.74  as=1.74  pd=13.16  ps=13.16

.ends ota_inpair
