Drovane clock_low: the clock held low from power-up, cal_en at {cal_en}, VREF released by the detector
* ----------------------------------------------------------------------------------------------
* clock_low.sp  Power-up without a clock edge
* ----------------------------------------------------------------------------------------------
* The logic never leaves its reset without clock edges, so done can come only from the clock
* detector. Times count from the source reaching 1.6 V. Figures only once done has risen.
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim_reduced.spice
.param cal_en = 1
.param tramp  = 10u

* nominal calibrated VREF at this corner, chosen by its supply (ss_cold 1.6 V, tt 1.8 V, ff_hot
* 1.98 V): vref_v of the nominal `cal` run at that corner
.param vnom = {vdd < 1.7 ? 0.60131 : (vdd < 1.9 ? 0.60001 : 0.60036)}

* values for the control section
.csparam vnomc = {vnom}
.csparam t16c  = {tramp * min(1, 1.6 / vdd)}
.csparam tend  = {tramp * min(1, 1.6 / vdd) + 400u}

Xfix src vdd vref 0 fixture tr={tramp}
Xdut vdd 0 clk cal vdd 0 0 0 0 0 vref done drovane

* pins: clock at vss, cal_en at the source's level or at vss
Vclk clk 0 0
Vcal cal 0 {cal_en * vdd}

.options method=gear
.save v(vref) v(done) v(src) v(vdd) v(clk) v(xdut.rdy) v(xdut.tout) v(xdut.xdet.rlo)
+ v(xdut.xdet.rhi)
.control
* The step is bounded at 1 us: the truncation control sets the steps of every edge (note "The
* benches saved every device current").
tran 0.2u $&tend 0 1u uic
let t_done = -1
meas tran t_done when v(done) = 0.8 rise = 1
if t_done > 0

  * final value, the last 5 us
  let t1 = tend - 5u
  meas tran vref_v avg v(vref) from = t1 to = tend
  let vref_err_pct = abs(vref_v / vnomc - 1) * 100

  * peak over the whole run, against the final value
  meas tran vref_pk max v(vref) from = 0 to = tend
  let vref_peak_pct = vref_pk / vref_v * 100

  let t_done_us = (t_done - t16c) * 1e6
  echo "vref_v = $&vref_v"
  echo "vref_err_pct = $&vref_err_pct"
  echo "vref_peak_pct = $&vref_peak_pct"
  echo "t_done_us = $&t_done_us"
end

* detector's delay, from rdy to done
let t_rdy = -1
meas tran t_rdy when v(xdut.rdy) = 0.8 rise = 1
if t_rdy > 0
  if t_done > t_rdy
    let t_trip_us = (t_done - t_rdy) * 1e6
    echo "t_trip_us = $&t_trip_us"
  end
end
.endc
.end
