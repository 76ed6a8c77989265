Drovane decision point: where COMPARE flips against a known input offset, at code 32
* ----------------------------------------------------------------------------------------------
* decision.sp  COMPARE's decision point against a known input offset
* ----------------------------------------------------------------------------------------------
* The macro's analog cells are wired as in the top cell, with a voltage vx in series with the
* OTA's in- gate, and its logic pins are driven by sources: WAIT, then REFRESH and COMPARE
* repeated at code 32 with the logic's timing. In closed loop V(B) - V(A) = u, the offset that
* the search sees, with u = u0 + vx. The first two runs take u0 at codes 33 and 32 (vx = 0); the
* third steps u by 0.05 mV a cycle, and the decision point thr_mv is the u where the comparator
* stops keeping the bit. The half-step tap puts it half a step above zero: thr_step = thr_mv /
* step_mv, ideally 0.5. The run also reads u at the end of each REFRESH (uk); drift_mv is how far
* the last one lies from the first plus the staircase, the loop's own drift over the cycles.
.include ../fixture.spice
.include ../../cells/drovane.spice
.param code = 32
.param u0 = 0
.param ustart = -0.5m
.param du = 0.05m
.param sweep = 0
.param tref = 8u
.csparam ustart_c = {ustart}
.csparam du_c = {du}
.csparam tcyc = {tref + 8u}
.csparam tc0 = 84u
.csparam ncyc = 36
.csparam tend_w = 84u
.csparam tend_s = {84u + 36 * (tref + 8u)}

Xfix src vdd vref 0 fixture tr=10u

* the macro's analog cells, vx on in-
Xcore vg a ap b vref ib rdy no adone vdd 0 vref_core
Xbias ib 0 bias
Xpair inp inmg no nl ns 0 ota_inpair
Xota  nl no ns oout ccp ccn ib fast vdd 0 ota
Xdac  nl no t5 t4 t3 t2 t1 t0 ib rdy vdd 0 trimdac
Xsw   a ap b inp inm oout vg no nl ccp ccn cls cph vdd 0 calsw
Xcmp  oout vg crst cmp_clk cmp_en q vdd 0 comparator
Bvx   inmg inm V = {sweep} * ({ustart} - {u0} + {du} * max(0, floor((time - 84u) / {tref + 8u})))

* logic pins: code, fast, then 8-clock cycles from 76 us (REFRESH 4 clocks, COMPARE 4)
Vt5 t5 0 {vdd * floor(code / 32)}
Vt4 t4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
Vcen  cmp_en 0 {vdd}
Vdone adone  0 0
Vfast fast   0 pwl(0 {vdd} 64u {vdd} 64.02u 0)
Vcls  cls    0 pulse({vdd} 0 {84u - 0.01u} 20n 20n {9u - 0.02u} {tref + 8u})
Vcph  cph    0 pulse(0 {vdd} {84u + 1u - 0.01u} 20n 20n {7u - 0.02u} {tref + 8u})
Vcrst crst   0 pulse({vdd} 0 {84u - 0.01u} 20n 20n {8u - 0.02u} {tref + 8u})
Vck1  ck1    0 pulse(0 {vdd} {84u + 4u - 0.01u} 20n 20n {1u - 0.02u} {tref + 8u})
Vck2  cmp_clk ck1 pulse(0 {vdd} {84u + 6u - 0.01u} 20n 20n {1u - 0.02u} {tref + 8u})
Rcen  cmp_en 0 1g

.options method=gear
.save v(a) v(b) v(q) v(cmp_clk) v(vdd)
.control

* u0 at codes 33 and 32, WAIT only
alterparam code = 33
reset
tran 50n $&tend_w uic
let dba = v(b) - v(a)
meas tran u33 avg dba from = 80u to = 84u
alterparam code = 32
reset
tran 50n $&tend_w uic
let dba = v(b) - v(a)
meas tran u32 avg dba from = 80u to = 84u

* the staircase, centred on u0
alterparam u0 = $&u32
alterparam sweep = 1
reset
tran 50n $&tend_s uic
meas tran vdd_s avg v(vdd) from = 80u to = 84u
let dba = v(b) - v(a)
let thr_mv = -1000
let k = 0
let kept_last = 1
while k < ncyc
  let tq = tc0 + k * tcyc + 7.9u
  meas tran qk find v(q) at = tq
  let ta = tc0 + k * tcyc - 1u
  let tb = tc0 + k * tcyc - 0.05u
  meas tran uk avg dba from = $&ta to = $&tb
  if k < 1
    let u_first = uk
  end
  let u_last = uk
  let kept = 0
  if qk > 0.5 * vdd_s
    let kept = 1
  end
  if kept_last > 0
    if kept < 1
      if thr_mv < -999
        let thr_mv = (ustart_c + du_c * (k - 0.5)) * 1000
      end
    end
  end
  let kept_last = kept
  let k = k + 1
end
let step_mv = (tran1.u33 - tran2.u32) * 1000
let u0_mv = tran2.u32 * 1000
echo "step_mv = $&step_mv"
echo "u0_mv = $&u0_mv"
let drift_mv = (u_last - u_first - du_c * (ncyc - 1)) * 1000
echo "drift_mv = $&drift_mv"
if thr_mv > -999
  let thr_step = thr_mv / step_mv
  echo "thr_mv = $&thr_mv"
  echo "thr_step = $&thr_step"
end
.endc
.end
