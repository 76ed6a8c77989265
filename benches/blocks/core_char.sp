Drovane core characterisation: VSG(T) and dVSG(T) of pfet_01v8 units, 1x against 8x
* ----------------------------------------------------------------------------------------------
* core_char.sp  VSG and dVSG of the pair units
* ----------------------------------------------------------------------------------------------
* Design review DR3 and DR11: maps VSG and dVSG over unit size and current at the corner given,
* 0 to 70 C. Each P is a separate instance (one mismatch draw each), gate and drain at vss, well
* tied to its source, as in the core. P1 is one unit; P2 is eight units in parallel.
.subckt upair a c vss w=20 l=4
XP1  vss vss a a sky130_fd_pr__pfet_01v8 w={w} l={l}
XP2a vss vss c c sky130_fd_pr__pfet_01v8 w={w} l={l}
XP2b vss vss c c sky130_fd_pr__pfet_01v8 w={w} l={l}
XP2c vss vss c c sky130_fd_pr__pfet_01v8 w={w} l={l}
XP2d vss vss c c sky130_fd_pr__pfet_01v8 w={w} l={l}
XP2e vss vss c c sky130_fd_pr__pfet_01v8 w={w} l={l}
XP2f vss vss c c sky130_fd_pr__pfet_01v8 w={w} l={l}
XP2g vss vss c c sky130_fd_pr__pfet_01v8 w={w} l={l}
XP2h vss vss c c sky130_fd_pr__pfet_01v8 w={w} l={l}
.ends
* Cases: unit W/L (um) and the current in each of P1 and P2 (uA)
* case 1: unit 20/4, 0.1 uA
Ia1 0 a1 0.1u
Ic1 0 c1 0.1u
X1 a1 c1 0 upair w=20 l=4
* case 2: unit 20/4, 0.15 uA
Ia2 0 a2 0.15u
Ic2 0 c2 0.15u
X2 a2 c2 0 upair w=20 l=4
* case 3: unit 20/4, 0.2 uA
Ia3 0 a3 0.2u
Ic3 0 c3 0.2u
X3 a3 c3 0 upair w=20 l=4
* case 4: unit 40/4, 0.15 uA
Ia4 0 a4 0.15u
Ic4 0 c4 0.15u
X4 a4 c4 0 upair w=40 l=4
* case 5: unit 10/8, 0.15 uA
Ia5 0 a5 0.15u
Ic5 0 c5 0.15u
X5 a5 c5 0 upair w=10 l=8
* case 6: unit 40/2, 0.15 uA
Ia6 0 a6 0.15u
Ic6 0 c6 0.15u
X6 a6 c6 0 upair w=40 l=2
* case 7: unit 80/2, 0.2 uA
Ia7 0 a7 0.2u
Ic7 0 c7 0.2u
X7 a7 c7 0 upair w=80 l=2
* case 8: unit 10/8, 0.1 uA
Ia8 0 a8 0.1u
Ic8 0 c8 0.1u
X8 a8 c8 0 upair w=10 l=8
* case 9: unit 10/8, 0.2 uA
Ia9 0 a9 0.2u
Ic9 0 c9 0.2u
X9 a9 c9 0 upair w=10 l=8
* case 10: unit 20/8, 0.15 uA
Ia10 0 a10 0.15u
Ic10 0 c10 0.15u
X10 a10 c10 0 upair w=20 l=8
* case 11: unit 20/8, 0.3 uA
Ia11 0 a11 0.3u
Ic11 0 c11 0.3u
X11 a11 c11 0 upair w=20 l=8
* case 12: unit 10/16, 0.1 uA
Ia12 0 a12 0.1u
Ic12 0 c12 0.1u
X12 a12 c12 0 upair w=10 l=16
* case 13: unit 10/16, 0.15 uA
Ia13 0 a13 0.15u
Ic13 0 c13 0.15u
X13 a13 c13 0 upair w=10 l=16
* case 14: unit 5/8, 0.15 uA
Ia14 0 a14 0.15u
Ic14 0 c14 0.15u
X14 a14 c14 0 upair w=5 l=8
* case 15: unit 10/8, 0.06 uA (the chosen core: 0.12 uA in P1 of two units)
Ia15 0 a15 0.06u
Ic15 0 c15 0.06u
X15 a15 c15 0 upair w=10 l=8
.control
dc temp 0 70 35
let va = v(a1)
let dv = v(a1) - v(c1)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 1 w 20 l 4 i_ua 0.1 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a2)
let dv = v(a2) - v(c2)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 2 w 20 l 4 i_ua 0.15 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a3)
let dv = v(a3) - v(c3)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 3 w 20 l 4 i_ua 0.2 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a4)
let dv = v(a4) - v(c4)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 4 w 40 l 4 i_ua 0.15 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a5)
let dv = v(a5) - v(c5)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 5 w 10 l 8 i_ua 0.15 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a6)
let dv = v(a6) - v(c6)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 6 w 40 l 2 i_ua 0.15 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a7)
let dv = v(a7) - v(c7)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 7 w 80 l 2 i_ua 0.2 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a8)
let dv = v(a8) - v(c8)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 8 w 10 l 8 i_ua 0.1 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a9)
let dv = v(a9) - v(c9)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 9 w 10 l 8 i_ua 0.2 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a10)
let dv = v(a10) - v(c10)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 10 w 20 l 8 i_ua 0.15 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a11)
let dv = v(a11) - v(c11)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 11 w 20 l 8 i_ua 0.3 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a12)
let dv = v(a12) - v(c12)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 12 w 10 l 16 i_ua 0.1 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a13)
let dv = v(a13) - v(c13)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 13 w 10 l 16 i_ua 0.15 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a14)
let dv = v(a14) - v(c14)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 14 w 5 l 8 i_ua 0.15 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let va = v(a15)
let dv = v(a15) - v(c15)
let x0 = va[0]
let x1 = va[1]
let x2 = va[2]
let y0 = dv[0]
let y1 = dv[1]
let y2 = dv[2]
echo "case 15 w 10 l 8 i_ua 0.06 vsg0 $&x0 vsg35 $&x1 vsg70 $&x2 dv0 $&y0 dv35 $&y1 dv70 $&y2"
let dvs = (v(a15)-v(c15))*1000
let dvs1 = dvs[1]
echo "dvsg_mv = $&dvs1"
.endc
.end
