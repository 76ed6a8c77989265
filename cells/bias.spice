* ----------------------------------------------------------------------------------------------
* bias.spice  NMOS bias of the Drovane OTA
* ----------------------------------------------------------------------------------------------
* nb is the diode on ib, the MPb copy of the core current: 0.14 uA at tt, 0.12 at ss_cold and
* 0.16 at ff_hot (psrr bench's operating point). The OTA's NMOS sources are ratios of it at
* L = 4 um (tail two halves of 2.15/4, second-stage load 22/4, trim reference three halves in
* series), in weak to moderate inversion, so they need only 0.1 to 0.15 V.
.subckt bias nb vss
XMD nb nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends bias
