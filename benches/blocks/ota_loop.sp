Drovane OTA block bench: operating point and loop gain (Tian probe at vg), stand-in core
* ----------------------------------------------------------------------------------------------
* ota_loop.sp  OTA loop gain around a stand-in core
* ----------------------------------------------------------------------------------------------
.include ota_common.inc
.param code = 32
Vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}
Vcls cls 0 {vdd}
Vcph cph 0 0
Xota a ap b vgo ib oout nO cls cph t5 t4 t3 t2 t1 t0 0 vdd vdd 0 ota_cal
* Tian probe: driver side vgo (OTA through cls), load side vg
Vprb vgo vg dc 0 ac 0
Iprb 0 vgo dc 0 ac 0
.include ../../cells/ota_cal.spice
.control
op
print v(a) v(b) v(vg) v(oout) v(nO) v(xota.nL) v(xota.ns) v(ib) v(xota.xdac.tn)
let vin_mv = 1000*(v(b) - v(a))
let i_ota = -i(vdd)*1e6
print vin_mv i_ota
echo "vin_mv = $&vin_mv"
echo "i_ota_ua = $&i_ota"
echo "vg_v = $&v(vg)"
echo "nO_v = $&v(nO)"
echo "nL_v = $&v(xota.nL)"
echo "ns_v = $&v(xota.ns)"
alter vprb ac = 1
alter iprb ac = 0
ac dec 20 1 100meg
let v1 = v(vgo)
let i1 = vprb#branch
alter vprb ac = 0
alter iprb ac = 1
ac dec 20 1 100meg
let vb2 = v(vgo)
let ib2 = vprb#branch
let va1 = ac1.v1
let ia1 = ac1.i1
let t = -1/(1-1/(2*(ia1*vb2-va1*ib2)+va1+ib2))
let tdb = db(t)
let tph = 180/pi*cph(t)
let dcg = tdb[0]
echo "dc_gain_db = $&dcg"
meas ac ugf_hz when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
if ugf_hz > 0
  let pm = 180 + phu
  echo "ugf_hz = $&ugf_hz"
  echo "pm_deg = $&pm"
end
meas ac f180 when tph=-180 fall=1
if f180 > 0
  meas ac gm_db find tdb at=f180
  let gmv = -gm_db
  echo "gm_db = $&gmv"
end
wrdata ota_loop_t.txt tdb tph
.endc
.end
