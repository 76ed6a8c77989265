Drovane cal: the whole macro powering up and calibrating, logic acting, one run per sample
* ----------------------------------------------------------------------------------------------
* cal.sp  Power-up, calibration and the figures after done
* ----------------------------------------------------------------------------------------------
* Every figure uses the code that the search reached in the run's own mismatch sample. Times
* count from the source reaching 1.6 V. A figure is printed only when its event happened, so
* no figure when done never rises.
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim_reduced.spice
.param tramp = 10u
.param fclk  = 500k
.csparam tend = {tramp + 145 / fclk}
.csparam tend2 = {tramp + 145 / fclk + 60u}
.csparam t16c = {tramp * min(1, 1.6 / vdd)}
.csparam t12c = {tramp * min(1, 1.2 / vdd)}
Xfix src vdd vref 0 fixture tr={tramp}
Xdut vdd 0 clk src ptrim5 ptrim4 ptrim3 ptrim2 ptrim1 ptrim0 vref done drovane

* Production trim: the static pins at the supply's level, code 32 until the tester programs the
* code that it computes from VREF at the end of the run (the model's step at the corner, from
* ptrim_steps.spice); VREF is then read again 60 us later as vref_trimmed_v.
.include ptrim_steps.spice
.csparam pstep = {vdd < 1.7 ? pstep_ss_cold : (vdd > 1.9 ? pstep_ff_hot : pstep_tt)}
Vk5 k5 0 1
Vk4 k4 0 0
Vk3 k3 0 0
Vk2 k2 0 0
Vk1 k1 0 0
Vk0 k0 0 0
Bp5 ptrim5 0 V = v(vdd) * v(k5)
Bp4 ptrim4 0 V = v(vdd) * v(k4)
Bp3 ptrim3 0 V = v(vdd) * v(k3)
Bp2 ptrim2 0 V = v(vdd) * v(k2)
Bp1 ptrim1 0 V = v(vdd) * v(k1)
Bp0 ptrim0 0 V = v(vdd) * v(k0)

* clock at the source's level, 20 ns edges, from the start to the end
* The control section stops it low after the first done, as a PMIC would once the reference
* reports done: the supply current is then read with the clock stopped, and the run spends no
* time on clock edges that the logic has gated off. A done later than 40 us before the end
* leaves no clean window after it and gives no figure.
.param nclk = {ceil((tramp + 145 / fclk) * fclk)}
.csparam fclkc = {fclk}
.csparam vddc = {vdd}
Vclk clk 0 pulse(0 {vdd} {0.5 / fclk} 20n 20n {0.5 / fclk - 20n} {1 / fclk} {nclk})

.options method=gear
.save v(vref) v(done) v(src) v(vdd) v(xdut.a) v(xdut.b) v(xdut.tp) v(xdut.xan.xcore.c) v(xdut.vg)
+ v(xdut.cls) v(xdut.cph) v(xdut.xan.oout) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1)
+ v(xdut.t0) i(v.xfix.vsrc)
.control
* The run pauses where done first rises with the source past 1.2 V; the clock then finishes its
* high phase and stays low (the pulse count ends with the pulse under way), and the run resumes.
* At the end of the calibrated window (tend) it pauses again for the production trim.
stop when v(done) gt 0.8 when time gt $&t12c
tran 250n $&tend2 uic
let t_stop = time[length(time) - 1]
let trimmed = 0
if t_stop < tend - 1u
  let npl = floor(t_stop * fclkc - 0.5) + 1
  let p_td = 0.5 / fclkc
  let p_pw = 0.5 / fclkc - 20n
  let p_per = 1 / fclkc
  alter @vclk[pulse] = [ 0 $&vddc $&p_td 20n 20n $&p_pw $&p_per $&npl ]
  delete all
  stop when time gt $&tend
  resume
  * the tester: VREF at code 32 over the last 10 us, the code nearest 0.600 V by the model's
  * step, one reading, no iteration
  let tw = tend - 10u
  meas tran vref_c32 avg v(vref) from = tw to = tend
  let pcode = floor(ln(0.600 / vref_c32) / ln(1 + pstep) + 0.5) + 32
  if pcode < 0
    let pcode = 0
  end
  if pcode > 63
    let pcode = 63
  end
  let rest = pcode
  foreach b 5 4 3 2 1 0
    let w = 2^$b
    let bit = 0
    if rest >= w
      let bit = 1
      let rest = rest - w
    end
    alter vk$b dc = $&bit
  end
  let trimmed = 1
  delete all
  resume
