vref_pair_match: dVSG of the core pair at its operating current
* ------------------------------------------------------------------------------------------------
* vref_pair_match.sp
* Core pair offset at the operating current
* ------------------------------------------------------------------------------------------------

* Branch currents at tt, 27 C
Ia    0  a  0.12u
Ic    0  c  0.12u
Xpair a  c  0  vref_pair

.control
op
let dvsg = (v(a) - v(c)) * 1000
echo "dvsg_mv = $&dvsg"
.endc
.end
