Drovane loop: loop gain of the reference loop by Tian's probe at the OTA output
* ----------------------------------------------------------------------------------------------
* loop.sp  Loop gain of the reference loop
* ----------------------------------------------------------------------------------------------
* The loop is broken at the vg net between the OTA side (vgo, after the cls switch) and the
* mirror side (vg), so vg keeps all its load (mirror gates, start-up, comparator). Two AC runs:
* a series voltage injection (Vi) and a shunt current injection (Ii); the loop gain is
* T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = (1 - v(vg)) / v(vg) and Ti = i(Vi) / (1 - i(Vi))
* (checked on an ideal one-pole loop: T = 999.0 for a true 999.0). Positive T at low frequency is
* negative feedback (design review DR1). The operating point is the closed loop's at mid-scale
* code (t5 = 1), with the core current checked.
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim_reduced.spice
Xfix src vdd vref 0 fixture
Xdut vdd 0 vref vgo vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone
+ vdd 0 0 0 0 0 tp drovane_analog
.include midscale.spice
Vi vg vgo dc 0 ac 1
Ii 0 vg dc 0 ac 0
* Node guesses from each corner's settled power-up (a self-biased core has a zero-current
* solution too, which the op must not find)
.param dno = {vdd < 1.7 ? 0.64 : (vdd > 1.9 ? 0.38 : 0.52)}
.param dnl = {vdd < 1.7 ? 0.65 : (vdd > 1.9 ? 0.41 : 0.55)}
.param dvg = {vdd < 1.7 ? 1.27 : (vdd > 1.9 ? 1.19 : 1.25)}
.nodeset v(vg)={vdd - dvg} v(vgo)={vdd - dvg} v(a)=1.0 v(b)=1.0 v(xdut.xcore.c)=0.9 v(vref)=0.6
+ v(xdut.no)={vdd - dno} v(xdut.xota.nl)={vdd - dnl}
.control
op
let va = v(a)
let vbc = v(b) - v(xdut.xcore.c)
let core_ok = 0
if vbc > 0.06
  if va > 0.5
    let core_ok = 1
  end
end
echo "core_ok = $&core_ok"
let vref_op = v(vref)
echo "vref_op_v = $&vref_op"
let vtail = v(xdut.xota.ns)
echo "tail_v = $&vtail"
ac dec 20 1 100meg
let vx1 = v(vg)
let iv1 = i(vi)
alter @ii[acmag] = 1
alter @vi[acmag] = 0
ac dec 20 1 100meg
let vx2 = v(vg)
let iv2 = i(vi)
let vx1 = ac1.vx1
let iv1 = ac1.iv1
let tv = (1 - vx1) / vx1
let ti = iv2 / (1 - iv2)
let tl = (tv * ti - 1) / (tv + ti + 2)
let tmag = abs(tl)
let tph = 180 / pi * cph(tl)
let dc_gain_db = db(tmag[0])
let t0r = real(tl[0])
let loop_sign = 1
if t0r < 0
  let loop_sign = -1
end
echo "dc_gain_db = $&dc_gain_db"
echo "loop_sign = $&loop_sign"
let cok = op1.core_ok
if cok > 0
  if t0r > 0
    meas ac ugf_hz when tmag = 1 fall = 1
    meas ac ph_ugf find tph when tmag = 1 fall = 1
    let pm_deg = 180 + ph_ugf
    echo "pm_deg = $&pm_deg"
    let tph180 = tph + 180
    let gm_db = 0
    meas ac f180 when tph180 = 0 fall = 1
    meas ac gm_mag find tmag at = f180
    let gm_db = -db(gm_mag)
    echo "gm_db = $&gm_db"
  end
end
.endc
.end
