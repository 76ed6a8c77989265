* ------------------------------------------------------------------------------------------------
* vref_pair.spice
* Weak-inversion core pair of the reference
* ------------------------------------------------------------------------------------------------
* P1 = K = 2 units and P2 = N x K = 16 units of pfet_01v8 10/8 um, gate and drain at vss, each
* side in the n-well of its own source (A for P1, C for P2, design review DR4) so that VSG does
* not move with vdd. Every unit is a separate instance, so each draws its own mismatch.
* Unit 10/8 um: dVSG rises most with temperature at L = 8 um and longer (+0.31 mV/K against
* +0.02 mV/K at 80/2 um, "Core characterisation"), which keeps R3/R1 near 6. K = 2 gives
* sigma(dVSG) = 5.86 mV um x sqrt(1/160 + 1/1280) um^-1 = 0.49 mV (design review DR5).
* Each unit carries about 0.063 uA of the 0.125 uA in P1 and in P2 at tt.
* Junction areas are those of the layout, 0.29 um of diffusion beyond each gate edge. The layout
* adds a ring of 24 dummies with gate, source and drain at C, in C's well, which LVS drops.
.subckt vref_pair a c vss
* P1 at A
XP1a vss vss a a sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP1b vss vss a a sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* P2 at C
XP2a vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2b vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2c vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2d vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2e vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2f vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2g vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2h vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2i vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2j vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2k vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2l vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2m vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2n vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2o vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP2p vss vss c c sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends vref_pair
