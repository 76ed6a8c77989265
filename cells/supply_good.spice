* ----------------------------------------------------------------------------------------------
* supply_good.spice  Drovane supply detector for the calibration
* ----------------------------------------------------------------------------------------------
* pgood = 1 once vdd x 11/16 rises above V(A), the VSG of the core's P1: about 1.45 V at tt,
* 1.51 V at ss_cold and 1.34 V at ff_hot, so the trip tracks the headroom that the core and the
* OTA need. On only while en = 1 (the search); off, it draws no current and pgood = 0.
.subckt supply_good a nb en pgood vdd vss

* enable
XIPe enb  en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XINe enb  en   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* divider, 5 : 11 units of 0.5 Mohm, about 0.2 uA at 1.6 V, switched at its top: off, d sits at
* vss, so that XP carries nothing while out is held at vss
XSd  dt   enb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRt  dt   d    vss sky130_fd_pr__res_xhigh_po w=0.35 l=437.5
XRb  d    vss  vss sky130_fd_pr__res_xhigh_po w=0.35 l=962.5

* comparison of d with A
* 4/4 um pair in weak inversion at some 25 nA a side: sigma about 1.2 mV at d, 1.7 mV at vdd.
* The mirror's diode is on the d side and the output on the A side, so that the output is pulled
* up only by a current that the d side sets: while the mirror lacks headroom (vdd under about
* 1.35 V at ss_cold) or the core is not up, XM holds out low and pgood stays 0.
XP   dm   d    ns   vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM   out  a    ns   vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT   ns   nb   ts   vss sky130_fd_pr__nfet_01v8 w=2.15 l=4 ad=0.62 as=0.62 pd=4.88 ps=4.88
XTs  ts   en   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLm  dm   dm   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLo  out  dm   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* out held at vss while disabled, so that the inverters draw no current after done
XNo  out  enb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output: out rises when d rises above A; two inverters, L = 1 um for a low current while out
* crosses
XIPo outb  out  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINo outb  out  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIPg pgood outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINg pgood outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends supply_good
