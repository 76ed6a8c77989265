* ----------------------------------------------------------------------------------------------
* clock_detector.spice  Drovane missing-clock detector, two ramps
* ----------------------------------------------------------------------------------------------
* Copies of the core current ramp two MIM capacitors: rhi rises from vss while the clock is low,
* rlo falls from vdd while it is high, and the other level resets each, so either level held
* trips tout. The clk pin drives the two reset switches directly. On only while rdy = 1 and
* done = 0; the logic's clock-lost latch holds done once tout has risen.
.subckt clock_detector clk rdy done vg tout vdd vss

* enable: off = 1 while rdy = 0 or done = 1
* L = 0.5 um on these static gates: after done the cell draws 0.02 to 0.04 nA (clock_stop).
XPdn  doneb done  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNdn  doneb done  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPoa  off   rdy   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPob  off   doneb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNoa  off   rdy   noff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNob  noff  doneb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPon  on    off   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNon  on    off   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rhi: source from vg, reset to vss while the clock is high
* Current unit 0.5/160 um (eight 20 um devices in series), gate at vg: 10.1, 11.0 and 12.4 nA
* at ss_cold, tt and ff_hot once the loop has settled.
XUH1  uh1   vg    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUH2  uh2   vg    uh1  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUH3  uh3   vg    uh2  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUH4  uh4   vg    uh3  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUH5  uh5   vg    uh4  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUH6  uh6   vg    uh5  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUH7  uh7   vg    uh6  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUH8  uh8   vg    uh7  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSH   rhi   off   uh8  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 30 x 30 um MIM, about 1.8 pF. rhi trips near 0.7 V, half of rlo's swing, and at rdy the
* start-up's surge drives the unit with up to some 100 nA while vg sits near vss: done some 90,
* 70 and 55 us after rdy at ss_cold, tt and ff_hot (clock_low), after the loop has settled. A
* half period at 400 kHz moves the ramp by some 8 mV.
XCH   rhi   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* resets
XRHc  rhi   clk   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRHo  rhi   off   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rlo: sink mirrored from a second unit, reset to vdd while the clock is low
* 10.0, 10.7 and 12.1 nA at ss_cold, tt and ff_hot. rlo falls from vdd to about 0.7 V: done some
* 95, 90 and 75 us after the clock stops high at ss_cold, tt and ff_hot (clock_stop).
XUL1  ul1   vg    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUL2  ul2   vg    ul1  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUL3  ul3   vg    ul2  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUL4  ul4   vg    ul3  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUL5  ul5   vg    ul4  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUL6  ul6   vg    ul5  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUL7  ul7   vg    ul6  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUL8  ul8   vg    ul7  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSL   nd    off   ul8  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nfet mirror 1:1, 0.5/20 um
XMd   nd    nd    vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs   ms    nd    vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSs   rlo   on    ms   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCL   rlo   vss   sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* resets
XRLc  rlo   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRLo  rlo   on    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trip: tout = NAND(rlo, not rhi)
* L = 1 um on the devices that the ramps drive keeps the current low while a ramp crosses. tout
* only has to pass the logic's input threshold: lost sets done, which parks both ramps.
XPth  rhib  rhi   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNth  rhib  rhi   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPtl  tout  rlo   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPtm  tout  rhib  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNtl  tout  rlo   nto  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNtm  nto   rhib  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clock_detector
