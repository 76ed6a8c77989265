* ----------------------------------------------------------------------------------------------
* comparator.spice  Drovane calibration comparator, AC-coupled StrongARM
* ----------------------------------------------------------------------------------------------
* in is the OTA output and ref the held vg, each through its own coupling capacitor; crst resets
* the floating inputs to the comparator's own common mode. q = 1 when V(in) - V(ref) rose since
* crst fell; it is held between strobes and forced to 0 while en = 0. With en = 0 every path from
* vdd to vss has a device off.
* Coupling capacitors, 7.5 x 7.5 um cap_mim_m3_1: 117 fF at typical, 134 fF with the cap high
* card and 102 fF with cap low; met3, the bottom plate, faces in and ref.

.subckt comparator in ref crst clk en q vdd vss

* ---- complement of en, and the gated strobe clki = clk AND en (also sharpens 20 ns edges) ----
XIEN_N enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEN_P enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* NAND2(clk, en) -> clkb
XGC_PA clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGC_PB clkb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGC_NA clkb clk gcn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGC_NB gcn en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* clki drives the tail and the four precharge pfets. L = 0.5 to 1 um on what a strobe switches:
* the macro's supply comes through 1 kohm, and a fast strobe dips it by tens of mV for some 10 ns,
* which vg follows through the mirror gates. The replica switch in calsw keeps those dips off the
* search (note "Supply dips at the strobes and at the switch edges"). The block bench decides every
* case right in 2 to 5 ns; a decision has 1 us.
XCK_N clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK_P clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- common-mode generator: two equal long nfet diodes in series, on only while en = 1 ----
* cm about vdd / 2 less the upper diode's body effect: 0.73, 0.82, 0.90 V at ss_cold, tt,
* ff_hot (op of this stack). l = 15 um: 75 nA at ss_cold (op); the stack and the preamplifier's
* tail copy together draw 0.16, 0.50, 1.10 uA at ss_cold, tt, ff_hot (block bench i_cal_ua).
* The ss model fails its parameter check at l = 20. Within 4 us of crst rising both inputs are back
* at cm, under 1 uV apart, also after a full-swing case (block bench waveforms); crst stays high for
* 8 us.
XCM_S cmt enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCM_1 cmt cmt cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCM_2 cm cm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- coupling capacitors, matched, separate instances (separate mismatch draws) ----
* c1 (met3, bottom) to in / ref, c0 (top plate) to the floating latch input, as the kit's
* Magic extraction rule orders them (mimcap first, m3 second).
* Against the preamplifier's gate (4 um2) and the switch junctions on the floating input, 88 %
* (ss_cold) and 84 % (ff_hot) of a move of in reaches the pair (block bench waveforms, 2 mV
* step). kT/C on about 140 fF: 0.17 mV rms a side.
XCC_P inp in sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XCC_N inn ref sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* ---- REFRESH switches (crst = 1): inp and inn to cm, and inp to inn ----
* nfet only: cm (0.73 V at ss_cold) leaves vdd - cm = 0.87 V of gate drive; a pfet would not
* conduct there. l = 0.5 um cuts subthreshold leakage from the floating inputs in COMPARE
* (gate 0, source at cm: Vgs about -0.8 V); about 90 kohm on at ss_cold (op).
* Minimum width: on opening they shift both inputs by -4.7 mV (ss_cold) to -11 mV (ff_hot),
* common mode; the short splits its own charge evenly between the two sides.
XSW_P inp crst cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_N inn crst cm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW_S inp crst inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- static preamplifier: isolates the floating inputs from the StrongARM's kickback ----
* The StrongARM pair's channel charge, formed at each strobe, kicks floating inputs by about 44 mV
* common mode, and the unequal impedances of in (OTA output) and ref (vg) turn that into about
* +12 mV differential at tt (note "comparator: kickback through unequal source impedances"). This
* pair stays on throughout en = 1, so its gate charge does not step at the strobe: with the same
* loads the offset moves by at most 0.5 mV, and the peak charge drawn through ref at a strobe is
* 0.6 fC at ff_hot (14 fC without it). tail: a copy of the cm stack's lower diode (same 0.42 / 15,
* gate at cm), so it carries about the stack's current, only while en = 1 (cm falls to vss with
* en = 0)
XPT ps cm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* input pair: 4 / 1 um = 4 um2 each; kit Vth mismatch 3.356 mV um gives 2.4 mV for the pair;
* separate instances. With the loads and the latch pair: offset sigma 3.4 mV at in over 10
* samples at tt (block bench staircase). Outputs: pa falls when inp rises.
XPA1 pa inp ps vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA2 pb inn ps vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet diode loads, 4 / 4 um (W/L 1): gain about 1.5 (op of this stage with 1 / 1 um loads at
* all three corners); 16 um2 keeps their mismatch (5.86 mV um) near 1.4 mV at the input; outputs
* at about 0.66, 0.86, 1.09 V (ss_cold, tt, ff_hot, same op), the StrongARM pair's gate level.
XPL1 pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPL2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- StrongARM latch ----
* tail: 0.42 / 1, on only while clki = 1 (slow on purpose, as the clock driver above)
XM0 sx clki vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* latch pair: 2.5 / 1 um; its 3.0 mV Vth mismatch is divided by the preamplifier's gain of
* about 1.5. Gates crossed: pb rises with inp.
XM1 x1 pb sx vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM2 x2 pa sx vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* cross-coupled nfets, 1 / 0.3: their mismatch is divided by the pair's gain before
* regeneration
XM3 om op x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 op om x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pfets, 1 / 0.3
XM5 om op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 op om vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge of om, op and of the pair's drains x1, x2 (no memory from the last decision)
XR1 om clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR2 op clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR3 x1 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR4 x2 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- output buffers: equal inverters on om and op ----
* Both see vdd before every decision, so om and op carry equal, state-independent loads; an SR
* latch straight on om and op would load them by its state and favour the last decision (note
* "comparator: SR latch of NAND gates straight on the StrongARM outputs gave memory").
XBO_N so om vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBO_P so om vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBP_N ro op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBP_P ro op vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- gate of the SR latch's inputs ----
* At the end of a strobe with a large input, om rising through the precharge can turn on XM4 while
* x2 is still low: op dips and ro pulses, which would reset q (at ff_hot, a kept bit). clkr follows
* clk through fast gates only, so it closes the latch's inputs before the slow clki starts the
* precharge, and opens them before the latch evaluates.
XGR_P clkr clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XGR_N clkr clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sg = so AND clkr, rg = ro AND clkr
XSG_P1 sgb so   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSG_P2 sgb clkr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSG_N1 sgb so   sgn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSG_N2 sgn clkr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSG_IP sg  sgb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSG_IN sg  sgb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRG_P1 rgb ro   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRG_P2 rgb clkr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRG_N1 rgb ro   rgn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRG_N2 rgn clkr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRG_IP rg  rgb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRG_IN rg  rgb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- SR latch of NOR gates: sg = 1 (om fell, inp above inn) sets q; rg = 1 resets it ----
* q  = NOR3(rg, qb, enb): en = 0 forces q = 0
* qb = NOR2(sg, q)
XQ_P1 qp1 rg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ_P2 qp2 qb qp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ_P3 q enb qp2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ_N1 q rg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ_N2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ_N3 q enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB_P1 bp1 sg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB_P2 qb q bp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB_N1 qb sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB_N2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimated: the floating inputs, matched
Cw_inp inp vss 3f
Cw_inn inn vss 3f
.ends comparator