end
let dba = v(xdut.tp) - v(xdut.a)
let dbc = v(xdut.b) - v(xdut.xan.xcore.c)
let t1 = tend - 10u

* done counts once the source has passed 1.2 V. Below some 0.6 V the logic has not yet read its
* inputs, and as it first does, a driver's output can be kicked above vdd for a few ns (done at
* 0.87 V with vdd at 0.61 V, cal on a 1 ms ramp at ff_hot).
let t_done = -1
meas tran t_done when v(done) = 0.8 rise = 1 td = t12c
if t_done > tend - 40u
  let t_done = -1
end
if t_done > 0

  * final values, averaged over the last 10 us
  meas tran vref_avg avg v(vref) from = t1 to = tend
  let vref_v = vref_avg
  meas tran vba avg dba from = t1 to = tend
  let residual_abs_mv = abs(vba) * 1000
  meas tran vdd_end avg v(vdd) from = t1 to = tend
  let code = 0
  foreach b 5 4 3 2 1 0
    meas tran tb avg v(xdut.t$b) from = t1 to = tend
    if tb > vdd_end / 2
      let code = code + 2^$b
    end
  end

  * settle: VREF within 1 % of final with done
  let hi = vref_v * 1.01
  let lo = vref_v * 0.99
  let t_hi = 0
  let t_lo = 0
  * VREF held at its calibrated value after tend, where the trim moves it
  let vfz = v(vref) * (time le tend) + vref_v * (time gt tend)
  meas tran t_hi when vfz = hi cross = last
  meas tran t_lo when vfz = lo cross = last
  let t_set = t_done
  if t_hi > t_set
    let t_set = t_hi
  end
  if t_lo > t_set
    let t_set = t_lo
  end
  let t_settle_us = (t_set - t16c) * 1e6

  * supply current after done, clock stopped, from the transient
  let t2 = tend - 20u
  if t_done < t2 - 10u
    meas tran idd avg i(v.xfix.vsrc) from = t2 to = tend
    let idd_ua = -idd * 1e6
    echo "idd_ua = $&idd_ua"
  end

  * core conducting after done: P2 carries current and A sits at a VSG
  meas tran vbc avg dbc from = t1 to = tend
  meas tran va_end avg v(xdut.a) from = t1 to = tend
  let core_ok = 0
  if vbc > 0.06
    if va_end > 0.5
      let core_ok = 1
    end
  end

  * VREF's peak before done, against its final value
  meas tran vref_pk max v(vref) from = 0 to = t_done
  let vref_peak_pct = vref_pk / vref_v * 100

  echo "vref_v = $&vref_v"
  * the trimmed VREF, 50 to 60 us after the code is programmed
  if trimmed > 0
    let t3 = tend2 - 10u
    meas tran vref_trim avg v(vref) from = t3 to = tend2
    let vref_trimmed_v = vref_trim
    let vref_trim_err_pct = abs(vref_trim / 0.600 - 1) * 100
    let ptrim_code = pcode
    echo "ptrim_code = $&ptrim_code"
    echo "vref_trimmed_v = $&vref_trimmed_v"
    echo "vref_trim_err_pct = $&vref_trim_err_pct"
  end
  echo "residual_abs_mv = $&residual_abs_mv"
  echo "code = $&code"
  echo "t_settle_us = $&t_settle_us"
  echo "core_ok = $&core_ok"
  echo "vref_peak_pct = $&vref_peak_pct"
  let t_done_us = (t_done - t16c) * 1e6
  echo "t_done_us = $&t_done_us"
end

* offset before calibration: V(tp) - V(A), in+ against in-, at mid-scale just before the loop first opens
let t_w = -1
meas tran t_w when v(xdut.cls) = 0.8 fall = 1 td = 5u
if t_w > 0
  let t_w1 = t_w - 0.5u
  meas tran vba_pre find dba at = t_w1
  let offset_precal_mv = vba_pre * 1000
  echo "offset_precal_mv = $&offset_precal_mv"
end
.endc
.end
