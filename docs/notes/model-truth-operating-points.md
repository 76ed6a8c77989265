# Model: the transistors' operating points were not tight enough to judge it

Seen: the model bench's first runs at tt put the model 0.78 mV from the transistors, with the
error jumping between neighbouring temperatures. The OTA's offset at mid-scale, read by a DC
temperature sweep, moved between -0.91 and -1.25 mV from one 5 C step to the next, and the
whole macro's VREF at 27 C differed by 0.1 mV between two operating points of the same deck. At
ss_cold one operating point at 0 C landed in the dead core (VREF near 0).

Cause: ngspice's default reltol of 1e-3 lets a node near 1 V stop some 0.1 to 1 mV from the
solution, which is the model's whole error budget. With reltol at 1e-6 the operating point at
0 C needed more than the default 100 iterations and fell back on gmin and source stepping, and a
DC sweep in temperature walked off the solution by 0.1 mV at every step. The start-up's
hysteresis gives the macro a second solution with rdy low, some 0.1 mV off in VREF, which an
operating point can find.

Fix: every model deck runs with reltol 1e-6, vntol 1e-9 and itl1 1000. The transistors' VREF is
one operating point a temperature, with rdy's node guess at the supply, and a point counts only
with the core conducting and rdy high. Where it misses, a 250 us power-up from rest (as in the tc
bench) stands in; over the records run's mismatch samples that happened at a few temperatures in
a few samples, and never in the nominal runs. The model then lies within 0.04 to 0.07 mV of the
transistors over 0 to 70 C at the three corners.
