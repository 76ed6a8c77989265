* ----------------------------------------------------------------------------------------------
* ota.spice  Drovane error amplifier around its input pair
* ----------------------------------------------------------------------------------------------
* PMOS load, PMOS common-source second stage with an NMOS load from nb, NMOS tail from nb, Miller
* capacitor with its nulling resistor. The pair (ota_inpair) and the trim (trimdac) are wired in
* ota_cal; ccp and ccn are the Miller branch's ends, which calsw joins to nO and oout.
.subckt ota nL nO ns oout ccp ccn nb fast vdd vss

* PMOS load, lvt
* A regular pfet_01v8 (VSG about 1.07 V at ss_cold in weak inversion) would leave the input pair
* no drain headroom on 1.6 V. 3/15 um at about 50 nA, moderate inversion: gm 0.45 uS against the
* pair's 1.0 uS, so its large mismatch constant (10.9 mV um) counts at about 0.45 at the input.
XML nL nL vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR nO nL vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Second stage
* The load, 22/4 um on the bias diode, sinks 0.52 uA at tt (0.46 at ss_cold, 0.60 at ff_hot).
* XM2 is 20/4 um, at four times the current density of a 40/2 um device and so nearer that of
* the load diode XML: the OTA's offset at the reset code is -0.53 mV at tt and -0.78 mV at ff_hot
* (cal, before the search), so that VREF released at that code without a search lies within
* 0.3 % of its calibrated value. Its gate area, 80 um2, is kept for the search's sake (note "VREF
* at the reset code missed its calibrated value by 2.4 % at ff_hot").
XM2 oout nO vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2 oout nbf vss vss sky130_fd_pr__nfet_01v8 w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58

* Filter of the second-stage load's gate
* ib falls as vg rises, so an unfiltered load current is a positive feedback from vg to the
* output. 10 Mohm and a 3.4 pF lvt PMOS capacitor in accumulation, referred to vss, put that
* path's pole near 4 kHz.
XRF nb nbf vss sky130_fd_pr__res_xhigh_po w=0.35 l=1470
XCF vss nbf vss vss sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Bypassed while fast = 1, the first 24 clocks of WAIT: settling with its 34 us time constant,
* the filter moved the offset by some 0.8 mV between the search and done.
XBF nb fast nbf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Tail, two halves of 2.15/4 um, about 82 nA at tt
XMTa ns nb vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=4 ad=0.62 as=0.62 pd=4.88 ps=4.88
XMTb ns nb vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=4 ad=0.62 as=0.62 pd=4.88 ps=4.88

* Miller capacitor and nulling resistor
* 4 x 1.25 pF MIM. 634 kohm at tt (539 to 729 kohm over the corners) puts the zero near 50 kHz,
* whose lead offsets the output pole and the core's pole at A and B.
XCC1 ccp ccm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC2 ccp ccm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC3 ccp ccm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC4 ccp ccm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRZ ccm ccn vss sky130_fd_pr__res_xhigh_po w=0.35 l=86

* wire loads, estimated
Cw_nO nO vss 10f
Cw_nL nL vss 10f
.ends ota
