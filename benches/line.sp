Drovane line: VREF against the supply, 1.6 to 1.98 V, at the corner's temperature, mid-scale code
* ----------------------------------------------------------------------------------------------
* line.sp  VREF against the supply at mid-scale
* ----------------------------------------------------------------------------------------------
* A slow transient of the source, not a DC sweep: a DC sweep of this self-biased core landed on a
* false point (vg at -0.39 V, core off) at one supply step out of twenty (note "A DC sweep of the
* supply found a false operating point"). The source ramps to 1.6 V in 10 us and rests there until
* 400 us, then rises to 1.98 V over 200 us and rests until 1000 us. The ramp is not quasi-static
* for the loop: at tt VREF rides about 28 mV high on it, since the OTA drives the Miller capacitor
* at the ramp's slope, and settles some 190 us after it ends. Each VREF is the mean of the last
* 10 us of its rest; tail_uv is how far the high one moved over the 50 us before. The pin sits
* 1 kohm x Idd below the source. The figure is printed only when the core conducts at both ends
* (the drop across R1 over 60 mV). sens_pct_per_v = |VREF(1.98) - VREF(1.6)| / (mean VREF x
* 0.38 V) x 100.
.include fixture.spice
.include ../cells/drovane.spice
.include ../cells/ptrim_reduced.spice
.param tr = 10u
Xfix src vdd vref 0 fixture tr={tr} v1=1.6 t2=400u t3=600u v3=1.98
Xdut vdd 0 vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone
+ vdd 0 0 0 0 0 tp drovane_analog
.include midscale.spice
.save v(vref) v(b) v(xdut.xcore.c) v(vdd) v(src)
.control
* The step is bounded at 2 us (ngspice bounds it at the print step, 0.2 us, by default): the
* truncation control sets the steps of every edge; 0.2 us took several times the time points for
* the same figures (note "The benches saved every device current").
tran 0.2u 1000u 0 2u uic
meas tran v_lo avg v(vref) from = 390u to = 400u
meas tran v_hi avg v(vref) from = 990u to = 1000u
meas tran v_hi_before avg v(vref) from = 940u to = 950u
let dbc = v(b) - v(xdut.xcore.c)
meas tran bc_lo avg dbc from = 390u to = 400u
meas tran bc_hi avg dbc from = 990u to = 1000u
if bc_lo > 0.06
  if bc_hi > 0.06
    let sens_pct_per_v = abs(v_hi - v_lo) / ((v_hi + v_lo) / 2 * 0.38) * 100
    echo "sens_pct_per_v = $&sens_pct_per_v"
    echo "vref_1v6 = $&v_lo"
    echo "vref_1v98 = $&v_hi"
    let tail_uv = abs(v_hi - v_hi_before) * 1e6
    echo "tail_uv = $&tail_uv"
  end
end
.endc
.end
