Drovane trim: VREF against the production code, with the whole tapped section and tap tree
* ----------------------------------------------------------------------------------------------
* trim.sp  The production trim's range, step and monotonicity, and its reduced view checked
* ----------------------------------------------------------------------------------------------
* The analog part at the OTA's mid-scale code, loop closed, with the full trim cell (63 segments
* and the 126-gate tree) in place of the reduced view that the macro benches run. The code drives
* the six static pins at the supply's level, one operating point a code. Figures, against VREF at code 32 at the corner:
*  - monotonic: 1 when every code raises VREF;
*  - range_low_pct and range_high_pct: VREF at codes 0 and 63;
*  - step_max_pct and step_min_pct: the largest and least step;
*  - view_err_uv: the largest difference, over the codes, between the full tree's output and the
*    reduced view's tap, V(t0) + V(B, t0) F(code) (cells ptrim_reduced and ptrim_share), at the
*    full circuit's nodes.
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim.spice
.include ../cells/ptrim_share.spice
Xfix src vdd vref 0 fixture
Xdut vdd 0 vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone
+ pt5 pt4 pt3 pt2 pt1 pt0 tp drovane_analog
.include midscale.spice
* ngspice's default reltol leaves an operating point some 0.1 mV from the solution, a fifth of a
* step; the tight tolerances of the model bench
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=1000

* the code: bit k of round(v(vc)) at the supply's level
Vcode vc 0 32
Bpt5 pt5 0 V = v(vdd) * (floor((v(vc) + 0.5) / 32) - 2 * floor((v(vc) + 0.5) / 64))
Bpt4 pt4 0 V = v(vdd) * (floor((v(vc) + 0.5) / 16) - 2 * floor((v(vc) + 0.5) / 32))
Bpt3 pt3 0 V = v(vdd) * (floor((v(vc) + 0.5) / 8) - 2 * floor((v(vc) + 0.5) / 16))
Bpt2 pt2 0 V = v(vdd) * (floor((v(vc) + 0.5) / 4) - 2 * floor((v(vc) + 0.5) / 8))
Bpt1 pt1 0 V = v(vdd) * (floor((v(vc) + 0.5) / 2) - 2 * floor((v(vc) + 0.5) / 4))
Bpt0 pt0 0 V = v(vdd) * (floor(v(vc) + 0.5) - 2 * floor((v(vc) + 0.5) / 2))
Xsh pt5 pt4 pt3 pt2 pt1 pt0 fr vdd 0 ptrim_share

