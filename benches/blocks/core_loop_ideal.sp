Drovane core with an ideal transconductance amplifier: power-up and operating point
* ----------------------------------------------------------------------------------------------
* core_loop_ideal.sp  Core with an ideal transconductance amplifier
* ----------------------------------------------------------------------------------------------
* The core cells are the real ones (pair, resistors, mirror, start-up); the OTA is a stand-in:
* a transconductor from V(B) - V(A) into vg with 100 Mohm and 0.5 pF, so the start-up can pull vg.
Vsrc src 0 pwl(0 0 10u {vdd})
Rsrc src vdd 1k
Xcore vg a ap b vref ib rdy kick vdd vdd 0 vref_core
* the start-up kick has no OTA first stage to act on here
Ckick kick 0 10f
.include ../../cells/vref_core.spice
Gota 0 vg b a 10u
Rota vg 0 100meg
Cota vg 0 0.5p
XMbias ib ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
Cl vref 0 2p
.control
tran 0.1u 200u uic
meas tran vref_v find v(vref) at=195u
meas tran va find v(a) at=195u
meas tran vb find v(b) at=195u
meas tran vc find v(xcore.c) at=195u
meas tran vgv find v(vg) at=195u
meas tran rdyv find v(rdy) at=195u
meas tran idd avg i(Vsrc) from=150u to=195u
meas tran trdy when v(rdy)=0.9 rise=1
let ibr = (v(vref))/2.1e6
print vref_v va vb vc vgv rdyv idd trdy
echo "vref_v = $&vref_v"
.endc
.end
