Drovane model: core resistors and the half-step tap against temperature
* ----------------------------------------------------------------------------------------------
* res.sp  Core resistors over temperature
* ----------------------------------------------------------------------------------------------
* The strings sit at the core's node voltages (va, vc, vr: parameters), because the kit's
* res_xhigh_po body moves with its voltage to the substrate.
* R1 from B to C: the trim's section (its reduced view, code 32 on static pins) and the bulk
Xres a b c r1t vref 0 vref_res
Xtr  b r1t vdd 0 0 0 0 0 tp vdd 0 ptrim
Vdd  vdd 0 1.8
Xtap a ap 0 halfstep
Va  a    0 {va}
Vap ap   0 {va - 0.5m}
Vb  b    0 {va}
Vc  c    0 {vc}
Vr  vref 0 {vr}
.control
dc temp 0 70 5
wrdata res.txt i(va) i(vap) i(vb) i(vc) i(vr)
.endc
.end
