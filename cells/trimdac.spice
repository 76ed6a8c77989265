* ----------------------------------------------------------------------------------------------
* trimdac.spice  6-bit offset trim of the Drovane OTA
* ----------------------------------------------------------------------------------------------
* NMOS sinks on nO and nL, gates at tn. Offset binary: tk = 1 moves bit k's units from nO to nL,
* which raises nO through the load mirror, so a higher code moves the OTA output down.
* At code c, nL sinks c units and nO sinks 64 - c; code 32 is zero trim and a step is 2 Iu / gm1.
.subckt trimdac nL nO t5 t4 t3 t2 t1 t0 nb rdy vdd vss

* inverters
XIP_t5  t5b t5  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN_t5  t5b t5  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP_t4  t4b t4  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN_t4  t4b t4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP_t3  t3b t3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN_t3  t3b t3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP_t2  t2b t2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN_t2  t2b t2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP_t1  t1b t1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN_t1  t1b t1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP_t0  t0b t0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN_t0  t0b t0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP_rdy rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN_rdy rdyb rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference: the tail's own devices set Iu
* The sink, three halves of the OTA tail in series, carries about a sixth of the tail current;
* a 1:1 PMOS mirror turns it into tn's diode of 40 units. Each pair of devices shares its
* geometry, because the kit's models are binned by size, so Iu / I(tail) holds over corners and
* the step 2 Iu / gm1 tracks n UT. Iu is about 0.34 nA. Units are 0.5/20 um nfet: 10 um2 gives
* sigma(Vth) 1.06 mV, about 3 % of Iu in weak inversion; the step at the major carry varies by
* 0.30 to 0.38 step (sigma over 30 samples a corner, block bench sweep). A group of N units is
* one instance with mult = m = N: the kit divides its Vth draw by sqrt(mult), so the group spreads
* as N separate draws would, at a hundredth of the devices to simulate (note "The benches saved
* every device current").
XMS1 pr   nb   ps1 vss sky130_fd_pr__nfet_01v8 w=2.15 l=4 ad=0.62 as=0.62 pd=4.88 ps=4.88
XMS2 ps1  nb   ps2 vss sky130_fd_pr__nfet_01v8 w=2.15 l=4 ad=0.62 as=0.62 pd=4.88 ps=4.88
XMS3 ps2  nb   vss vss sky130_fd_pr__nfet_01v8 w=2.15 l=4 ad=0.62 as=0.62 pd=4.88 ps=4.88
XPD  pr   pr   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC  tn   pr   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD    tn   tn   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 mult=40 m=40 ad=0.15 as=0.15 pd=1.6 ps=1.6

* precharge of tn from nb until the start-up releases (rdy)
* tn carries some 3 pF of gates on 14 nA and would take tens of us to slew at power-up. From nb
* it settles in a few 8 us time constants, long before WAIT ends.
XPF  tn   rdyb nb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_tn tn  vss 20f

* bit 5: 32 units
XU5   d5   tn   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 mult=32 m=32 ad=0.15 as=0.15 pd=1.6 ps=1.6
XSO5  d5 t5  nO vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL5  d5 t5b nL vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4: 16 units
XU4   d4   tn   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 mult=16 m=16 ad=0.15 as=0.15 pd=1.6 ps=1.6
XSO4  d4 t4  nO vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL4  d4 t4b nL vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3: 8 units
XU3   d3   tn   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 mult=8 m=8 ad=0.15 as=0.15 pd=1.6 ps=1.6
XSO3  d3 t3  nO vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL3  d3 t3b nL vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2: 4 units
XU2   d2   tn   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 mult=4 m=4 ad=0.15 as=0.15 pd=1.6 ps=1.6
XSO2  d2 t2  nO vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL2  d2 t2b nL vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1: 2 units
XU1   d1   tn   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 mult=2 m=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
XSO1  d1 t1  nO vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL1  d1 t1b nL vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 0: 1 unit
XU0   d0   tn   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XSO0  d0 t0  nO vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSL0  d0 t0b nL vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* zero unit on nO
XUF  nO   tn   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

.ends trimdac
