Drovane cal_logic smoke: the SAR sequence in d_cosim against a behavioural OTA and comparator
* ----------------------------------------------------------------------------------------------
* cal_logic_smoke.sp  Calibration logic against ideal blocks
* ----------------------------------------------------------------------------------------------
* The calibration logic (cells/cal_logic.spice, build/cal_cosim.so) with a
* behavioural stand-in for the OTA and the StrongARM: cmp = 1 when the trim code
* read from the pins lies below c0 + 0.5 (c0: the real-valued code that cancels
* the offset; + 0.5: the half step below each trial), latched on the rising edge
* of cmp_clk as the comparator's SR latch holds it. The search must end at
* round(c0).
*
* One transient, three segments (the d_cosim library keeps state across an
* ngspice reset, so a cal_en = 0 rerun by alterparam is not possible here):
*   1. power-up, vdd 0 -> {vdd} in 10 us, rst_n (rdy) rises at 20 us, cal_en = 1;
*      rst_n falls again at 100 us, in the search (bit 5): the outputs must
*      return to the reset state at once (checked at 101 us).
*   2. rst_n rises at 104 us: a whole calibration, cal_en = 1.
*   3. rst_n falls at 290 us, after done with the clock gated off (checked at
*      291 us), cal_en falls at 292 us, rst_n rises at 295 us: done after WAIT
*      with the code at 32 and no search.
*
* Figures (t_done counts from rst_n crossing vdd/2 to done crossing vdd/2):
*   code, t_done_us, failures              segments 1 and 2 (cal_en = 1)
*   code_off, t_done_off_us, failures_off  segment 3 (cal_en = 0)
* failures counts the wrong things: final code; done rising other than once;
* done more than 2 us from 167 us (67 us without search) after rst_n (84 clocks,
* 34 without search, from the first clock edge after rst_n, which comes 1 us
* after it here); strobe count; cph count; the reset state after rst_n falls;
* any output moving after done; and over the whole run: cls and cph high
* together, crst and cph high together, a strobe outside cph, cmp_en with done.
* Lines starting "seq" are the event table (times in us, levels at vdd/2).

.include ../../cells/cal_logic.spice

* c0: the code that cancels the offset (again in .control, keep them equal)
.param c0 = 41.3

Vsup vdd 0 PWL(0 0 10u {vdd})
Vclk clk 0 PULSE(0 {vdd} 1u 20n 20n 980n 2u)
Vrst rst_n 0 PWL(0 0 20u 0 20.02u {vdd} 100u {vdd} 100.02u 0 104u 0 104.02u {vdd}
+ 290u {vdd} 290.02u 0 295u 0 295.02u {vdd})
Vcal cal_en 0 PWL(0 {vdd} 292u {vdd} 292.02u 0)

* pgood tied to the supply: the supply is good from the start; tout tied low
Xlogic clk rst_n cal_en cmp vdd 0 t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en done fast vdd 0
+ cal_logic

* ---- behavioural OTA and comparator
* code read from the trim pins, each judged at vdd/2
Bcode code 0 V = 32*u(v(t5)/{vdd}-0.5) + 16*u(v(t4)/{vdd}-0.5)
+ + 8*u(v(t3)/{vdd}-0.5) + 4*u(v(t2)/{vdd}-0.5)
+ + 2*u(v(t1)/{vdd}-0.5) + u(v(t0)/{vdd}-0.5)
* OTA output rises (decision 1) while the code is below c0 + 0.5
Bdec dec 0 V = u({c0} + 0.5 - v(code))
Bstb stb 0 V = v(cmp_clk)/{vdd}
Acmpin [dec stb] [d_dec d_stb] bench_in
.model bench_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n
* strobe and SR latch: the decision is taken on the rising edge of cmp_clk and held
Alatch d_dec d_stb null null d_q null bench_latch
.model bench_latch d_dff clk_delay=5n set_delay=5n reset_delay=5n ic=0
Acmpout [d_q] [cmp] bench_out
.model bench_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20n t_fall=20n

.save v(vdd) v(rst_n) v(cmp) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(cls) v(cph) v(crst)
+ v(cmp_clk) v(cmp_en) v(done)

.control
let c0 = 41.3
tran 50n 400u

* digital levels at vdd/2
let th  = 0.5*v(vdd)
let rs  = v(rst_n) gt th
let dn  = v(done) gt th
let cl  = v(cls) gt th
let cp  = v(cph) gt th
let cr  = v(crst) gt th
let ck  = v(cmp_clk) gt th
let ce  = v(cmp_en) gt th
let cm  = v(cmp) gt th
let cod = 32*(v(t5) gt th) + 16*(v(t4) gt th) + 8*(v(t3) gt th) + 4*(v(t2) gt th)
let cod = cod + 2*(v(t1) gt th) + (v(t0) gt th)
* one word of all outputs; the reset state (cls = 1, crst = 1, code 32, the rest 0) is 2053
let w   = cl + 2*cp + 4*cr + 8*ck + 16*ce + 32*dn + 64*cod
let n   = length(time)

