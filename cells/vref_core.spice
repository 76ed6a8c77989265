* ----------------------------------------------------------------------------------------------
* vref_core.spice  Drovane core, mirror, tap and start-up
* ----------------------------------------------------------------------------------------------
* Wires the leaf cells only. VREF = R4 (dVSG / R1 + VSG / R3), with A held equal to B by the OTA.
* P1's source is ap, one half-step tap below A.
.subckt vref_core vg a ap b vref ib rdy kick done vdd vss
Xpair   ap c vss       vref_pair
Xtap    a ap vss       halfstep
Xres    a b c vref vss vref_res
Xmirror vg a b vref ib done vdd vss vref_mirror
Xsu     vg a b c st rdy kick vdd vss startup
.ends vref_core
