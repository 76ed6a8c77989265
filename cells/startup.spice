* ----------------------------------------------------------------------------------------------
* startup.spice  Drovane self-biased start-up
* ----------------------------------------------------------------------------------------------
* Releases on conduction of the core pair itself: a weak-inversion NMOS pair MD1/MD2 compares
* V(B) with V(C), whose difference is the drop across R1 and so exists only while P2 conducts.
* With the core off, or in the false state where the resistors carry the whole current, MD1 takes
* half the tail, the pull-ups win, st stays high and MN_st pulls vg down. The thresholds are
* ratios of copies of the core current, so they hold over corners:
*   release  I(MD1) > 4/5 of the tail, V(B) - V(C) > n UT ln 4, about 50 mV
*   re-arm   I(MD1) < 3/5 of the tail (rdy cuts the fourth pull-up), about 15 mV
* The dead-core pull-up's leak adds to the pull-ups: 5 nA at ff_hot, where the ratios of the
* measured currents put release near 80 mV and re-arm near 30 mV. In operation V(B) - V(C) =
* dVSG is 110 to 126 mV. After release it draws six units, 64 nA at tt (60 nA at ss_cold, 71 nA
* at ff_hot, psrr bench's operating point). At power-up Cst and the dead-core pull-up hold st
* high, and the kick holds the OTA's second stage off while MN_st pulls vg.
.subckt startup vg a b c st rdy kick vdd vss
* PMOS current units: W/L = 0.5 / 160 um (eight 20 um devices in series: the kit's models stop at
* L = 20.2 um), gate at vg, 10.6 nA at tt (10.0 at ss_cold, 11.9 at ff_hot), some 1/26 of the
* branch current. The length keeps the start-up's share of the supply current small.
XMU1a mu1_1 vg vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1b mu1_2 vg mu1_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1c mu1_3 vg mu1_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1d mu1_4 vg mu1_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1e mu1_5 vg mu1_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1f mu1_6 vg mu1_5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1g mu1_7 vg mu1_6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1h nd    vg mu1_7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NMOS diode and tail (5 units): 0.5 / 20 um each, weak inversion at about 11 nA (W = 0.42 um at L =
* 20 um stops ngspice at ss: a BSIM parameter check fails; note "pfet_01v8 and nfet_01v8 at W = 0.42
* um, L = 20 um stop ngspice at ss"). The tail's five units are one instance, mult = m = 5: the
* kit divides its Vth draw by sqrt(mult), as five separate draws would average.
XMNd  nd   nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNt  tail nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 mult=5 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Sense pair: 4/4 um, weak inversion at 20 to 40 nA; gates at B and C draw no current
XMD1  st   b tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2  vdd  c tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Pull-ups on st: three units always, a fourth one cut by rdy (hysteresis)
XMU2a mu2_1 vg vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2b mu2_2 vg mu2_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2c mu2_3 vg mu2_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2d mu2_4 vg mu2_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2e mu2_5 vg mu2_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2f mu2_6 vg mu2_5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2g mu2_7 vg mu2_6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2h st    vg mu2_7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3a mu3_1 vg vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3b mu3_2 vg mu3_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3c mu3_3 vg mu3_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3d mu3_4 vg mu3_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3e mu3_5 vg mu3_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3f mu3_6 vg mu3_5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3g mu3_7 vg mu3_6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3h st    vg mu3_7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4a mu4_1 vg vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4b mu4_2 vg mu4_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4c mu4_3 vg mu4_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4d mu4_4 vg mu4_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4e mu4_5 vg mu4_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4f mu4_6 vg mu4_5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4g mu4_7 vg mu4_6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4h st    vg mu4_7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5a mu5_1 vg vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5b mu5_2 vg mu5_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5c mu5_3 vg mu5_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5d mu5_4 vg mu5_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5e mu5_5 vg mu5_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5f mu5_6 vg mu5_5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5g mu5_7 vg mu5_6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5h u5b   vg mu5_7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMH   st  rdy u5b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Dead-core pull-up: 0.5/160 um (eight 20 um devices in series), gates at A and B, which the loop
* holds equal. All the other currents here are copies of the core current and vanish with it, so
* without this a core that collapsed with st low would stay dead (note "The start-up could lock in
* a dead core"). The stack alone, drain at 0.2 V, measured with the core dead (A = 0) 41, 77 and
* 119 nA at ss_cold, tt and ff_hot, with A at 0.53 V (the false state) 1.8, 12 and 34 nA, at the
* operating point 2 pA, 0.08 nA and 5 nA, under the detector's tail of 50 to 60 nA.
* Its 80 um2 of gate couple the supply into the node they sit on. Two of the eight gates are on B,
* whose impedance is some 3.5 times A's at 30 kHz, so that the ripple reaches the OTA's two inputs
* nearly equal. The least supply rejection over the band is then 31.4 and 33.7 dB at ss_cold and
* ff_hot, against 26.4 and 21.8 dB with all eight on A (psrr bench).
XMUA1 ua_1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUA2 ua_2 b ua_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUA3 ua_3 a ua_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUA4 ua_4 a ua_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUA5 ua_5 a ua_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUA6 ua_6 a ua_5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUA7 ua_7 a ua_6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUA8 st a ua_7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Power-up coupling of st to vdd: 10 x 10 um MIM, 0.2 pF, against a few fF to vss
XCst  st  vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* The pull on vg: 0.42/2 um, some 10 uA at full gate drive, enough for mirror gates alone, since
* the kick below holds the OTA's second stage off meanwhile
XMNst vg   st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The kick: while rdy is low, pull the OTA's first-stage output (kick = nO) to vdd, which turns its
* PMOS second stage off, so that the OTA's output does not hold vg up against MN_st. Without it the
* power-up OTA state (nO low, second stage on) fought MN_st through the cls switch for 100 us with
* 50 to 190 uA from the supply (note "The start-up fought the OTA for 100 us at power-up"). Off (rdy
* high): a pA-level leak into nO, against nA of first-stage current.
XMK   kick rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* rdy = not st: a slow inverter (L = 1 um) that sits at a rail once st has settled
XMIp  rdy  st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIn  rdy  st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire load, estimated: C joins the drawn resistors and pair to the sense pair
Cw_c c vss 10f
.ends startup
