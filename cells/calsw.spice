* ----------------------------------------------------------------------------------------------
* calsw.spice  Drovane OTA calibration switches
* ----------------------------------------------------------------------------------------------
* cph = 1 (COMPARE) moves in+ from b to a and in- from a to ap, the half-step tap below A, and
* floats both plates of the Miller branch. cls = 1 joins the OTA output to vg; with cls = 0 vg is
* held on the mirror gates. Logic levels swing rail to rail.
.subckt calsw a ap b inp inm oout vg nO nL ccp ccn cls cph vdd vss

* inverters
XIPP cphb cph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XINP cphb cph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIPC clsb cls vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XINC clsb cls vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Input switches, minimum lvt transmission gates
* At ss_cold the inputs sit near 1.0 V on 1.6 V, where regular devices would both be nearly off.
* Both inputs switch between two nodes in both phases, with the same devices and drive, so the
* charge they leave on the pair's gates matches.
* in+: b when cph = 0, a when cph = 1
XBN b cphb inp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBP b cph inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAN a cph inp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAP a cphb inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* in-: a when cph = 0, ap when cph = 1
XDBN a cphb inm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDBP a cph inm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDAN ap cph inm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDAP ap cphb inm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output switch to vg
* L = 0.5 um, so that the off switch leaks little onto the held vg while oout sits at a rail.
XCN oout cls vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP oout clsb vg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller plate switches, closed when cph = 0
* nO carries only about 0.25 pF once Cc floats, so its switch is one lvt PMOS (nO sits 1.1 to
* 1.5 V) of 0.84/0.35 um with a dummy of half its width driven the other way, which takes back
* the channel charge that the switch leaves on nO.
XMP1 nO cph ccp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD1 nO cphb nO vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Replica on nL into a replica of the Miller plate (5 pF). What the switches leave on nL comes
* back to nO through the load mirror with the opposite sign, so only their mismatch is left.
* The replica is referred to vdd, which nL follows. Referred to vss, it would draw the supply's
* ripple through the load diode, and the mirror would copy it into nO and hold the OTA output
* still while the supply moves.
XMPR nL cph ccr vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMDR nL cphb nL vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCR1 ccr vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCR2 ccr vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCR3 ccr vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCR4 ccr vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* on oout (0.3 to 0.8 V), one minimum lvt NMOS
XMN2 oout cphb ccn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends calsw
