* ----------------------------------------------------------------------------------------------
* ota_cal.spice  Drovane error amplifier with its trim and switches
* ----------------------------------------------------------------------------------------------
* Wires the leaf cells only. b drives in+ and a drives in- (design review DR1), and the output
* rises with V(in+) - V(in-). In COMPARE (cph = 1) in+ moves to a and in- to ap, the half-step
* tap below A, and the Miller branch floats. nO is a port so that the start-up can hold the
* second stage off while it pulls vg down.
.subckt ota_cal a ap b vg ib oout nO cls cph t5 t4 t3 t2 t1 t0 fast rdy vdd vss
Xbias ib vss bias
Xpair inp inm nO nL ns vss ota_inpair
Xota nL nO ns oout ccp ccn ib fast vdd vss ota
Xdac nL nO t5 t4 t3 t2 t1 t0 ib rdy vdd vss trimdac
Xsw a ap b inp inm oout vg nO nL ccp ccn cls cph vdd vss calsw
.ends ota_cal
