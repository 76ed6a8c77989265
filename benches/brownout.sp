Drovane brownout: a supply dip after calibration re-arms the start-up and the macro recalibrates
* ----------------------------------------------------------------------------------------------
* brownout.sp  Recalibration after a brown-out
* ----------------------------------------------------------------------------------------------
* The source settles at vdd, calibrates, then at 250 us falls to 0.8 V in 5 us, stays there for
* 20 us and returns to vdd in 10 us. At 0.8 V the core cannot conduct, so the start-up re-arms,
* rdy resets the logic and the macro calibrates again.
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim_reduced.spice
.param vlow = 0.8
Xfix src vdd vref 0 fixture tr=10u t2=250u t3=255u v3={vlow} t4=275u t5=285u
Xdut vdd 0 clk src vdd 0 0 0 0 0 vref done drovane

* 500 kHz clock at the source's level, 20 ns edges
* The control section stops it low after each done and starts it again in the low phase at
* 250.5 us, as the dip begins, as a PMIC's clock would run for the reference while it is not
* done: the run spends no time on edges that the logic has gated off.
Vclk clk 0 pulse(0 {vdd} 1u 20n 20n 0.98u 2u)
.csparam vddc = {vdd}

.options method=gear
.save v(vref) v(done) v(src) v(vdd) v(xdut.a) v(xdut.b) v(xdut.tp) v(xdut.t5) v(xdut.t4) v(xdut.t3)
+ v(xdut.t2) v(xdut.t1) v(xdut.t0)
.control
* first done: the clock ends with the pulse under way (pulse k rises at 1 + 2 k us)
stop when v(done) gt 0.8 when time gt 10u
tran 250n 650u uic
let t_s = time[length(time) - 1]
if t_s < 249u
  let npl = floor((t_s - 1u) / 2u) + 1
  alter @vclk[pulse] = [ 0 $&vddc 1u 20n 20n 0.98u 2u $&npl ]
  delete all
  stop when time gt 250.5u
  resume
end
* the dip: the clock runs again from its next edge at 251 us
let t_s = time[length(time) - 1]
if t_s < 251u
  alter @vclk[pulse] = [ 0 $&vddc 1u 20n 20n 0.98u 2u ]
  delete all
  stop when v(done) gt 0.8 when time gt 300u
  resume
end
* second done
let t_s = time[length(time) - 1]
if t_s < 649u
  let npl = floor((t_s - 1u) / 2u) + 1
  alter @vclk[pulse] = [ 0 $&vddc 1u 20n 20n 0.98u 2u $&npl ]
  delete all
  resume
end
let dba = v(xdut.tp) - v(xdut.a)
* done against the supply, so that the dip itself does not read as a reset
let dn = v(done) / max(v(vdd), 0.2)
let t_fall = -1
let t_done2 = -1
meas tran t_fall when dn = 0.5 fall = 1 td = 250u
let rearmed = 0
if t_fall > 250u
  meas tran t_done2 when dn = 0.5 rise = 1 td = t_fall
  if t_done2 > t_fall
    let rearmed = 1
  end
end
echo "rearmed = $&rearmed"
if rearmed > 0

  * after the second calibration
  meas tran vref_v avg v(vref) from = 640u to = 650u
  meas tran vba avg dba from = 640u to = 650u
  let residual_abs_mv = abs(vba) * 1000
  meas tran vdd_end avg v(vdd) from = 640u to = 650u
  let code = 0
  foreach b 5 4 3 2 1 0
    meas tran tb avg v(xdut.t$b) from = 640u to = 650u
    if tb > vdd_end / 2
      let code = code + 2^$b
    end
  end

  * VREF's peak from the dip to the second done, against its final value
  meas tran vref_pk max v(vref) from = 250u to = t_done2
  let vref_peak_pct = vref_pk / vref_v * 100
  * The same from the re-arm alone (done falls, VREF held): the window above starts at the
  * pre-dip level, so this one shows the hold
  meas tran vref_hold max v(vref) from = t_fall to = t_done2
  let vref_hold_pct = vref_hold / vref_v * 100
  let t_recal_us = (t_done2 - 285u) * 1e6
  echo "vref_v = $&vref_v"
  echo "residual_abs_mv = $&residual_abs_mv"
  echo "code = $&code"
  echo "vref_peak_pct = $&vref_peak_pct"
  echo "vref_hold_pct = $&vref_hold_pct"
  echo "t_recal_us = $&t_recal_us"
end
.endc
.end
