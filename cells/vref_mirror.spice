* ----------------------------------------------------------------------------------------------
* vref_mirror.spice  Drovane core current sources, gates at vg
* ----------------------------------------------------------------------------------------------
.subckt vref_mirror vg a b vref ib done vdd vss

* MP1, MP2, MP3 into A, B and vref
* Their ratio errors reach VREF directly, the largest term of its spread at smaller sizes. Each is
* 12/60 um (720 um2, sigma(I) 0.22 % a device at 0.30 uA, moderate inversion), three 20 um thirds
* in series because the kit's models stop at L = 20.2 um. Long channels keep the line sensitivity
* low. Separate instances, wells at vdd.
XMP1u m1a  vg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP1m m1b  vg m1a vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP1l a    vg m1b vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP2u m2a  vg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP2m m2b  vg m2a vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP2l b    vg m2b vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP3u m3a  vg vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP3m m3b  vg m3a vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMP3l vref vg m3b vdd sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* MPb, 0.14 uA at tt into the OTA's bias cell (ib), 5.1/60 um: the ratio 3.4 / 8 of MP1
XMPbu mba  vg vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=20 ad=1.48 as=1.48 pd=10.78 ps=10.78
XMPbm mbb  vg mba vdd sky130_fd_pr__pfet_01v8 w=5.1 l=20 ad=1.48 as=1.48 pd=10.78 ps=10.78
XMPbl ib   vg mbb vdd sky130_fd_pr__pfet_01v8 w=5.1 l=20 ad=1.48 as=1.48 pd=10.78 ps=10.78

* VREF held at vss until done
* The start-up takes the branch current to several times its final value, and every trial code
* of the search moves VREF by up to some 15 %. Released at done, VREF rises once, with R4 x
* C(vref), and never overshoots into the LDO.
XIdp  doneb done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIdn  doneb done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSV   vref doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimated
* vg and vref run across the macro; A and B join the mirror to the drawn core.
Cw_vg   vg   vdd 50f
Cw_vref vref vdd 30f
Cw_a    a    vdd 20f
Cw_b    b    vdd 20f
.ends vref_mirror
