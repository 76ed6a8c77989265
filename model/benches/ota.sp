Drovane model: OTA offset at mid-scale and the trim against code
* ----------------------------------------------------------------------------------------------
* ota.sp  OTA offset over temperature and trim codes
* ----------------------------------------------------------------------------------------------
* ota_cal in closed loop around a stand-in core: A follows the model's V(A)(T), B = A - 1.2
* (V(vg) - vg(T)), the bias cell gets the model's copy of the core current, so that the OTA sits
* at the operating point the model solves for. V(B) - V(A) is the OTA's input offset there.
* Polynomial coefficients in (T - 27 C): va0..va2, vg0..vg2, ib0..ib2 (set by the model).
Vdd  vdd  0 {vdd}
Ba   a    0 V = va0 + va1*(temper - 27) + va2*(temper - 27)^2
Bap  ap   0 V = v(a) - 0.5m
Bb   b    0 V = v(a) - 1.2*(v(vg) - (vg0 + vg1*(temper - 27) + vg2*(temper - 27)^2))
Bib  vdd  ib I = ib0 + ib1*(temper - 27) + ib2*(temper - 27)^2
Vt5  t5   0 {vdd}
Vt4  t4   0 0
Vt3  t3   0 0
Vt2  t2   0 0
Vt1  t1   0 0
Vt0  t0   0 0
Vcls cls  0 {vdd}
Vcph cph  0 0
Vfst fast 0 0
Vrdy rdy  0 {vdd}
Xota a ap b vg ib oout no cls cph t5 t4 t3 t2 t1 t0 fast rdy vdd 0 ota_cal
.nodeset v(vg)={vg0} v(oout)={vg0} v(no)={vdd - 0.4} v(xota.nl)={vdd - 0.5}
.control
dc temp 0 70 5
let offset = v(b) - v(a)
wrdata ota_temp.txt offset
destroy all

* trim against code at three temperatures
let vd = 0
foreach tk 0 27 70
  option temp = $tk
  op
  let vd = v(vdd)
  set vdv = "$&vd"
  destroy all
  setplot const
  let code = 0
  while code < 64
    let x5 = $vdv*(floor(code/32))
    let x4 = $vdv*(floor(code/16) - 2*floor(code/32))
    let x3 = $vdv*(floor(code/8) - 2*floor(code/16))
    let x2 = $vdv*(floor(code/4) - 2*floor(code/8))
    let x1 = $vdv*(floor(code/2) - 2*floor(code/4))
    let x0 = $vdv*(code - 2*floor(code/2))
    alter vt5 dc = $&x5
    alter vt4 dc = $&x4
    alter vt3 dc = $&x3
    alter vt2 dc = $&x2
    alter vt1 dc = $&x1
    alter vt0 dc = $&x0
    op
    let tmp = v(b) - v(a)
    set tv = "$&tmp"
    destroy
    setplot const
    echo "trim $tk $&code $tv"
    let code = code + 1
  end
  alter vt5 dc = $vdv
  alter vt4 dc = 0
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
end
.endc
.end
