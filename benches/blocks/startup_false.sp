Drovane start-up from a false state (second plan review, case 1)
* ----------------------------------------------------------------------------------------------
* startup_false.sp  Core start-up from a false state
* ----------------------------------------------------------------------------------------------
* The core cells and the start-up are the real ones; the OTA is a stand-in transconductor with
* an input offset that favours the false state (V(B) - V(A) = +1.6 mV balances it), and MP2 is
* made 0.3 % strong by a parallel 0.85 nA source. The run starts at full supply from a state
* where the resistors carry the whole current at about 45 % of nominal and P1 and P2 are off
* (A = B = 0.53 V, VREF = 0.27 V). The start-up senses the drop across R1, which is zero there,
* so it must pull vg down and bring the core to its real operating point.
Vsrc vdd 0 {vdd}
Xcore vg a ap b vref ib rdy kick vdd vdd 0 vref_core
* the start-up kick has no OTA first stage to act on here
Ckick kick 0 10f
.include ../../cells/vref_core.spice
Vos bo b 1.6m
Gota 0 vg bo a 10u
Rota vg 0 100meg
Cota vg 0 0.5p
Imp2 vdd b 0.85n
XMbias ib ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
Cl vref 0 2p
.ic v(a)=0.53 v(b)=0.53 v(xcore.c)=0.53 v(vref)=0.27 v(vg)={vdd - 1.05} v(xcore.st)=0 v(rdy)={vdd}
.control
tran 0.1u 200u uic
meas tran st_max max v(xcore.st) from = 0 to = 50u
meas tran vref_v avg v(vref) from = 190u to = 200u
let dbc = v(b) - v(xcore.c)
meas tran vbc avg dbc from = 190u to = 200u
echo "st_max = $&st_max"
echo "vref_v = $&vref_v"
.endc
.end