* node guesses from each corner's settled power-up, as in the loop bench
.param dno = {vdd < 1.7 ? 0.64 : (vdd > 1.9 ? 0.38 : 0.52)}
.param dnl = {vdd < 1.7 ? 0.65 : (vdd > 1.9 ? 0.41 : 0.55)}
.param dvg = {vdd < 1.7 ? 1.27 : (vdd > 1.9 ? 1.19 : 1.25)}
.nodeset v(vg)={vdd - dvg} v(a)=1.0 v(b)=1.0 v(xdut.xcore.c)=0.9 v(vref)=0.6
+ v(xdut.no)={vdd - dno} v(xdut.xota.nl)={vdd - dnl}
* the section's taps start near A, as in a settled power-up
.nodeset v(xdut.xcore.xtrim.t0)=1.0 v(xdut.xcore.xtrim.t1)=1.0 v(xdut.xcore.xtrim.t2)=1.0
+ v(xdut.xcore.xtrim.t3)=1.0 v(xdut.xcore.xtrim.t4)=1.0 v(xdut.xcore.xtrim.t5)=1.0
+ v(xdut.xcore.xtrim.t6)=1.0 v(xdut.xcore.xtrim.t7)=1.0 v(xdut.xcore.xtrim.t8)=1.0
+ v(xdut.xcore.xtrim.t9)=1.0 v(xdut.xcore.xtrim.t10)=1.0 v(xdut.xcore.xtrim.t11)=1.0
+ v(xdut.xcore.xtrim.t12)=1.0 v(xdut.xcore.xtrim.t13)=1.0 v(xdut.xcore.xtrim.t14)=1.0
+ v(xdut.xcore.xtrim.t15)=1.0 v(xdut.xcore.xtrim.t16)=1.0 v(xdut.xcore.xtrim.t17)=1.0
+ v(xdut.xcore.xtrim.t18)=1.0 v(xdut.xcore.xtrim.t19)=1.0 v(xdut.xcore.xtrim.t20)=1.0
+ v(xdut.xcore.xtrim.t21)=1.0 v(xdut.xcore.xtrim.t22)=1.0 v(xdut.xcore.xtrim.t23)=1.0
+ v(xdut.xcore.xtrim.t24)=1.0 v(xdut.xcore.xtrim.t25)=1.0 v(xdut.xcore.xtrim.t26)=1.0
+ v(xdut.xcore.xtrim.t27)=1.0 v(xdut.xcore.xtrim.t28)=1.0 v(xdut.xcore.xtrim.t29)=1.0
+ v(xdut.xcore.xtrim.t30)=1.0 v(xdut.xcore.xtrim.t31)=1.0 v(xdut.xcore.xtrim.t32)=1.0
+ v(xdut.xcore.xtrim.t33)=1.0 v(xdut.xcore.xtrim.t34)=1.0 v(xdut.xcore.xtrim.t35)=1.0
+ v(xdut.xcore.xtrim.t36)=1.0 v(xdut.xcore.xtrim.t37)=1.0 v(xdut.xcore.xtrim.t38)=1.0
+ v(xdut.xcore.xtrim.t39)=1.0 v(xdut.xcore.xtrim.t40)=1.0 v(xdut.xcore.xtrim.t41)=1.0
+ v(xdut.xcore.xtrim.t42)=1.0 v(xdut.xcore.xtrim.t43)=1.0 v(xdut.xcore.xtrim.t44)=1.0
+ v(xdut.xcore.xtrim.t45)=1.0 v(xdut.xcore.xtrim.t46)=1.0 v(xdut.xcore.xtrim.t47)=1.0
+ v(xdut.xcore.xtrim.t48)=1.0 v(xdut.xcore.xtrim.t49)=1.0 v(xdut.xcore.xtrim.t50)=1.0
+ v(xdut.xcore.xtrim.t51)=1.0 v(xdut.xcore.xtrim.t52)=1.0 v(xdut.xcore.xtrim.t53)=1.0
+ v(xdut.xcore.xtrim.t54)=1.0 v(xdut.xcore.xtrim.t55)=1.0 v(xdut.xcore.xtrim.t56)=1.0
+ v(xdut.xcore.xtrim.t57)=1.0 v(xdut.xcore.xtrim.t58)=1.0 v(xdut.xcore.xtrim.t59)=1.0
+ v(xdut.xcore.xtrim.t60)=1.0 v(xdut.xcore.xtrim.t61)=1.0 v(xdut.xcore.xtrim.t62)=1.0
+ v(xdut.xcore.r1t)=1.0 v(tp)=1.0
.control
* one operating point a code, each from the node guesses (a sweep that starts each point from the
* one before can leave the core's state when several bits change at once)
setplot const
let vc = vector(64)
let va = vector(64)
let vbc = vector(64)
let verr = vector(64)
let k = 0
while k < 64
  alter vcode dc = $&k
  op
  let const.vc[$&k] = v(vref)
  let const.va[$&k] = v(a)
  let const.vbc[$&k] = v(b) - v(xdut.xcore.c)
  let t0n = v(xdut.xcore.xtrim.t0)
  let const.verr[$&k] = abs(v(tp) - (t0n + (v(b) - t0n) * v(fr)))
  let const.k = const.k + 1
end
setplot const
let core_ok = 1
if vecmin(vbc) < 0.06
  let core_ok = 0
end
if vecmin(va) < 0.5
  let core_ok = 0
end
if vecmax(vc) > 1.2
  let core_ok = 0
end
echo "core_ok = $&core_ok"
if core_ok > 0
  let v32 = vc[32]
  let monotonic = 1
  let smax = 0
  let smin = 1
  let i = 1
  while i < 64
    let j = i - 1
    let st = (vc[$&i] - vc[$&j]) / v32 * 100
    if st <= 0
      let monotonic = 0
    end
    if st > smax
      let smax = st
    end
    if st < smin
      let smin = st
    end
    let i = i + 1
  end
  let range_low_pct = (vc[0] / v32 - 1) * 100
  let range_high_pct = (vc[63] / v32 - 1) * 100
  let view_err_uv = vecmax(verr) * 1e6
  let step_max_pct = smax
  let step_min_pct = smin
  echo "vref_32_v = $&v32"
  echo "monotonic = $&monotonic"
  echo "range_low_pct = $&range_low_pct"
  echo "range_high_pct = $&range_high_pct"
  echo "step_max_pct = $&step_max_pct"
  echo "step_min_pct = $&step_min_pct"
  echo "view_err_uv = $&view_err_uv"
  print vc > vref_code.txt
end
.endc
.end
