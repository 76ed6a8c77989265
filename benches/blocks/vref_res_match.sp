VREF that the core resistor network alone gives, ideal sources at A, B and C
* ----------------------------------------------------------------------------------------------
* vref_res_match.sp
* Core resistor ratios alone, VREF from ideal node voltages
* ----------------------------------------------------------------------------------------------

* Node voltages held by the loop and the pair
.param va    = 0.995
.param vb    = 0.995
.param dvsg  = 0.12

* r1t tied to B, the tapped section of R1 taken as a short
Xres  a b c b vref vss  vref_res
Vss   vss  0     0
Va    a    vss   {va}
Vb    b    vss   {vb}
Vc    c    vss   {vb - dvsg}

* Mirror copy of the B branch, I(R1) + I(R3b), into the R4 string
Fcopy vref vss  Vb  1

.control
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
