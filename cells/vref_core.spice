* ----------------------------------------------------------------------------------------------
* vref_core.spice  Drovane core, mirror, tap and start-up
* ----------------------------------------------------------------------------------------------
* Wires the leaf cells only.
* P1's source is ap, one half-step tap below A. R1 runs from B through the trim's tapped section
* (ptrim) to r1t and through its bulk in the array (vref_res) to C; the OTA holds A at the tap tp
* that ptrim[5:0] selects, so that VREF = R4 (dVSG / R(tp to C) + VSG / R3). The deck includes the
* trim's view: the macro benches its reduced view, the trim block bench the full cell.
.subckt vref_core vg a ap b tp vref ib rdy kick done p5 p4 p3 p2 p1 p0 vdd vss
Xpair   ap c vss       vref_pair
Xtap    a ap vss       halfstep
Xres    a b c r1t vref vss vref_res
Xtrim   b r1t p5 p4 p3 p2 p1 p0 tp vdd vss ptrim
Xmirror vg a b vref ib done vdd vss vref_mirror
Xsu     vg a b c st rdy kick vdd vss startup
.ends vref_core
