Drovane line: VREF against the supply, 1.6 to 1.98 V, at the corner's temperature, mid-scale code
* ----------------------------------------------------------------------------------------------
* line.sp  VREF against the supply at mid-scale
* ----------------------------------------------------------------------------------------------
* A slow transient of the source, not a DC sweep: a DC sweep of this self-biased core landed on a
* false point (vg at -0.39 V, core off) at one supply step out of twenty (note "A DC sweep of the
* supply found a false operating point"). The source ramps to 1.6 V in 10 us and rests there until
* 300 us (the power-up's slow tails settle: with a rest of 150 us the figure read 0.19 %/V at tt
* against 0.04 %/V), then rises to 1.98 V over 200 us (1.9 V/ms: quasi-static against the loop's
* tens of kHz) and rests until 600 us. The pin sits 1 kohm x Idd below the source. The figure is
* printed only when the core conducts at both ends (the drop across R1 over 60 mV). sens_pct_per_v =
* |VREF(1.98) - VREF(1.6)| / (mean VREF x 0.38 V) x 100.
.include fixture.spice
.include ../cells/drovane.spice
.param tr = 10u
Xfix src vdd vref 0 fixture tr={tr} v1=1.6 t2=300u t3=500u v3=1.98
Xdut vdd 0 vref vg vg a b t5 t4 t3 t2 t1 t0 cls cph crst cmp_clk cmp_en q rdy fast pgood adone drovane_analog
.include midscale.spice
.save v(vref) v(b) v(xdut.xcore.c) v(vdd) v(src)
.control
tran 0.2u 600u uic
meas tran v_lo avg v(vref) from = 290u to = 300u
meas tran v_hi avg v(vref) from = 590u to = 600u
let dbc = v(b) - v(xdut.xcore.c)
meas tran bc_lo avg dbc from = 290u to = 300u
meas tran bc_hi avg dbc from = 590u to = 600u
if bc_lo > 0.06
  if bc_hi > 0.06
    let sens_pct_per_v = abs(v_hi - v_lo) / ((v_hi + v_lo) / 2 * 0.38) * 100
    echo "sens_pct_per_v = $&sens_pct_per_v"
    echo "vref_1v6 = $&v_lo"
    echo "vref_1v98 = $&v_hi"
  end
end
.endc
.end
