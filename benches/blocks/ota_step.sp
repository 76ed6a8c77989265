Drovane OTA block bench: settling of the closed loop around the real core
* ----------------------------------------------------------------------------------------------
* ota_step.sp  Closed-loop settling around the real core
* ----------------------------------------------------------------------------------------------
* 1) trim-code step of 16 steps (32 -> 48) at 20 us, loop closed;
* 2) a COMPARE phase as the search runs it: at 70 us cls opens (vg held), at 70.5 us cph = 1
*    (in+ to A, Miller branch floated, half-step leg on) for 6 us, during which the OTA output
*    runs to a rail; at 76.5 us cph = 0, at 77 us cls closes (REFRESH);
* 3) the same from the other side: code 48 -> 16 at 130 us (32 steps down), COMPARE 180 us.
* Settling is read on vin = V(B) - V(A) at the OTA's pins (input-referred): the time after each
* event until vin stays within 0.1 mV of its final value.
.include ota_core.inc
Vt5 t5 0 pwl(0 {vdd} 130u {vdd} 130.01u 0)
Vt4 t4 0 pwl(0 0 20u 0 20.01u {vdd})
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vcls cls 0 pwl(0 {vdd} 70u {vdd} 70.02u 0 77u 0 77.02u {vdd} 180u {vdd} 180.02u 0 187u 0 187.02u {vdd})
Vcph cph 0 pwl(0 0 70.5u 0 70.52u {vdd} 76.5u {vdd} 76.52u 0 180.5u 0 180.52u {vdd} 186.5u {vdd} 186.52u 0)
Via vdd vdda 0
Xota a ap b vg ib oout nO cls cph t5 t4 t3 t2 t1 t0 0 vdda vdda 0 ota_cal
.include ../../cells/ota_cal.spice
.control
save v(a) v(b) v(vg) v(oout) v(vref) v(cls) v(cph) v(nO) v(xota.ccp) v(xota.ccn) via#branch
tran 20n 240u
let vin = 1000*(v(b) - v(a))
meas tran vf1 avg vin from=65u to=70u
meas tran vf2 avg vin from=120u to=130u
meas tran vf3 avg vin from=175u to=180u
meas tran vf4 avg vin from=230u to=240u
let e1 = abs(vin - vf1)
let e2 = abs(vin - vf2)
let e3 = abs(vin - vf3)
let e4 = abs(vin - vf4)
meas tran emax1 max e1 from=20u to=70u
meas tran emax2 max e2 from=77u to=130u
meas tran emax3 max e3 from=130u to=180u
meas tran emax4 max e4 from=187u to=240u
let ts1 = 0
let ts2 = 0
let ts3 = 0
let ts4 = 0
if emax1 > 0.1
  meas tran tl1 when e1=0.1 cross=last from=20u to=70u
  let ts1 = (tl1 - 20u)*1e6
end
if emax2 > 0.1
  meas tran tl2 when e2=0.1 cross=last from=77u to=130u
  let ts2 = (tl2 - 77u)*1e6
end
if emax3 > 0.1
  meas tran tl3 when e3=0.1 cross=last from=130u to=180u
  let ts3 = (tl3 - 130u)*1e6
end
if emax4 > 0.1
  meas tran tl4 when e4=0.1 cross=last from=187u to=240u
  let ts4 = (tl4 - 187u)*1e6
end
meas tran oo_min min v(oout) from=70.5u to=76.5u
meas tran oo_max max v(oout) from=70.5u to=76.5u
meas tran vg_hold_drift pp v(vg) from=70.2u to=76.9u
meas tran ia avg via#branch from=60u to=70u
echo "t_settle_us = $&ts1"
echo "t_settle_reconnect_us = $&ts2"
echo "t_settle_down_us = $&ts3"
echo "t_settle_reconnect2_us = $&ts4"
echo "err_max_step_mv = $&emax1"
echo "err_max_reconnect_mv = $&emax2"
let vgd = vg_hold_drift*1000
echo "vg_hold_pp_mv = $&vgd"
let iota = ia*1e6
echo "i_ota_tran_ua = $&iota"
wrdata ota_step_wave.txt vin v(vg) v(oout) v(nO) v(cls) v(cph) v(vref)
.endc
.end