* whole run
let ov_cls  = vecmax(cl*cp)
let ov_crst = vecmax(cr*cp)
let stb_out = vecmax(ck*(1-cp))
let en_done = vecmax(ce*dn)

* per segment: 1 up to 100 us, 2 up to 290 us, 3 after
let nd   = vector(4)*0
let nk   = vector(4)*0
let np   = vector(4)*0
let mv   = vector(4)*0
let tdn  = vector(4)*0 - 1
let trs  = vector(4)*0 - 1
let ens  = vector(4)*0
let w101 = -1
let w291 = -1
let c289 = -1
let i = 1
echo "seq    t_us   cls cph crst cmp_clk cmp_en done code cmp"
while i < n
  let s = 1
  if time[i] > 100u
    let s = 2
  end
  if time[i] > 290u
    let s = 3
  end
  if w101 < 0
    if time[i] >= 101u
      let w101 = w[i]
    end
  end
  if c289 < 0
    if time[i] >= 289u
      let c289 = cod[i]
    end
  end
  if w291 < 0
    if time[i] >= 291u
      let w291 = w[i]
    end
  end
  if rs[i] > rs[i-1]
    let trs[s] = time[i]
  end
  if ce[i] > 0.5
    let ens[s] = 1
  end
  if w[i] <> w[i-1]
    if tdn[s] > 0
      if time[i] > tdn[s] + 100n
        let mv[s] = mv[s] + 1
      end
    end
    if dn[i] > dn[i-1]
      let nd[s] = nd[s] + 1
      if tdn[s] < 0
        let tdn[s] = time[i]
      end
    end
    if ck[i] > ck[i-1]
      let nk[s] = nk[s] + 1
    end
    if cp[i] > cp[i-1]
      let np[s] = np[s] + 1
    end
    let tu = time[i]*1e6
    let b1 = cl[i]
    let b2 = cp[i]
    let b3 = cr[i]
    let b4 = ck[i]
    let b5 = ce[i]
    let b6 = dn[i]
    let b7 = cod[i]
    let b8 = cm[i]
    echo "seq $&tu $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7 $&b8"
  end
  let i = i + 1
end

* whole run: counted in failures
let fw = 0
if ov_cls > 0.5
  let fw = fw + 1
end
if ov_crst > 0.5
  let fw = fw + 1
end
if stb_out > 0.5
  let fw = fw + 1
end
if en_done > 0.5
  let fw = fw + 1
end

* segments 1 and 2: cal_en = 1, interrupted once in the search
let fail = fw
if nd[1] <> 0
  let fail = fail + 1
end
if w101 <> 2053
  let fail = fail + 1
end
let code = c289
let tdone = -1
if tdn[2] > 0
  if trs[2] > 0
    let tdone = (tdn[2] - trs[2])*1e6
  end
end
if tdone < 0
  let fail = fail + 1
else
  if abs(tdone - 167) > 2
    let fail = fail + 1
  end
end
if nd[2] <> 1
  let fail = fail + 1
end
if code <> floor(c0 + 0.5)
  let fail = fail + 1
end
if nk[2] <> 12
  let fail = fail + 1
end
if np[2] <> 6
  let fail = fail + 1
end
if mv[2] > 0
  let fail = fail + 1
end

* segment 3: cal_en = 0 after a brown-out that came after done
let failoff = 0
if w291 <> 2053
  let failoff = failoff + 1
end
let codeoff = cod[n-1]
let tdoneoff = -1
if tdn[3] > 0
  if trs[3] > 0
    let tdoneoff = (tdn[3] - trs[3])*1e6
  end
end
if tdoneoff < 0
  let failoff = failoff + 1
else
  if abs(tdoneoff - 67) > 2
    let failoff = failoff + 1
  end
end
if nd[3] <> 1
  let failoff = failoff + 1
end
if codeoff <> 32
  let failoff = failoff + 1
end
if nk[3] <> 0
  let failoff = failoff + 1
end
if np[3] <> 0
  let failoff = failoff + 1
end
if ens[3] > 0
  let failoff = failoff + 1
end
if mv[3] > 0
  let failoff = failoff + 1
end

let s1 = nd[1]
let s2 = nd[2]
let s3 = nd[3]
let k2 = nk[2]
let k3 = nk[3]
let p2 = np[2]
let p3 = np[3]
echo "checks: overlap cls.cph $&ov_cls, crst.cph $&ov_crst, strobe outside cph $&stb_out, cmp_en with done $&en_done"
echo "checks: segment 1 done edges $&s1, state word at 101 us $&w101 (reset 2053)"
echo "checks: segment 2 done edges $&s2, strobes $&k2, cph pulses $&p2"
echo "checks: segment 3 done edges $&s3, strobes $&k3, cph pulses $&p3, state word at 291 us $&w291"
echo "code = $&code"
echo "t_done_us = $&tdone"
echo "failures = $&fail"
echo "code_off = $&codeoff"
echo "t_done_off_us = $&tdoneoff"
echo "failures_off = $&failoff"
.endc
.end
