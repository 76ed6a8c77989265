Drovane clock_stop: the clock stops high in the middle of the search, VREF released by the detector
* ----------------------------------------------------------------------------------------------
* clock_stop.sp  The clock lost during the calibration
* ----------------------------------------------------------------------------------------------
* The clock is held high from its last rising edge at 120 us, so that this bench trips the ramp
* that runs while the clock is high and clock_low the other one. Times count from the source
* reaching 1.6 V. Figures only once done has risen after a stop within the search.
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim_reduced.spice
.param tramp = 10u

* nominal calibrated VREF at this corner, chosen by its supply (ss_cold 1.6 V, tt 1.8 V, ff_hot
* 1.98 V): vref_v of the nominal `cal` run at that corner
.param vnom = {vdd < 1.7 ? 0.60131 : (vdd < 1.9 ? 0.60001 : 0.60036)}

* values for the control section
.csparam vnomc = {vnom}
.csparam t16c  = {tramp * min(1, 1.6 / vdd)}
.csparam tend  = {tramp * min(1, 1.6 / vdd) + 400u}

Xfix src vdd vref 0 fixture tr={tramp}
Xdut vdd 0 clk src vdd 0 0 0 0 0 vref done drovane

* 500 kHz clock at the source's level, 20 ns edges: 60 low pulses, the last ending at 120 us
Vclk clk 0 pulse({vdd} 0 1u 20n 20n 0.98u 2u 60)

.options method=gear
.save v(vref) v(done) v(src) v(vdd) v(clk) v(xdut.rdy) v(xdut.tout) v(xdut.cmp_en)
+ v(xdut.xdet.rlo) v(xdut.xdet.rhi)
.control
* The step is bounded at 1 us: the truncation control sets the steps of every edge (note "The
* benches saved every device current").
tran 0.2u $&tend 0 1u uic

* the stop within the search: cmp_en high at the last edge
meas tran en_stop find v(xdut.cmp_en) at = 120.1u
meas tran vdd_stop find v(vdd) at = 120.1u
let t_done = -1
meas tran t_done when v(done) = 0.8 rise = 1
if en_stop > vdd_stop / 2
  if t_done > 120u

    * final value, the last 5 us
    let t1 = tend - 5u
    meas tran vref_v avg v(vref) from = t1 to = tend
    let vref_err_pct = abs(vref_v / vnomc - 1) * 100

    * peak over the whole run, against the final value
    meas tran vref_pk max v(vref) from = 0 to = tend
    let vref_peak_pct = vref_pk / vref_v * 100

    let t_done_us = (t_done - 120u) * 1e6
    echo "vref_v = $&vref_v"
    echo "vref_err_pct = $&vref_err_pct"
    echo "vref_peak_pct = $&vref_peak_pct"
    echo "t_done_us = $&t_done_us"
  end
end
.endc
.end
