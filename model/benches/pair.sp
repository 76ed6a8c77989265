Drovane model: VSG of the core pair against current and temperature
* ----------------------------------------------------------------------------------------------
* pair.sp  VSG of P1 and P2 over current and temperature
* ----------------------------------------------------------------------------------------------
* One vref_pair per current, both sides fed alike, about the core's current i0 (a parameter
* the model sets from R1). Below about 0.5 i0 the kit's pfet shows a kink near 10 C, so the grid
* stays on the currents that the core reaches over 0 to 70 C.
X1 a1 c1 0 vref_pair
X2 a2 c2 0 vref_pair
X3 a3 c3 0 vref_pair
X4 a4 c4 0 vref_pair
X5 a5 c5 0 vref_pair
X6 a6 c6 0 vref_pair
X7 a7 c7 0 vref_pair
Ia1 0 a1 {0.70*i0}
Ic1 0 c1 {0.70*i0}
Ia2 0 a2 {0.80*i0}
Ic2 0 c2 {0.80*i0}
Ia3 0 a3 {0.90*i0}
Ic3 0 c3 {0.90*i0}
Ia4 0 a4 {1.00*i0}
Ic4 0 c4 {1.00*i0}
Ia5 0 a5 {1.12*i0}
Ic5 0 c5 {1.12*i0}
Ia6 0 a6 {1.25*i0}
Ic6 0 c6 {1.25*i0}
Ia7 0 a7 {1.40*i0}
Ic7 0 c7 {1.40*i0}
.control
dc temp 0 70 5
wrdata pair.txt v(a1) v(c1) v(a2) v(c2) v(a3) v(c3) v(a4) v(c4) v(a5) v(c5) v(a6) v(c6) v(a7) v(c7)
.endc
.end
